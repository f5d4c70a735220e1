pump bench, charge gain of each pump
* pump_charge_setup.spice holds the corner's models and cells with the kit's standard cells, .param
* ptrim, load_vtp and load_vti (the vco deck's port loads), and Vref with its edges placed against
* fb; benches/pump.py writes it
.include pump_charge_setup.spice
.include pump_drive.spice
.include pump_circuit.spice
* The truncation error sets the step. With the default chgtol of 1e-14 the femtofarad nodes of the
* switches escape that control. At ss, -40 C and 1.71 V, trtol=2 moved a 20 ps gain by up to 6% against
* trtol=0.5 with a 10 ps limit, where trtol=1 with a 20 ps limit stayed within 0.9%, and the 50 ps limit
* moved no gain by more than 0.8% from that.
.option method=trap trtol=1 chgtol=1e-16 klu

Vdiv div_source 0 pulse(0 {vdd} 3n 80p 80p 320p 800p)

* both outputs held, so each pump's charge is taken at the level named
Vvti vti 0 0.85
Vvtp vtp 0 0.85

Vforce_up force_up 0 0
Vforce_dn force_dn 0 0
Vhold hold 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* charge of each cycle at the middle of the window and at its ends, each from its own operating point
alter Vvti dc = 0.85
alter Vvtp dc = 0.85
tran 20p 60.6n 0 50p
wrdata charge0.txt i(vint_meter) i(vprop_meter) v(refo) v(fb)
destroy all
alter Vvti dc = 0.35
alter Vvtp dc = 0.35
tran 20p 60.6n 0 50p
wrdata charge1.txt i(vint_meter) i(vprop_meter) v(refo) v(fb)
destroy all
alter Vvti dc = 1.35
alter Vvtp dc = 1.35
tran 20p 60.6n 0 50p
wrdata charge2.txt i(vint_meter) i(vprop_meter) v(refo) v(fb)
destroy all
.endc
.end
