pump bench, reference spur
* pump_spur_setup.spice holds the corner's models and cells with the kit's standard cells, .param
* ptrim, load_vtp and load_vti (the vco deck's port loads), and Vref with fb placed at the static
* offset; benches/pump.py writes it
.include pump_spur_setup.spice
.include pump_drive.spice
.include pump_circuit.spice
.include pump_filter.spice
* Default tolerances and the tran line's 20 ps step limit, the cheapest setting tried. Against trtol=1
* the spur read 0.3 dB low at tt in 30% of its time and 0.8 dB high at ss, -40 C and 1.71 V. The
* default tolerances with a 50 ps limit read 2.6 dB low at tt.
.option method=trap klu

Vdiv div_source 0 pulse(0 {vdd} 3n 80p 80p 320p 800p)

* the loop filter is preset to its references, then left to the pumps
Vforce_up force_up 0 0
Vforce_dn force_dn 0 0
Vhold hold 0 0
Vpreset preset 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 67n
wrdata spur.txt v(vtp) v(vti) v(refo) v(fb)
.endc
.end
