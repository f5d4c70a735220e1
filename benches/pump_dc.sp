pump bench, dc currents
* pump_dc_setup.spice holds the corner's models and cells with the kit's standard cells, .param
* ptrim, load_vtp and load_vti (the vco deck's port loads); benches/pump.py writes it
.include pump_dc_setup.spice
.include pump_drive.spice
.include pump_circuit.spice
.option klu
.csparam vdd={vdd}

* clocks quiet, and the pfd's outputs held by sources, idle at first
Vref ref_source 0 0
Vdiv div_source 0 0
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* vtp follows vti, so one sweep sets both outputs
Vvti vti 0 0.85
Evtp vtp 0 vti 0 1

Vforce_up force_up 0 0
Vforce_dn force_dn 0 0
Vhold hold 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each pump's current with its switches held in the up state, then in the down state
alter Vup dc = $&vdd
alter Vupb dc = 0
dc Vvti 0.35 1.35 0.5
wrdata dc_up.txt i(vint_meter) i(vprop_meter)
alter Vup dc = 0
alter Vupb dc = $&vdd
alter Vdn dc = $&vdd
alter Vdnb dc = 0
dc Vvti 0.35 1.35 0.5
wrdata dc_dn.txt i(vint_meter) i(vprop_meter)
.endc
.end
