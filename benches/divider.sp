divide-by-16 chain input sweep, the extracted divide-by-2, converter, divide-by-8 and PFD as in the core
* divider_corner.spice holds the corner's models, the cells and .param swing (the oscillator's
* swing a side at the corner); benches/divider.py writes it
.include divider_corner.spice
.param fin=2.5e9

* tank stand-in through a source impedance and the tank's wiring
Vtankp tankp_src 0 dc {vdd} sin({vdd} {swing} {fin} 0 0 0)
Vtankn tankn_src 0 dc {vdd} sin({vdd} {swing} {fin} 0 0 180)
Rtankp tankp_src tankp 50
Rtankn tankn_src tankn 50
Ctankp tankp 0 50f
Ctankn tankn 0 50f

* supplies, one meter a block
Vdd vdd 0 {vdd}
Vdd_div2 vdd_div2 0 {vdd}
Vdd_c2c vdd_c2c 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* idiv from the bias cell at the corner, its other outputs into ground
Xbias 0 0 idiv_out 0 0 vdd_bias 0 bias
Vm_idiv idiv_out idiv 0

* chain, wire loads as in the core
Xdiv2 tankp tankn div2p div2n idiv vdd_div2 0 div2
Xc2c div2p div2n divclk divclkb vdd_c2c 0 c2c
Xdiv8 divclk fb vdd 0 div8
Xpfd ref fb up upb dn dnb vdd 0 pfd
Cw_div2p div2p 0 10f
Cw_div2n div2n 0 10f
Cw_divclk divclk 0 10f
Cw_fb fb 0 30f
Cw_up up 0 10f
Cw_upb upb 0 10f
Cw_dn dn 0 10f
Cw_dnb dnb 0 10f

* ref is held low, so dn stays set and fb drives the same gates every cycle.
* a ref switching at the fb rate stalled the solver (timestep too small) where its edges met those of fb.
Vref ref 0 0

* the latches are symmetric, so the master is started from one state as noise would.
* divclk starts low, because the converter's symmetric operating point leaves it at mid-rail,
* where the dc solution of the tspc stages falls back to gmin stepping
.ic v(xdiv2.mp)={vdd} v(xdiv2.mn)={vdd - 0.5} v(divclk)=0

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* nominal 2.5 GHz for the currents: 50 steps an input cycle, 4 ns to settle,
* then 10 output periods and half of one more
tran 8e-12 71.2e-9 0 8e-12
wrdata divider_nominal.txt v(fb) v(divclk) i(vdd_div2) i(vdd_c2c) i(vm_idiv)

* sweep at 25 steps an input cycle. it only counts fb edges, and the solver's own error control
* still places the steps on the latches' edges, so the coarser step leaves each pass or fail as it was.
foreach f 2.75e9 3e9 3.25e9 3.5e9 3.75e9 4e9 4.25e9 4.5e9 4.75e9 5e9 5.25e9 5.5e9 5.75e9 6e9 6.25e9 6.5e9 6.75e9 7e9 7.25e9 7.5e9 7.75e9 8e9
  alterparam fin = $f
  reset
  let step = 1 / ($f * 25)
  let stop = 4e-9 + 10.5 * 16 / $f
  tran $&step $&stop 0 $&step
  wrdata divider_{$f}.txt v(fb) v(divclk) i(vdd_div2) i(vdd_c2c) i(vm_idiv)
end
.endc
.end
