lpf cold start from a supply ramp with preset high
.include lpf_corner.spice

* supply and preset rise together from zero, preset falls at 40 us
Vdd vdd 0 pwl(0 0 1u {vdd})
Vpreset preset 0 pwl(0 0 1u {vdd} 40u {vdd} 40.01u 0)

Xbias 0 ivco idiv irefp irefi vdd 0 bias
Xlpf vtp vti vb preset vdd 0 lpf

* oscillator in band 4 as the load of vtp, vti, vb and ivco, with its tank held at
* vdd so that it never starts and the run can take long steps; lpf_running.sp runs it
Xvco vdd vdd vti vtp vb 0 0 vdd preset ivco vdd 0 vco

* the other bias outputs into their consumers' headroom
Vidiv idiv 0 1
Virefp irefp 0 0.9
Virefi irefi 0 0.9

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* every node starts at zero with the supply, so the run skips the operating point,
* in which the kit varactor overflows its cosh
tran 10n 42u 0 10n uic
wrdata lpf_start.txt v(preset) v(vb) v(xlpf.vp0) v(xlpf.vi0) v(vti) v(vtp) v(xvco.vb_high) v(xvco.vb_low) v(xvco.gmp) v(xvco.gmn) v(xvco.gmp_low) v(xvco.gmn_low) v(xvco.gpp) v(xvco.gpn) v(xlpf.ptat_gate) v(xlpf.ctat_gate) v(xlpf.ref115) v(xlpf.ref085) v(xlpf.kick) v(xlpf.rsense) v(xlpf.qa) v(xlpf.qc) v(xlpf.nbias)
.endc
.end
