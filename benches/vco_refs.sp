oscillator bench, operating point of the bias and lpf cells
* vco_setup.spice holds the corner's models and cells, .temp and .param supply and vti;
* benches/vco.py writes it
.include vco_setup.spice

vrefs vddr 0 dc {supply}
xbias 0 ivco idiv iref_p iref_i vddr 0 bias

* resistors in place of the diodes that bias feeds
riref_p iref_p 0 28k
riref_i iref_i 0 28k
rivco ivco 0 11k
ridiv idiv 0 8k

* lpf, with vti held at the middle of the window
xlpf vtp vti vb 0 vddr 0 lpf
vti_src vti_s 0 dc {vti}
rti vti_s vti 100k

.control
set num_threads=1
set width=300
op
print all > refs.txt
.endc
.end
