pump bench, static phase offset
* pump_static_setup.spice holds the corner's models and cells with the kit's standard cells, .param
* ptrim, load_vtp and load_vti (the vco deck's port loads), and Vref with its edges placed against
* fb; benches/pump.py writes it
.include pump_static_setup.spice
.include pump_drive.spice
.include pump_circuit.spice
* The zero of the integral pump's net charge needs less than the charge gains do: at ss, -40 C and
* 1.71 V, trtol=2 with a 50 ps limit placed it within 0.3 ps of trtol=0.5 with a 10 ps limit, and
* trtol=3 placed it within 0.25 ps of trtol=2 in one mismatch sample at each of ss, 125 C, 1.71 V;
* ss, -40 C, 1.71 V; ff, -40 C, 1.71 V and tt, 125 C, 1.71 V, with 14 to 17% fewer time points.
.option method=trap trtol=3 chgtol=1e-16 klu

* vdd for the control block
.csparam vdd={vdd}

Vdiv div_source 0 pulse(0 {vdd} 3n 80p 80p 320p 800p)

* both outputs held, so the pump's charge is taken at the level named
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
tran 20p 28.6n 0 50p
wrdata static0.txt i(vint_meter) v(refo) v(fb)
destroy all
alter Vvti dc = 0.35
alter Vvtp dc = 0.35
tran 20p 28.6n 0 50p
wrdata static1.txt i(vint_meter) v(refo) v(fb)
destroy all
alter Vvti dc = 1.35
alter Vvtp dc = 1.35
tran 20p 28.6n 0 50p
wrdata static2.txt i(vint_meter) v(refo) v(fb)
destroy all
.endc
.end
