pump bench, forced levels
* pump_force_setup.spice holds the corner's models and cells with the kit's standard cells, .param
* ptrim (the trim's measurement code), load_vtp and load_vti (the vco deck's port loads);
* benches/pump.py writes it
.include pump_force_setup.spice
.include pump_drive.spice
.include pump_circuit.spice
.include pump_filter.spice
.option method=trap trtol=1 chgtol=1e-16 klu

* both clocks held low, the proportional pump forced up for 120 ns and then down
Vref ref_source 0 0
Vdiv div_source 0 0
Vforce_up force_up 0 pwl(0 {vdd} 120n {vdd} 120.1n 0)
Vforce_dn force_dn 0 pwl(0 0 120n 0 120.1n {vdd})
Vhold hold 0 {vdd}
Vpreset preset 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 240n 0 100p
wrdata force.txt v(vtp)
.endc
.end
