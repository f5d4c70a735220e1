pump bench, oscillator gains and control-port loads
* pump_vco_setup.spice holds the corner's models, the cells and the coil, .param band, and
* .nodeset lines that start the cells at their own operating point; benches/pump.py writes it
.include pump_vco_setup.spice
.option method=trap
.func bit(code, n) {floor(code/pow(2, n)) - 2*floor(code/pow(2, n + 1))}

Xvco outp outn vti vtp vb b0 b1 b2 vss ivco vdd vss vco
Xcoil outp outn vdd coil
Xdiv2 outp outn div_p div_n idiv vdd vss div2
Xdiv_buffer div_p div_n div_out div_outb vdd vss c2c
Xout_buffer outp outn clk_out clk_outb vdd vss c2c
Xbias vss ivco idiv iref_p iref_i vdd vss bias
Xlpf vtp_filter vti_filter vb preset vdd vss lpf

* next stages of the buffers
Cdiv8 div_out 0 5f
Cwire clk_out 0 20f
Xload_p load clk_out vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_n load clk_out 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference inputs of the pumps
Xiref_prop iref_p iref_p 0 0 sky130_fd_pr__nfet_01v8 l=2 w=3.75 nf=2 mult=8 m=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
Xiref_int iref_i iref_i 0 0 sky130_fd_pr__nfet_01v8 l=2 w=6 nf=2 mult=5 m=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpreset preset 0 {vdd}

* Each port is forced from the filter's own reference, which carries no dc current. With
* preset high, the vti port of the filter sits on its Vi0 buffer.
Vvtp vtp vtp_filter pwl(0 0 14n 0)
Vvti vti vti_filter pwl(0 0 14n 0)
Vb0 b0 0 {bit(band, 0)*vdd}
Vb1 b1 0 {bit(band, 1)*vdd}
Vb2 b2 0 {bit(band, 2)*vdd}

* starts the tank off its balanced operating point
Ikick 0 outp pulse(0 200u 0 20p 20p 200p 1)

* Starting guesses for the operating point, with the cells' own points in the setup include.
* Without them, gmin stepping drives the varactor model out of range (cosh) in some mismatch samples.
.nodeset v(vb)=1.15
.nodeset v(outp)={vdd} v(outn)={vdd} v(vtp)=0.85 v(vti)=0.85 v(vtp_filter)=0.85 v(vti_filter)=0.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata references.txt v(vtp_filter) v(vti_filter) v(vb) v(ivco) v(idiv)
destroy all

* 50 mV steps on each port from the filter's own Vp0 and Vi0. Each run is reset, or it
* starts from the last state instead of the operating point.
reset
alter @Vvtp[pwl] = [ 0 -0.05 10n -0.05 ]
alter @Vvti[pwl] = [ 0 0 10n 0 ]
tran 7p 10n 0 7p
wrdata vco0.txt v(outp) v(outn)
destroy all
reset
alter @Vvtp[pwl] = [ 0 0.05 10n 0.05 ]
alter @Vvti[pwl] = [ 0 0 10n 0 ]
tran 7p 10n 0 7p
wrdata vco1.txt v(outp) v(outn)
destroy all
reset
alter @Vvti[pwl] = [ 0 -0.05 10n -0.05 ]
alter @Vvtp[pwl] = [ 0 0 10n 0 ]
tran 7p 10n 0 7p
wrdata vco2.txt v(outp) v(outn)
destroy all
reset
alter @Vvti[pwl] = [ 0 0.05 10n 0.05 ]
alter @Vvtp[pwl] = [ 0 0 10n 0 ]
tran 7p 10n 0 7p
wrdata vco3.txt v(outp) v(outn)
destroy all

* control-port loads from the charge drawn by a ramp on each port
reset
alter @Vvtp[pwl] = [ 0 -0.05 6n -0.05 8n 0.05 14n 0.05 ]
alter @Vvti[pwl] = [ 0 -0.05 10n -0.05 12n 0.05 14n 0.05 ]
tran 7p 14n 0 7p
wrdata ramp.txt v(outp) v(outn) i(vvtp) i(vvti) v(vtp) v(vti)
.endc
.end
