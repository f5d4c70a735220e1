model bench, varactor gate networks
* model_gates_setup.spice holds the corner's models and the coupling capacitor and bias resistor
* of every varactor gate, copied from the oscillator's netlist; benches/model.py writes it
.include model_gates_setup.spice

* Gates held at 0 V and bias nodes at 1 V, with both tank sides at ac 1, so each gate's current
* at the operating point is its bias conductance and its current at 1 MHz its coupling.
Vgmp gmp 0 0
Vgmn gmn 0 0
Vgmp_low gmp_low 0 0
Vgmn_low gmn_low 0 0
Vgpp gpp 0 0
Vgpn gpn 0 0
Vvb vb 0 1
Vvb_high vb_high 0 1
Vvb_low vb_low 0 1
Voutp outp 0 dc 0 ac 1
Voutn outn 0 dc 0 ac 1

* body of the resistors
Vvss vss 0 0

.control
set num_threads=1
op
let g_gmp = i(vgmp)
let g_gmn = i(vgmn)
let g_gmp_low = i(vgmp_low)
let g_gmn_low = i(vgmn_low)
let g_gpp = i(vgpp)
let g_gpn = i(vgpn)
print g_gmp g_gmn g_gmp_low g_gmn_low g_gpp g_gpn
ac lin 1 1meg 1meg
let c_gmp = imag(i(vgmp))/(2*pi*1meg)
let c_gmn = imag(i(vgmn))/(2*pi*1meg)
let c_gmp_low = imag(i(vgmp_low))/(2*pi*1meg)
let c_gmn_low = imag(i(vgmn_low))/(2*pi*1meg)
let c_gpp = imag(i(vgpp))/(2*pi*1meg)
let c_gpn = imag(i(vgpn))/(2*pi*1meg)
print c_gmp c_gmn c_gmp_low c_gmn_low c_gpp c_gpn
.endc
.end
