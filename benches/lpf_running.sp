lpf settling of the varactor gates with the oscillator running and preset high, then released
* lpf_running_setup.spice holds the corner's models and cells, the coil, .param preset_fall, the
* control variable stop_time, and .nodeset lines at the settled state of lpf.sp's cold start;
* benches/lpf.py writes it
.include lpf_running_setup.spice

Vdd vdd 0 {vdd}
Vpreset preset 0 pwl(0 {vdd} {preset_fall} {vdd} {preset_fall + 10n} 0)

Xbias 0 ivco idiv irefp irefi vdd 0 bias
Xlpf vtp vti vb preset vdd 0 lpf

* oscillator in band 4 with its coil and the core's wire loads; the divider and output buffer
* are left out, so the swing on the gates is a little larger than in the core
Xcoil outp outn vdd coil
Xvco outp outn vti vtp vb 0 0 vdd preset ivco vdd 0 vco
Cw_outp outp 0 20f
Cw_outn outn 0 20f

* the other bias outputs into their consumers' headroom
Vidiv idiv 0 1
Virefp irefp 0 0.9
Virefi irefi 0 0.9

* start-up kick, since a balanced tank at its operating point never starts in a noiseless run
Ikick 0 outp pulse(0 300u 0.2n 20p 20p 100p 1)

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 20 steps a carrier cycle are enough for the gates' mean, which is all that is read
save v(preset) v(outp) v(outn) v(vb) v(xvco.vb_high) v(xvco.vb_low) v(xvco.gmp) v(xvco.gmn) v(xvco.gmp_low) v(xvco.gmn_low) v(xvco.gpp) v(xvco.gpn)
tran 20p $stop_time 0 20p
wrdata lpf_running.txt v(preset) v(outp) v(outn) v(vb) v(xvco.vb_high) v(xvco.vb_low) v(xvco.gmp) v(xvco.gmn) v(xvco.gmp_low) v(xvco.gmn_low) v(xvco.gpp) v(xvco.gpn)
.endc
.end
