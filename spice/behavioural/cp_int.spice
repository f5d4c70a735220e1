* behavioural integral pump
.subckt cp_int up upb dn dnb hold out iref vdd vss
.param current=160u
Bup sup vss V={0.5 + 0.5*tanh(10*(v(up,vss) - 0.5*v(vdd,vss)))}
Bdn sdn vss V={0.5 + 0.5*tanh(10*(v(dn,vss) - 0.5*v(vdd,vss)))}
Bpump vss out I={current*(1 - u(v(hold,vss)-0.5*v(vdd,vss)))*(v(sup,vss) - v(sdn,vss))}
Riref iref vss 28k
.ends cp_int
