* centre-tapped tank coil, pi model, differential Q of 10 at 2.5 GHz and 27 C
* no coil has been drawn, so k, cox and rsub are estimates; rs sets the Q with them
.subckt coil outp outn ct
.param ldiff=3.2n k=0.5 rs=2.38 cox=40f rsub=400
.param lhalf={ldiff/(2*(1+k))}

* windings
* tc1 and tc2 are those of the kit's met5 model, so Q is about 13 at -40 C and 7.6 at 125 C
L1 outp a {lhalf}
R1 a ct {rs} tc1=3.5e-3 tc2=-7.5e-7
L2 ct b {lhalf}
R2 b outn {rs} tc1=3.5e-3 tc2=-7.5e-7
K1 L1 L2 {k}

* oxide and substrate
* the substrate is node 0 because the coil has no ground port
C1 outp subp {cox}
R3 subp 0 {rsub}
C2 outn subn {cox}
R4 subn 0 {rsub}
.ends coil
