rimtank loop, phase step from preset codes
* loop_setup.spice sits in the run folder and holds the corner with its cells, a copy of
* pll_core with a zero-volt meter on each block's vdd, the parameters band, ptrim,
* vti_start, vtp_start, vb_guess, ref_delay and tstop, the varactor gates' starting levels,
* and rest_vectors, the nodes that show whether the start is at rest
.include loop_setup.spice

.param period=6.4n enable=80n
* tanh(k sin) passes 10% to 90% of its swing in 2.2/k radians: 100 ps at 156.25 MHz
.param sharpness=22.4
.func bit(code, n) {floor(code/pow(2, n)) - 2*floor(code/pow(2, n + 1))}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* reference through the source impedance of an on-die clock net
* smooth edges, because the breakpoints of a pulse source stalled the time step
Bref ref_source 0 V={0.5*vdd*(1 + tanh(sharpness*sin(2*pi*(time - ref_delay)/period)))}
Rref ref_source ref 50

* start-up kick into one side of the tank, standing in for noise
Ikick 0 xcore.outp pwl(0 0 20p 500u 120p 500u 140p 0)

Xcore ref clk_out clk fb b0 b1 b2 p0 p1 p2 p3 p4 hold preset force_up force_dn cp_en pd vdd vss pll_core

* loads: logic clock and feedback, output clock tree input
Cclk clk 0 20f
Cfb_logic fb 0 10f
Cout clk_out 0 20f
XMoutn out_load clk_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoutp out_load clk_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* codes
Vb0 b0 0 {bit(band, 0)*vdd}
Vb1 b1 0 {bit(band, 1)*vdd}
Vb2 b2 0 {bit(band, 2)*vdd}
Vp0 p0 0 {bit(ptrim, 0)*vdd}
Vp1 p1 0 {bit(ptrim, 1)*vdd}
Vp2 p2 0 {bit(ptrim, 2)*vdd}
Vp3 p3 0 {bit(ptrim, 3)*vdd}
Vp4 p4 0 {bit(ptrim, 4)*vdd}

* loop controls: pumps held until the enable
Vforce_up force_up 0 0
Vforce_dn force_dn 0 0
Vpreset preset 0 0
Vpd pd 0 0
Vcp_en cp_en 0 pwl(0 0 {enable} 0 {enable + 100p} {vdd})
Vhold hold 0 pwl(0 {vdd} {enable} {vdd} {enable + 100p} 0)

* vtp starts near Vp0 and settles to it through the filter resistor before the enable.
* Left free, or without guesses at vb and the varactor gates (in loop_setup.spice, for the
* transistor oscillator), the operating point goes to gmin stepping, which sends the varactor
* model out of range (cosh).
.ic v(xcore.vti)={vti_start} v(xcore.vtp)={vtp_start}
.nodeset v(xcore.vb)={vb_guess} v(xcore.outp)={vdd} v(xcore.outn)={vdd}
.options method=trap
.csparam tstop={tstop}

.control
set num_threads=1
save v(xcore.refo) v(fb) v(xcore.vti) v(xcore.vtp) i(vdd)
if $?rest_vectors
  save $rest_vectors
end
* supply of each block, through the meters of the core's copy
save i(v.xcore.vmeter_coil) i(v.xcore.vmeter_vco) i(v.xcore.vmeter_div2) i(v.xcore.vmeter_c2c_div) i(v.xcore.vmeter_c2c_out) i(v.xcore.vmeter_div8) i(v.xcore.vmeter_refbuf) i(v.xcore.vmeter_pfd) i(v.xcore.vmeter_cp_prop) i(v.xcore.vmeter_cp_int) i(v.xcore.vmeter_lpf) i(v.xcore.vmeter_bias)
tran 12p $&tstop 0 12p
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(xcore.refo) v(fb) v(xcore.vti) v(xcore.vtp) i(vdd)
if $?rest_vectors
  wrdata loop_rest.dat $rest_vectors
end
wrdata loop_power.dat i(v.xcore.vmeter_coil) i(v.xcore.vmeter_vco) i(v.xcore.vmeter_div2) i(v.xcore.vmeter_c2c_div) i(v.xcore.vmeter_c2c_out) i(v.xcore.vmeter_div8) i(v.xcore.vmeter_refbuf) i(v.xcore.vmeter_pfd) i(v.xcore.vmeter_cp_prop) i(v.xcore.vmeter_cp_int) i(v.xcore.vmeter_lpf) i(v.xcore.vmeter_bias)
.endc
.end
