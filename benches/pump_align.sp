pump bench, reference and feedback alignment
* pump_align_setup.spice holds the corner's models and cells with the kit's standard cells;
* benches/pump.py writes it
.include pump_align_setup.spice
.include pump_drive.spice

* a plain reference, and the divider clock of every clocked pump deck
Vref ref_source 0 pulse(0 {vdd} 4n 80p 80p 3.12n 6.4n)
Vdiv div_source 0 pulse(0 {vdd} 3n 80p 80p 320p 800p)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 29.6n
wrdata align.txt v(ref_source) v(refo) v(fb)
.endc
.end
