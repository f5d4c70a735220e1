* rimtank noise budget: output current noise of both pumps while on, and the Vp0 buffer's noise
* needs noise_sources.inc in the working folder (models, cells, and the proportional code
* as .param bit0 to bit4)
.include noise_sources.inc

vdd vdd 0 dc {vdd}
vinput input 0 dc 0 ac 1
rinput input 0 1k

* bias, with its vco and div2 outputs on their own bias diodes
xbias 0 ivco idiv iref_p iref_i vdd 0 bias
xivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xidiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=8 nf=4 ad=0.87 as=1.16 pd=9.74 ps=12.32

* both pumps with up and down asserted, as during the PFD's reset, their outputs held at the
* middle of the window; v(iprop) and v(iint) carry the output currents
vbit0 p0 0 dc {bit0 * vdd}
vbit1 p1 0 dc {bit1 * vdd}
vbit2 p2 0 dc {bit2 * vdd}
vbit3 p3 0 dc {bit3 * vdd}
vbit4 p4 0 dc {bit4 * vdd}
xprop vdd 0 vdd 0 p0 p1 p2 p3 p4 0 0 vdd prop_out iref_p vdd 0 cp_prop
xint vdd 0 vdd 0 0 int_out iref_i vdd 0 cp_int
vhold_prop prop_out 0 dc 0.85
vhold_int int_out 0 dc 0.85
hprop iprop 0 vhold_prop 1
hint iint 0 vhold_int 1

* loop filter with the proportional varactor's load on vtp, vti held in the window
xlpf vtp vti vb 0 vdd 0 lpf
cvtp vtp 0 {cvtp}
vhold_vti vti 0 dc 0.85

* a second filter with vtp forced either side of Vp0, for R as the pump sees it
xlpf_r vtp_r vti_r vb_r 0 vdd 0 lpf
vforce vtp_r 0 dc 0.8
vhold_vti_r vti_r 0 dc 0.85

* the default solver, since KLU breaks .noise
.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
noise v(iprop) vinput dec 10 10k 20meg
setplot noise1
wrdata noise_prop.txt onoise_spectrum
noise v(iint) vinput dec 10 10k 20meg
setplot noise3
wrdata noise_int.txt onoise_spectrum
noise v(xlpf.vp0) vinput dec 10 10k 20meg
setplot noise5
wrdata noise_vp0.txt onoise_spectrum
op
let current_low = i(vforce)
print current_low
alter vforce dc = 0.9
op
let current_high = i(vforce)
print current_high
.endc
.end
