* behavioural oscillator: amplitude-held quadrature resonator
.subckt vco outp outn vti vtp vb b0 b1 b2 preset ibias vdd vss
.param f_center=2.5g kvi=65meg kvp=245meg band_step=41meg swing=0.45
Bfreq freq vss V={f_center + kvi*(v(vti,vss)-0.85) + kvp*(v(vtp,vss)-0.85)
+ + band_step*(u(v(b0,vss)-0.5*v(vdd,vss)) + 2*u(v(b1,vss)-0.5*v(vdd,vss)) + 4*u(v(b2,vss)-0.5*v(vdd,vss)) - 3.5)}
Cx x vss 1p
Cy y vss 1p
Bx vss x I={1p*(-2*pi*v(freq,vss)*v(y,vss) + 2e8*(1 - v(x,vss)*v(x,vss) - v(y,vss)*v(y,vss))*v(x,vss))}
By vss y I={1p*(2*pi*v(freq,vss)*v(x,vss) + 2e8*(1 - v(x,vss)*v(x,vss) - v(y,vss)*v(y,vss))*v(y,vss))}
Ikick vss x pwl(0 0 5p 80m 15p 80m 20p 0)
Bp outp_drive vss V={v(vdd,vss) + swing*v(x,vss)}
Bn outn_drive vss V={v(vdd,vss) - swing*v(x,vss)}
Rp outp_drive outp 1
Rn outn_drive outn 1
Cti vti vss 2p
Ctp vtp vss 3p
Rvb vb vss 1g
Rbias ibias vss 7k
.ends vco
