bias output compliance
* bias_corner.spice sits in the run folder and holds the corner with its cells and .param vdd
.include bias_corner.spice

Vbias vdd_bias 0 {vdd}
Xbias 0 ivco idiv irefp irefi vdd_bias 0 bias

* every output into one swept node, each through its own meter
Vout out 0 1
Vm_ivco ivco out 0
Vm_idiv idiv out 0
Vm_irefp irefp out 0
Vm_irefi irefi out 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vout 0.6 1.4 0.05
wrdata bias_compliance.txt i(vm_ivco) i(vm_idiv) i(vm_irefp) i(vm_irefi)
.endc
.end
