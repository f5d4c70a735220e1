model bench, loop filter capacitors
* model_filter_setup.spice holds the corner's models and lpf's R1, C3 and C1, copied from
* its netlist; benches/model.py writes it
.include model_filter_setup.spice

* R1 grounded at its Vp0 end, and each capacitor at ac 1
Vp vp0 0 0
Vvtp vtp 0 dc 0 ac 1
Vvti vti 0 dc 0 ac 1
Vss vss 0 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let c3 = -imag(i(vvtp))/(2*pi*1meg)
let c1 = -imag(i(vvti))/(2*pi*1meg)
print c3 c1
.endc
.end
