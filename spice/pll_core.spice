* rimtank core: the leaf cells wired by hand, with the coil outside them
* wire loads are estimates for a floorplan of about 400 um by 300 um
* refbuf, pfd and the output of div8 sit together, so refo and fb carry 10 fF each;
* the run of fb to the logic is part of the load that the benches place on fb
.subckt pll_core ref clk_out clk fb b0 b1 b2 p0 p1 p2 p3 p4 hold preset force_up force_dn cp_en pd vdd vss

* tank
Xcoil outp outn vdd coil
Xvco outp outn vti vtp vb b0 b1 b2 preset ivco vdd vss vco
Cw_outp outp vss 20f
Cw_outn outn vss 20f

* feedback divider
Xdiv2 outp outn div2p div2n idiv vdd vss div2
Xc2c_div div2p div2n divclk divclkb vdd vss c2c
Xdiv8 divclk fb vdd vss div8
Cw_div2p div2p vss 10f
Cw_div2n div2n vss 10f
Cw_divclk divclk vss 10f
Cw_fb fb vss 10f

* output driver
Xc2c_out outp outn clk_out clk_outb vdd vss c2c
Cw_clk_outb clk_outb vss 5f

* reference and phase detector
Xrefbuf ref refo clk vdd vss refbuf
Xpfd refo fb up upb dn dnb vdd vss pfd
Cw_refo refo vss 10f
Cw_up up vss 10f
Cw_upb upb vss 10f
Cw_dn dn vss 10f
Cw_dnb dnb vss 10f

* pumps and filter
Xcp_prop up upb dn dnb p0 p1 p2 p3 p4 force_up force_dn cp_en vtp iref_p vdd vss cp_prop
Xcp_int up upb dn dnb hold vti iref_i vdd vss cp_int
Xlpf vtp vti vb preset vdd vss lpf
Cw_vtp vtp vss 20f
Cw_vti vti vss 20f
Cw_vb vb vss 10f

* bias
Xbias pd ivco idiv iref_p iref_i vdd vss bias
Cw_ivco ivco vss 20f
Cw_idiv idiv vss 20f
Cw_iref_p iref_p vss 20f
Cw_iref_i iref_i vss 20f
.ends pll_core
