bias start-up from a supply ramp, then power down and restart
* bias_corner.spice sits in the run folder and holds the corner with its cells and .param vdd
.include bias_corner.spice

* supplies rise over 1 us, pd is high from 30 us to 35 us and preset falls with it
Vbias vdd_bias 0 pwl(0 0 1u {vdd})
Vlpf vdd_lpf 0 pwl(0 0 1u {vdd})
Vload vdd_load 0 pwl(0 0 1u {vdd})
Vpd pd 0 pwl(0 0 30u 0 30.001u {vdd} 35u {vdd} 35.001u 0)
Vpreset preset 0 pwl(0 0 1u {vdd} 30u {vdd} 30.001u 0)

Xbias pd ivco idiv irefp irefi vdd_bias 0 bias
Xlpf vtp vti vb preset vdd_lpf 0 lpf

* meters
Vm_ivco ivco ivco_in 0
Vm_idiv idiv idiv_in 0
Vm_irefp irefp irefp_in 0
Vm_irefi irefi irefi_in 0

* consumers in band 4 and ptrim 16 with the pumps idle, the tank held at the consumer supply so
* that the oscillator never starts and the run can take long steps
Xvco vdd_load vdd_load vti vtp vb 0 0 vdd_load 0 ivco_in vdd_load 0 vco
Xdiv2 vdd_load vdd_load div2p div2n idiv_in vdd_load 0 div2
Xprop 0 vdd_load 0 vdd_load 0 0 0 0 vdd_load 0 0 vdd_load vtp irefp_in vdd_load 0 cp_prop
Xint 0 vdd_load 0 vdd_load vdd_load vti irefi_in vdd_load 0 cp_int
Cdiv2p div2p 0 10f
Cdiv2n div2n 0 10f

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all @m.xbias.xmr19.msky130_fd_pr__nfet_01v8[id]
* every node starts at zero with the supplies, so the run skips the operating point,
* in which the kit varactor overflows its cosh
tran 10n 41u 0 10n uic
* the sense diode carries a quarter of one ptat and one ctat leg
let core = 4 * @m.xbias.xmr19.msky130_fd_pr__nfet_01v8[id]
wrdata bias_ramp.txt i(vm_ivco) i(vm_idiv) i(vm_irefp) i(vm_irefi) core i(vbias) i(vlpf) v(vdd_bias) v(xlpf.vp0) v(xlpf.vi0) v(vb)
.endc
.end
