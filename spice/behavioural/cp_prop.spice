* behavioural proportional pump
.subckt cp_prop up upb dn dnb p0 p1 p2 p3 p4 force_up force_dn en out iref vdd vss
.param unit=15.625u
Bcode code vss V={u(v(p0,vss)-0.5*v(vdd,vss)) + 2*u(v(p1,vss)-0.5*v(vdd,vss)) + 4*u(v(p2,vss)-0.5*v(vdd,vss))
+ + 8*u(v(p3,vss)-0.5*v(vdd,vss)) + 16*u(v(p4,vss)-0.5*v(vdd,vss))}
Bup sup vss V={max(0.5 + 0.5*tanh(10*(v(up,vss) - 0.5*v(vdd,vss))), u(v(force_up,vss)-0.5*v(vdd,vss)))*(1 - u(v(force_dn,vss)-0.5*v(vdd,vss)))}
Bdn sdn vss V={max(0.5 + 0.5*tanh(10*(v(dn,vss) - 0.5*v(vdd,vss))), u(v(force_dn,vss)-0.5*v(vdd,vss)))*(1 - u(v(force_up,vss)-0.5*v(vdd,vss)))}
Bpump vss out I={unit*v(code,vss)*u(v(en,vss)-0.5*v(vdd,vss))*(v(sup,vss) - v(sdn,vss))}
Riref iref vss 28k
.ends cp_prop
