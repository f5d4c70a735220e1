* behavioural loop filter with ideal references
.subckt lpf vtp vti vb preset vdd vss
Vp0 vp0 vss 0.85
Vi0 vi0 vss 0.85
Vvb vb vss 1.15
R vtp vp0 3.6k
C3 vtp vss 1p
C1 vti vss 20p
Spreset vti vi0 preset vss preset_switch
.model preset_switch sw(vt={0.5*vdd} vh=0.1 ron=100 roff=1g)
.ends lpf
