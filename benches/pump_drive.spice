* supplies, the reference and feedback paths and the pfd of every pump deck, included first so that a
* mismatch sample draws the same devices in each. The kit's standard cells come from the setup include.

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference path
Xref_buffer ref_source vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4
Xrefbuf ref refo clk vdd vss refbuf
Cw_refo refo vss 10f
Clogic_clk clk vss 20f

* feedback path, with a kit clock buffer in place of the c2c that drives div8
Xdiv_buffer div_source vss vss vdd vdd divclk sky130_fd_sc_hd__clkbuf_4
Cw_divclk divclk vss 10f
Xdiv8 divclk fb vdd vss div8
Cw_fb fb vss 10f
Clogic_fb fb vss 15f

* phase detector
Xpfd refo fb up upb dn dnb vdd vss pfd
Cw_up up vss 10f
Cw_upb upb vss 10f
Cw_dn dn vss 10f
Cw_dnb dnb vss 10f

* Every transient starts div8 with fb low and each stage's clock low, so fb's phase against the
* divider clock is the same in every deck. With a stage clock high, a floating node decides the state.
.ic v(xdiv8.qb1)={vdd} v(xdiv8.qb2)={vdd} v(xdiv8.qb3)=0
