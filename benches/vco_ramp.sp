oscillator bench, charge drawn by vtp while a source ramps it with the oscillator running
* vco_setup.spice holds the corner's models, cells and coil, .temp, .param supply, vti, band and time_step, the
* starting point of that band (.nodeset), and the control lists vti_values and vectors;
* benches/vco.py writes it
.include vco_setup.spice
.option method=trap
.csparam time_step={time_step}
.param bit0={band - 2 * floor(band / 2)} bit1={floor(band / 2) - 2 * floor(band / 4)}
.param bit2={floor(band / 4) - 2 * floor(band / 8)}

* supplies, all at one level: the oscillator core (power_mw), its loads, and lpf with bias
vsupply vdd 0 dc {supply}
vloads vddl 0 dc {supply}
vrefs vddr 0 dc {supply}
vct vdd ct dc 0

* bias and loop filter as in the core: bias on, preset low
xbias 0 ivco_bias idiv iref_p iref_i vddr 0 bias
vm_ivco ivco_bias ivco dc 0
riref_p iref_p 0 28k
riref_i iref_i 0 28k
xlpf vtp_lpf vti vb_lpf 0 vddr 0 lpf
vm_vb vb_lpf vb dc 0 ac 1
cw_vtp vtp 0 20f
cw_vti vti 0 20f
cw_vb vb 0 10f
cw_ivco ivco 0 20f
cw_idiv idiv 0 20f

* vti from the bench, held at the carrier by lpf's C1
vti_src vti_s 0 dc {vti}
rti vti_s vti 100k

* the oscillator's vtp port driven alone, lpf's own vtp left on its R and C3
vtp_src vtp 0 pwl(0 0.8 10e-9 0.8 20e-9 0.9)

* oscillator and its coil
xcoil outp outn ct coil
xvco outp outn vti vtp vb b0 b1 b2 0 ivco vdd 0 vco
vbit0 b0 0 dc {bit0 * supply}
vbit1 b1 0 dc {bit1 * supply}
vbit2 b2 0 dc {bit2 * supply}

* loads as in the core: wire, divide-by-2 with its buffer, output buffer
cw_outp outp 0 20f
cw_outn outn 0 20f
xdiv2 outp outn div2p div2n idiv vddl 0 div2
xc2c_div div2p div2n divclk divclkb vddl 0 c2c
cw_div2p div2p 0 10f
cw_div2n div2n 0 10f
cw_divclk divclk 0 10f
xc2c_out outp outn clk_out clk_outb vddl 0 c2c
cw_clk_out clk_out 0 20f
cw_clk_outb clk_outb 0 5f
xload_p clk_in clk_out vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xload_n clk_in clk_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

* start-up kick, since a balanced tank at its operating point never starts in a noiseless run
ikick 0 outp pulse(0 300u 0.2n 20p 20p 100p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let index = 1
foreach vti $vti_values
  reset
  alter vti_src dc = $vti
  tran $&time_step 2e-08 0 $&time_step
  wrdata point_{$&index}.txt $vectors
  destroy all
  let index = index + 1
end
.endc
.end
