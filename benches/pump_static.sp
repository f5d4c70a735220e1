pump bench, static phase offset and charge gain
* pump_static_setup.spice holds the corner's models and cells, .param ptrim, load_vtp and load_vti
* (the vco deck's port loads), and Vref and Vfb on the fb-delay schedule; benches/pump.py writes it
.include pump_static_setup.spice
.include pump_circuit.spice
* The truncation error sets the step. With the default chgtol of 1e-14 the femtofarad nodes of the
* switches escape that control, and a fixed step of 10 ps put up to 0.14 of error on the 20 ps gains.
.option method=trap trtol=1 chgtol=1e-16 klu

* both outputs held, so each pump's charge is taken at the level named
Vvti vti 0 0.85
Vvtp vtp 0 0.85

Vforce_up force_up 0 0
Vforce_dn force_dn 0 0
Vhold hold 0 {vdd}
Vpreset preset 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* leakage of the held integral pump at the window's ends and middle
dc Vvti 0.35 1.35 0.5
wrdata leak.txt i(vint_meter)

* charge of each cycle at the middle of the window and at its ends
alter Vhold dc = 0
alter Vvti dc = 0.85
alter Vvtp dc = 0.85
tran 20p 80.8n 0 20p
wrdata charge0.txt i(vint_meter) i(vprop_meter)
destroy all
alter Vvti dc = 0.35
alter Vvtp dc = 0.35
tran 20p 80.8n 0 20p
wrdata charge1.txt i(vint_meter) i(vprop_meter)
destroy all
alter Vvti dc = 1.35
alter Vvtp dc = 1.35
tran 20p 80.8n 0 20p
wrdata charge2.txt i(vint_meter) i(vprop_meter)
destroy all
.endc
.end
