* rimtank phase-noise bench: device noise into the tank at one frozen point of the cycle
* needs phasenoise.inc in the working folder, with the tank and tail voltages vp, vn and vt at
* the point, their impulse sensitivities hp, hn and ht in rad/C there, and the carrier f0
.include phasenoise.inc
.include phasenoise_tank.spice

vdd vdd 0 dc {vdd}
vinput input 0 dc 0 ac 1
rinput input 0 1k
xtank outp outn tail gmp gmn gpp gpn vdd pn_tank

* outp, outn and the tail held at their voltages at this point, and the currents that the
* holding sources take weighted by the ISF, so v(phase) is the phase's rate in rad/s
vhold_p outp 0 dc {vp}
vhold_n outn 0 dc {vn}
vhold_t tail 0 dc {vt}
hweight_p a 0 vhold_p {hp}
hweight_n b a vhold_n {hn}
hweight_t phase b vhold_t {ht}

.csparam f0={f0}

* two points, the offset for flicker and the carrier for white noise; the default solver,
* since KLU breaks .noise
.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
noise v(phase) vinput lin 2 1e6 $&f0 1
setplot noise1
wrdata noise_point.txt all
.endc
.end
