pfd reset and pulse widths, ref placed against fb
* pfd_setup.spice sits in the run folder and holds the corner with its cells, the ref source Vref
* (a plain clock, or edges placed against fb by benches/pfd.py), and the parameters stop, vtp_level
* and vti_level (the pump outputs, from the pump bench's oscillator deck)
.include pfd_setup.spice
.csparam stop={stop}

.subckt c2c_driver in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.ends

* supplies
Vdd vdd 0 pwl(0 0 1n {vdd})
Vss vss 0 0

* ref through its buffer
Rref refsrc ref 50
Xrefbuf ref refo clk vdd vss refbuf
Cclk clk 0 20f

* fb from div8 on a 1.25 GHz clock
Vdiv divsrc 0 pulse(0 {vdd} 1.5n 50p 50p 350p 800p)
Rdiv divsrc divdrive 50
Xdriver divdrive divclk vdd vss c2c_driver
Xdiv8 divclk fb vdd vss div8
Clogic fb 0 10f

Xpfd refo fb up upb dn dnb vdd vss pfd
* wire to both pumps
Cw1 up 0 5f
Cw2 upb 0 5f
Cw3 dn 0 5f
Cw4 dnb 0 5f

* pump outputs held where the loop holds them: vtp at the filter's Vp0, vti at the lock vti
Xprop up upb dn dnb vss vss vss vss vdd vss vss vdd vtp iref_p vdd vss cp_prop
Vtp vtp 0 {vtp_level}
Xint up upb dn dnb vss vti iref_i vdd vss cp_int
Vti vti 0 {vti_level}

* pump references from the bias cell, whose other outputs feed copies of the vco and div2 inputs
Xbias vss ivco idiv iref_p iref_i vdd vss bias
Xivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 mult=1 m=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
Xidiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=8 nf=4 mult=1 m=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

* at the default reltol, ngspice stops with timestep too small on an edge of the 1.25 GHz source
.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 100 steps a period of the 1.25 GHz clock
tran 8p $&stop 0 8p
wrdata pfd.txt v(ref) v(refo) v(fb) v(up) v(upb) v(dn) v(dnb)
.endc
.end
