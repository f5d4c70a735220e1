pump bench, reference spur
* pump_spur_setup.spice holds the corner's models and cells, .param ptrim, load_vtp and load_vti
* (the vco deck's port loads), and Vref and Vfb with fb at the static offset; benches/pump.py writes it
.include pump_spur_setup.spice
.include pump_circuit.spice
.include pump_filter.spice
* step control as in the static deck, for the switches' femtofarad nodes
.option method=trap trtol=1 chgtol=1e-16 klu

* the loop filter is preset to its references, then left to the pumps
Vforce_up force_up 0 0
Vforce_dn force_dn 0 0
Vhold hold 0 0
Vpreset preset 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 68n 0 20p
wrdata spur.txt v(vtp) v(vti)
.endc
.end
