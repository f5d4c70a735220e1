* rimtank phase-noise bench: the oscillator as in the core, with its own bias and loop filter cells
* vti and vtp come from low-impedance bench sources, so the oscillator's own noise is measured
* vco_probe is the vco cell with its tail and varactor gates brought out as ports
.subckt pn_tank outp outn tail gmp gmn gpp gpn vdd
+ params: vcontrol=0.85 band0=0 band1=0 band2=1 dvb=0

* tank, its supply current read at the centre tap
vct vdd ct dc 0
xcoil outp outn ct coil
xvco outp outn vti vtp vb b0 b1 b2 0 ivco vdd 0 tail gmp gmn gpp gpn vco_probe
cw_outp outp 0 20f
cw_outn outn 0 20f

* control voltages and band code
vti vti 0 dc {vcontrol}
vtp vtp 0 dc {vcontrol}
vb0 b0 0 dc {band0 * vdd}
vb1 b1 0 dc {band1 * vdd}
vb2 b2 0 dc {band2 * vdd}

* vb from the loop filter, with a series source for the gain measurement
xlpf vtp vti vb_lpf 0 vdd 0 lpf
vvb_offset vb vb_lpf dc {dvb}
cw_vb vb 0 10f

* bias cell, with the pumps' input diodes on its pump outputs
xbias 0 ivco idiv iref_p iref_i vdd 0 bias
cw_ivco ivco 0 20f
cw_idiv idiv 0 20f
xiref_p iref_p iref_p 0 0 sky130_fd_pr__nfet_01v8 l=2 w=3.75 nf=2 ad=0.54 as=1.09 pd=4.33 ps=8.66
xiref_i iref_i iref_i 0 0 sky130_fd_pr__nfet_01v8 l=2 w=3.75 nf=2 ad=0.54 as=1.09 pd=4.33 ps=8.66

* loads as in the core: divide-by-2 with its converter, output converter and its load
xdiv2 outp outn div2p div2n idiv vdd 0 div2
xc2c_div div2p div2n divclk divclkb vdd 0 c2c
cw_div2p div2p 0 10f
cw_div2n div2n 0 10f
cw_divclk divclk 0 10f
xc2c_out outp outn clk_out clk_outb vdd 0 c2c
cw_clk_out clk_out 0 20f
cw_clk_outb clk_outb 0 5f
xload_p clk_in clk_out vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_n clk_in clk_out 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pn_tank
