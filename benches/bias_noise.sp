loop filter reference noise at 1 MHz
* bias_corner.spice sits in the run folder and holds the corner with its cells and .param vdd
.include bias_corner.spice

* supplies, and pd as the input that the noise analysis needs
Vbias vdd_bias 0 {vdd}
Vload vdd_load 0 {vdd}
Vpd pd 0 0 ac 1

* the vco is left out because its varactor fails the operating point, and ivco and idiv are
* shorted to ground, which the noise at vp0 does not see
Xbias pd 0 0 irefp irefi vdd_bias 0 bias
Xlpf vtp vti vb 0 vdd_load 0 lpf

* pumps idle at ptrim 16
Xprop 0 vdd_load 0 vdd_load 0 0 0 0 vdd_load 0 0 vdd_load vtp irefp vdd_load 0 cp_prop
Xint 0 vdd_load 0 vdd_load vdd_load vti irefi vdd_load 0 cp_int

.control
set num_threads=1
noise v(xlpf.vp0) Vpd lin 1 1meg 1meg
let vp0_noise_nv = onoise_spectrum * 1e9
print vp0_noise_nv
noise v(vb) Vpd lin 1 1meg 1meg
let vb_noise_nv = onoise_spectrum * 1e9
print vb_noise_nv
.endc
.end
