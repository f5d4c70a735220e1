* behavioural bias currents
.subckt bias pd ivco idiv iref_p iref_i vdd vss
Bon on vss V={1 - u(v(pd,vss)-0.5*v(vdd,vss))}
Bvco vdd ivco I={100u*v(on,vss)}
Bdiv vdd idiv I={100u*v(on,vss)}
Bp vdd iref_p I={25u*v(on,vss)}
Bi vdd iref_i I={25u*v(on,vss)}
.ends bias
