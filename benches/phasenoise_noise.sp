* rimtank phase-noise bench: device noise into the tank at frozen points of the cycle
* needs phasenoise.inc in the working folder, with the carrier f0, the number of points, and
* for each point J the tank and tail voltages vp_J, vn_J and vt_J and their impulse
* sensitivities hp_J, hn_J and ht_J in rad/C
.include phasenoise.inc
.include phasenoise_tank.spice

* point 0, until the loop below sets each point in turn
.param vp=vp_0 vn=vn_0 vt=vt_0 hp=hp_0 hn=hn_0 ht=ht_0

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
.csparam points={points}

* every point runs in this one deck, set by alterparam and rebuilt by reset, because loading the
* kit takes most of a point's run
* two frequencies, the offset for flicker and the carrier for white noise, and the default solver,
* since KLU breaks .noise
* the braces in the data file name keep ngspice from reading point.txt as the vector's name
.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
let point = 0
repeat $&points
  alterparam vp = vp_$&point
  alterparam vn = vn_$&point
  alterparam vt = vt_$&point
  alterparam hp = hp_$&point
  alterparam hn = hn_$&point
  alterparam ht = ht_$&point
  reset
  noise v(phase) vinput lin 2 1e6 $&f0 1
  setplot noise1
  wrdata noise_point_{$&point}.txt all
  destroy all
  let point = point + 1
end
.endc
.end
