div2 input sweep, the extracted divide-by-2 with its converter as in the core
* div2_corner.spice holds the corner's models, the cells and .param swing (the oscillator's
* swing a side at the corner); benches/div2.py writes it
.include div2_corner.spice
.param fin=2.5e9

* tank stand-in through a source impedance and the tank's wiring
Vtankp tankp_src 0 dc {vdd} sin({vdd} {swing} {fin} 0 0 0)
Vtankn tankn_src 0 dc {vdd} sin({vdd} {swing} {fin} 0 0 180)
Rtankp tankp_src tankp 50
Rtankn tankn_src tankn 50
Ctankp tankp 0 50f
Ctankn tankn 0 50f

* supplies, one meter for the divider
Vdd vdd 0 {vdd}
Vdd_div2 vdd_div2 0 {vdd}

* idiv from the bias cell at the corner, its other outputs into ground
Xbias 0 0 idiv_out 0 0 vdd 0 bias
Vm_idiv idiv_out idiv 0

* divider, converter and the converter's own load, wire loads as in the core
Xdiv2 tankp tankn div2p div2n idiv vdd_div2 0 div2
Xc2c div2p div2n divclk divclkb vdd 0 c2c
Xdiv8 divclk fb vdd 0 div8
Cw_div2p div2p 0 10f
Cw_div2n div2n 0 10f
Cw_divclk divclk 0 10f
Cw_fb fb 0 10f

* the latches are symmetric, so the master is started from one state as noise would.
* divclk starts low, because the converter's symmetric operating point leaves it at mid-rail,
* where the dc solution of the tspc stages falls back to gmin stepping
.ic v(xdiv2.mp)={vdd} v(xdiv2.mn)={vdd - 0.5} v(divclk)=0

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 50 steps an input cycle, 4 ns to settle, then 18 output periods and half of one more
foreach f 2.5e9 2.75e9 3e9 3.25e9 3.5e9 4e9 4.5e9 5e9 5.5e9 6e9 7e9 8e9
  alterparam fin = $f
  reset
  let step = 1 / ($f * 50)
  let stop = 4e-9 + 18.5 * 2 / $f
  tran $&step $&stop 0 $&step
  wrdata div2_{$f}.txt v(divclk) v(div2p) v(div2n) i(vdd_div2) i(vm_idiv)
end
.endc
.end
