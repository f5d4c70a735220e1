Design review
=============

The plan of rimtank was reviewed before any circuit was designed. Each case was worked from the plan's numbers and the kit's model files, and none was simulated at the time. A second reading of the plan against the specification gave two more cases, also without simulation. The table keeps each failing case, the fix, and the test or run that covers it. Where the covering run belongs to a part that is not built yet, the part is named and its rows stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With varactor gates on the tank (at vdd) and wells on vti and vtp, the 0.35 to 1.35 V window gives 0.45 to 1.45 V from gate to well, above the C-V step of cap_var_lvt (0.24 to 0.33 V). Bands shrink below one step at fast, Kvp varies 16 to 1 over the corners, and the oxide is overstressed at fast.
     - serious
     - Both varactors are coupled to the tank through MIM of at least five times their Cmax, with their gates biased at vb (about 1.15 V, from lpf) through res_high_po.
     - vco bench: range_low, range_high and band_overlap at every corner, with stress_v printed beside them.
   * - R2
     - A band that spans 1.25 steps overlaps its neighbour by exactly 20% at tt, and by 5 to 11% at slow, where the MIM step grows and the varactor span shrinks.
     - serious
     - Each band spans at least 1.6 steps over the window.
     - vco bench: band_overlap at every corner.
   * - R3
     - The MIM spread of the kit is about 13%, so a tt range starting at 2.38 GHz starts above 2.45 GHz at fast.
     - serious
     - The range at tt is 2.33 to 2.68 GHz, with a bank step near 41 MHz and a band span near 65 MHz.
     - vco bench: range_low and range_high at every corner. The crossings of the ranges (slow and cold, fast and hot at low supply) are not run yet.
   * - R4
     - At ptrim 16, forcing vtp to Vp0 plus and minus Ip R needs 1.8 V of swing in a 1.0 V window, so the trim reads 0.56 of the true gain and the bandwidth lands near 6.4 MHz.
     - serious
     - The trim measures at ptrim 7, where vtp stays within 0.4 V of Vp0, and scales the result by the DAC ratio.
     - pump bench: vtp_force_up_v and vtp_force_dn_v. The bandwidth row, with the trim in the model, waits for the model.
   * - R5
     - A transistor lock run preset to band 4 at every corner cannot reach 2.5 GHz at slow or fast, so vti rails.
     - serious
     - The loop bench presets band and vti from its own oscillator sweep at the corner (later from the model run first at the same corner).
     - loop bench: lock_typical, and lock at every corner.
   * - R6
     - With 256-cycle windows one count is 9.8 MHz, so the search can keep a band out of reach of vti, and a three-step search never counts code 0.
     - serious
     - 512-cycle windows (4.9 MHz a count), a fourth window on the neighbour of the result, and cal_fail when the final count is more than half a step from the target.
     - The logic bench (cases at both ends of the range, between bands, and one that cannot calibrate) and lock_time. Neither is built yet.
   * - R7
     - The centre tap holds the tank at vdd at loop frequencies, so vtp carries the proportional varactor (1.3 to 4.4 pF) beside C3, which moves the C3 pole to 4 to 8 MHz and the phase margin to 43 to 55 degrees.
     - serious
     - The pole is placed with C3 plus the vtp load measured on the oscillator bench at each corner.
     - vco bench: cvtp_pf. phase_margin (model) and agreement_peak wait for the model.
   * - R8
     - The loop bench refits the blocks and reruns the model before its transistor deck, 23 to 37 minutes a corner against a default limit of 30.
     - minor
     - The loop bench runs only the model's phase step and has a 40-minute limit. The whole sign-off is held to 180 CPU minutes.
     - The CI time of each landing.
   * - R9
     - The loop filter resistor at 125 C gives 0.17 ps of jitter and the Vp0 buffer had no line in the budget. A phase-noise bench fed through the loop filter would read -107.3 dBc/Hz.
     - minor
     - The Vp0 buffer is held to 10 nV/rtHz. Both lines enter the jitter budget, and the phasenoise bench holds vti and vtp from low-impedance bench sources.
     - The noise budget's table by source in the model bench at slow. Not built yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At the worst corner the bank step is about 46 MHz and the band span about 62 MHz, so a band chosen half a step from its centre keeps about 8 MHz of reach. A drift of 25 mV in vb or in the varactor's C-V curve uses that, so a part calibrated at -40 C can lose its integral path at 125 C. Every row calibrates and measures at one temperature.
     - serious
     - The main varactor is sized (121 units of 2 by 0.18 um) so that the vti for 2.5 GHz stays inside the window when the band is held from the corner's temperature to the other end, at either supply, with half a bank step of search error. Kvi rises to about 150 MHz/V at mid-window as a result.
     - The project's own row drift_margin (vco bench, figure drift_worst_v, at least 0 V) at every corner.
   * - S2
     - residual_ps as a departure from its mean over ten cycles passes a loop with a constant 200 ps error (integral path stuck, the proportional path holding the offset) and an unsettled loop that rings about its mean.
     - serious
     - residual_ps is the largest magnitude of the reference-to-feedback error at the PFD inputs over the last ten reference cycles, with no mean taken out.
     - rimtank.measure.residual and its tests (a constant offset is kept, the worst of unequal errors is found in either order), used by the loop bench.
