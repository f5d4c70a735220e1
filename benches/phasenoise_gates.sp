* rimtank phase-noise bench: frequency noise from the varactor gates and vb
* needs phasenoise.inc in the working folder, with the gate gains kmain and kprop in Hz/V
.include phasenoise.inc
.include phasenoise_tank.spice

vdd vdd 0 dc {vdd}
vinput input 0 dc 0 ac 1
rinput input 0 1k
xtank outp outn tail gmp gmn gpp gpn vdd pn_tank

* each gate moves its varactor at half the gain of its control node, with the sign reversed
emain_p a 0 gmp 0 {kmain}
emain_n b a gmn 0 {kmain}
eprop_p c b gpp 0 {kprop}
eprop_n fm c gpn 0 {kprop}

* the default solver, since KLU breaks .noise
.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
noise v(fm) vinput dec 10 10k 20meg 1
setplot noise1
wrdata noise_gates.txt all
.endc
.end
