oscillator bench, supply pushing from a small sine on vdd
* vco_setup.spice holds the corner's models, cells and coil, .temp, .param supply, vti, band, ripple
* (peak, V) and ripple_start (s), the starting point of that band (.nodeset), and the control lists
* ripple_frequencies and ripple_periods; benches/vco.py writes it
.include vco_setup.spice
.option method=trap
.param bit0={band - 2 * floor(band / 2)} bit1={floor(band / 2) - 2 * floor(band / 4)}
.param bit2={floor(band / 4) - 2 * floor(band / 8)}
.param ripple_frequency=1e6
.csparam ripple_start={ripple_start}

* one supply for the coil's centre tap, the oscillator, its loads, lpf and bias
vsupply vdd 0 dc {supply} sin({supply} {ripple} {ripple_frequency} {ripple_start})

* bias and loop filter as in the core: bias on, preset low
xbias 0 ivco idiv iref_p iref_i vdd 0 bias
riref_p iref_p 0 28k
riref_i iref_i 0 28k
xlpf vtp vti vb 0 vdd 0 lpf
cw_vtp vtp 0 20f
cw_vti vti 0 20f
cw_vb vb 0 10f
cw_ivco ivco 0 20f
cw_idiv idiv 0 20f

* vti from the bench, held at the carrier by lpf's C1
vti_src vti_s 0 dc {vti}
rti vti_s vti 100k

* oscillator and its coil, with the band bits driven from vdd as the logic drives them
xcoil outp outn vdd coil
xvco outp outn vti vtp vb b0 b1 b2 0 ivco vdd 0 vco
ebit0 b0 0 vdd 0 {bit0}
ebit1 b1 0 vdd 0 {bit1}
ebit2 b2 0 vdd 0 {bit2}

* loads as in the core: wire, divide-by-2 with its buffer, output buffer
cw_outp outp 0 20f
cw_outn outn 0 20f
xdiv2 outp outn div2p div2n idiv vdd 0 div2
xc2c_div div2p div2n divclk divclkb vdd 0 c2c
cw_div2p div2p 0 10f
cw_div2n div2n 0 10f
cw_divclk divclk 0 10f
xc2c_out outp outn clk_out clk_outb vdd 0 c2c
cw_clk_out clk_out 0 20f
cw_clk_outb clk_outb 0 5f
xload_p clk_in clk_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xload_n clk_in clk_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

* start-up kick, since a balanced tank at its operating point never starts in a noiseless run
ikick 0 outp pulse(0 300u 0.2n 20p 20p 100p 1)

* each run lasts its count of sine periods after the ripple starts. The step is twice the other decks':
* trap slows the carrier by (w h)^2 / 12 at either step, which leaves a ratio of deviation to ripple nearly
* alone, and at tt the 1 MHz run gave -368.4 MHz/V at 14 ps against -372.6 MHz/V at 7 ps in 62% of the time
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vdd)
let index = 1
foreach frequency $ripple_frequencies
  alterparam ripple_frequency = $frequency
  reset
  let tstop = ripple_start + $ripple_periods[$&index] / $frequency
  tran 14e-12 $&tstop 0 14e-12
  wrdata supply_{$&index}.txt v(outp) v(outn) v(vdd)
  destroy all
  let index = index + 1
end
.endc
.end
