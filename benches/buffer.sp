output converter at 2.5 GHz with the clk_out load as in the core
* buffer_corner.spice holds the corner's models, the cells and .param swing (the oscillator's
* swing a side at the corner); benches/buffer.py writes it
.include buffer_corner.spice

* tank stand-in through a source impedance and the tank's wiring
Vtankp tankp_src 0 dc {vdd} sin({vdd} {swing} 2.5e9 0 0 0)
Vtankn tankn_src 0 dc {vdd} sin({vdd} {swing} 2.5e9 0 0 180)
Rtankp tankp_src tankp 50
Rtankn tankn_src tankn 50
Ctankp tankp 0 50f
Ctankn tankn 0 50f

* supplies
Vdd vdd 0 {vdd}
Vdd_c2c vdd_c2c 0 {vdd}

Xc2c tankp tankn clk_out clk_outb vdd_c2c 0 c2c

* clk_out load: wire and the receiving inverter
Cw_clk_out clk_out 0 20f
Cw_clk_outb clk_outb 0 5f
XMload_n load clk_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMload_p load clk_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Cw_load load 0 5f

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 200 steps a cycle for 30 cycles
tran 2e-12 12e-9 0 2e-12
wrdata buffer.txt v(clk_out) i(vdd_c2c)
.endc
.end
