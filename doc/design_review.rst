Design review
=============

The plan of rimtank was reviewed before any circuit was designed. Each case was worked from the plan's numbers and the kit's model files, and none was simulated at the time. A second reading of the plan against the specification gave two more cases, also without simulation. A third review, of the first closed loop, read the schematics, the benches and the run folders of a whole sign-off run, and its cases were worked from those runs. A fourth review did the same for the calibrated loop. The table keeps each failing case, the fix, and the test or run that covers it. Where the covering run belongs to a part that is not built yet, the part is named and its rows stand in ``signoff/pending``.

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
     - model bench: vtp_force_up_v and vtp_force_dn_v from its fit deck, and the bandwidth row after the trim by the RTL.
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
     - The model bench's jitter budget by source at slow: 136 fs from the Vp0 buffer and 134 fs from the loop filter resistor, of 0.52 ps in all (clean-clone sign-off run of 8f2fb45, model and noise budget, an estimate).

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
     - The main varactor is sized (two halves of 81 units of 2 by 0.18 um a side, with gates biased 0.2 V above and below vb) so that the vti for 2.5 GHz stays inside the window when the band is held from the corner's temperature to the other end, at either supply, with half a bank step of search error. Kvi is 144 to 173 MHz/V at mid-window as a result.
     - The project's own row drift_margin (vco bench, figure drift_worst_v, at least 0 V) at every corner.
   * - S2
     - residual_ps as a departure from its mean over ten cycles passes a loop with a constant 200 ps error (integral path stuck, the proportional path holding the offset) and an unsettled loop that rings about its mean.
     - serious
     - residual_ps is the largest magnitude of the reference-to-feedback error at the PFD inputs over the last ten reference cycles, with no mean taken out.
     - rimtank.measure.residual and its tests (a constant offset is kept, the worst of unequal errors is found in either order), used by the loop bench.

Review of the first closed loop
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The PFD's reset (104 to 192 ps) ended before the pump currents settled, so the integral pump delivered 1.65 times its 160 uA mirror per unit of phase offset at tt (1.2 to 2.0 over the corners and samples). The trim forces DC currents, so a bandwidth trimmed to 3.3 MHz landed near 5 MHz in lock.
     - serious
     - A weak inverter, a 4 kohm res_high_po and a 3 by 3 um MIM delay the PFD's reset to 345 to 626 ps. That raised the integral pump's static error at the window's ends, so its mirrors were cascoded and its dump-switch drivers retimed, which brings the static error back under 42 ps. The pump bench first stepped at a fixed 10 ps, which put up to 0.14 of numerical error on the 20 ps gains, so its step is now set by truncation error, and the pumps settle for five cycles before a gain is read. The integral pump's sink cascode now runs at the reference cascode's current density, and its switch-on drivers are rebalanced. The charge gain then lies within 1.047 to 1.055 at tt, 0.941 to 1.054 at slow and 0.958 to 1.045 at fast (pump bench, 10 samples, schematic). The model takes the measured gains.
     - pump bench, 10 samples: static_phase_error at every corner and static_phase_error_crossings at its six crossings. gain bench, 10 samples: the project row charge_gain at every corner. bandwidth (model, with the measured gains).
   * - L2
     - Forcing vtp 0.39 V either side of Vp0 (ptrim 7) read 0.71 to 0.85 of the small-signal Kvp, so the trimmed crossover landed 1.18 to 1.41 times high.
     - serious
     - The trim forces at ptrim 3, about 0.17 V either side of Vp0, over two windows of 1024 reference cycles. The forced step reads 0.94 to 0.97 of the small-signal gain, and K (510) takes that into account.
     - vco bench: kvp_force_ratio at every corner. model bench: vtp_force_up_v, vtp_force_dn_v and vtp_force_step_v at ptrim 3. bandwidth (model, after the trim by the RTL) at every corner.
   * - L3
     - The reference filters in lpf settled in 1.7 to 4.5 us while the sequencer waited 1 us, so the first band-search steps counted about 60 MHz wrong. Once the gate-bias resistors were raised to 1 Mohm (L5), the varactor gates took about 29 us at slow to settle within 5 mV.
     - serious
     - Preset bypasses the Vp0 and vb filter resistors. The sequencer waits 1875 cycles of clk (24 us) after reset, which covers settling of vb, Vp0, Vi0, vti and the varactor gates to 12 mV (one count of the band search at the gates' -399 MHz/V). The gate resistors are 1.02 Mohm, and the trim windows were halved to keep the lock time.
     - lpf bench: settle_us at every corner, held by the project row reference_settling (at most 24 us, later 14 us, see T4). lock_time (model) from reset with the references at zero.
   * - L4
     - lpf divided vdd for vb and Vp0 while the oscillator benches held them fixed, so the drift row was not true (1.71 to 1.89 V moved the oscillator by -24 MHz at slow), and supply ripple reached the varactor gates.
     - serious
     - vb, Vp0 and Vi0 come from a PNP reference inside lpf (vb moves 22 to 28 mV per volt of supply). The vco and pump benches take vb, Vp0, Vi0 and the bias currents from the lpf and bias cells at the corner's supply, and the drift case runs them at the other supply.
     - vco bench: drift_margin at every corner and supply_pushing_mhz_per_v at DC (not at the reference frequency). lpf bench: the supply figures.
   * - L5
     - The 100 kohm gate-bias resistors and vb's buffer moved the oscillator's frequency: -115.5 and -115.6 dBc/Hz at 1 MHz at slow, giving -109.5 dBc/Hz in all against -108.
     - serious
     - Gate-bias resistors of 1.02 Mohm (res_xhigh_po), and vb filtered after its buffer (500 kohm and 20 pF, bypassed in preset). The gate nodes and vb enter the phasenoise bench as modulation sources.
     - phase_noise at slow, with the table by source in the phasenoise bench's run folder. The larger gate time constant is covered under L3.
   * - L6
     - The beta multiplier's current rose about 0.4% a degree, so the oscillator's tail mirror got 61 uA at ss, 1.71 V, -40 C and 184 uA at ff, 1.71 V, 125 C, which the corner pairing hid.
     - serious
     - ivco and idiv come from a current reference on vertical PNPs, weighted so that it holds flat over temperature. The spread left is the resistor's corner spread, within 15% of 95 uA. The oscillator and divider benches take their currents from the bias cell.
     - The project row tail_bias (bias bench, ivco between 81 and 110 uA at -40 C and 125 C at every corner, 1.71 V). The project row drift_margin_fast_hot (vco bench with fast devices at 125 C and 1.71 V), met once the main varactor was split between gate levels 0.2 V above and below vb (0.156 V, schematic).

Review of the calibrated loop
-----------------------------

A fourth review read the benches, the model and one whole clean-clone sign-off run of the calibrated loop, with the loop's equations and the kit's model cards for arithmetic, and ran a few benches beside that run (lpf, model and loop at ss, 1.71 V, -40 C, and a supply step on the oscillator bench's pushing deck).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Bandwidth and phase margin came from the DC gains of the control ports, while above about 40 kHz the varactor gates follow the tank through their coupling capacitors and only Cc/(Cc + Cv) of a control step reaches the varactors (0.85 on vti and 0.89 on vtp at tt). The wide integral mirror fault then passed both loop rows at tt.
     - serious
     - The loop's equations carry each port's gate network, Kv (1 + s Cc/Gb) / (1 + s (Cc + Cv)/Gb), with Cc, Cv and Gb measured from the oscillator's netlist. Bandwidth, phase margin and the noise budget's transfer functions come from them.
     - The loop equations' tests (DC and high-frequency gains, the old loop with Gb large, known-answer step responses). The model bench prints the equations' phase step beside the model deck's (6.0% apart in overshoot and 1.9% in settling at tt, clean-clone sign-off run of 9a47f9b). The fault integral_mirror_wide is caught by phase_margin (45.9 deg at fast).
   * - T2
     - The transistor phase step did not start at rest: vti drifted 3 to 27 mV after a pure step, so the step carried a frequency error, and the agreement rows compared the model with that error.
     - serious
     - The loop bench brings the transistor loop to rest over open-loop preruns (fb's period within 0.01% of its aim, each varactor gate's charge started at rest, the aim taking vtp's lock shift into account, and vti then moved by the last prerun's error) and fails when vti drifts more than 2 mV. The model's step and the transistors' run for the same 220 cycles and are read about the same rest, and the model's tables are made at the loop deck's step (12 ps).
     - loop bench: start_offset_ppm, vti_drift_mv (-0.13, 1.29 and -1.25 mV at tt, slow and fast in the clean-clone run of d28fcf0), agreement_peak and agreement_settling at every corner.
   * - T3
     - The transistor loop ran at codes from a Python copy of the band search and trim, not at the codes that the RTL chose.
     - serious
     - The Python copy is removed. The loop bench runs the model's cold start with the RTL and starts the transistors from its band, ptrim and vti.
     - loop bench: band and ptrim, printed as chosen by the model's cold start with the RTL, at every corner.
   * - T4
     - The varactor gates took 14.5 to 19.9 us to settle, most of the sequencer's 24 us wait, and the settle bench held the tank at vdd, so it never saw the swing's offset on the gates.
     - serious
     - Preset bypasses each gate pair's bias resistor through 100 kohm and a switch to its bias node, and vb_high and vb_low have smaller filter capacitors. The lpf bench reads the gates again with the oscillator running and after preset falls. The sequencer waits 1094 cycles (14 us), the worst settle at the crossings (10.8 us at ss, 1.71 V, -40 C) with 25% margin.
     - lpf bench: reference_settling at every corner and reference_settling_crossings at -40 C and 125 C, 1.71 V. lock_time (model), 42.9 us at tt.
   * - T5
     - Above the gates' corner vdd reaches the varactor gates through the coupling capacitors, so the supply pushes the oscillator at about -380 MHz/V, and no bench printed it.
     - serious
     - The vco bench prints the supply pushing at DC, 1 MHz and 156.25 MHz from a small sine on vdd, and the noise budget prints a supply line for 100 nV/rtHz of white noise on vdd beside the jitter on a clean supply. The regulated tank supply that answers it is the next design step.
     - vco bench: pushing_dc_mhz_per_v, pushing_1mhz_mhz_per_v, pushing_156mhz_mhz_per_v at every corner. model bench at slow: jitter_supply_fs (2207 fs, an estimate). No row holds these yet.
   * - T6
     - The tail capacitor costs phase noise at fast, and one fixed tail current gives a swing of 0.27 to 0.59 V a side over the corners.
     - serious
     - The phasenoise bench prints the tail's frequency pushing from a static run with the tail current 1% up and down, and the tail and tail-bias flicker taken as frequency modulation beside the ISF's figure. The amplitude calibration that sets the tail current is the next design step.
     - phasenoise bench: tail_pushing_mhz_per_ma and the flicker figures at every corner. shaping_gain stays a stretch row, missed at fast.
   * - T7
     - Sign-off took 97 minutes of the CI's two hours.
     - serious
     - The model bench's tables run every band at mid-window and only the two bands about 2.5 GHz over the whole window, its cold start stops once lock has held, and the pump bench's oscillator and spur runs are shorter. The transistor loop and the loop bench's tables run at 12 ps, and the supply-pushing sine at 14 ps. The bank-bits and wide-mirror faults aim at the short rows bank_steps (bank bench) and integral_ratio (gain bench), which guard the same parts. The pump bench's static runs take four cycles at trtol=3, the charge gains at trtol=1 run on the gain bench at the corners alone, and the project's rows start with their longest runs.
     - The README gives the clean-clone run's time and its longest benches: the run of 6a7b972 took 84.0 minutes (rows 76.3, faults 6.1), over the hour; a run of e67d3f1 did not end within the CI's two hours. The loop bench is still the longest, at 31 to 41 minutes a corner against its budget of 20, and its runs start after the pump bench's 99.
   * - T8
     - At ss, 1.71 V, -40 C the transistor loop rested 27 ps behind the reference, because the integral pump's static offset at the lock vti is 32 ps there.
     - serious
     - The integral pump's switch gates have four drivers of one form, an offset loop holds its dump node on out, and its up and down currents are centred (see the design failures).
     - pump bench: static_offset at every corner and static_offset_crossings at -40 C and 125 C, 1.71 V (at most 6.0 ps, at ss, -40 C, in the clean-clone run of 6a7b972).

Later finding
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Driven as in the core, with mismatch, the static error passed 50 ps at 1.71 V crossings; the bench's ramps had hidden it.
     - serious
     - Symmetric switch drivers, a dump offset loop and centred currents in cp_int.
     - static_phase_error_crossings, pump bench.

Style of the sources
--------------------

The same third review read the sources themselves. The leaf sheets were written by a Python schematic writer from one description a cell, and each sheet was a grid of devices joined by labels, so no topology could be read from it. The benches are Python programs that build their decks as strings. The sheets are now drawn in xschem and were proven equal to the writer's netlists before the writer was removed (see the leaf schematics page). Every bench now runs plain ngspice decks from benches/. A bench's command writes a small setup include into its run folder (the corner's models and cells, .param values, start guesses and any source computed from an earlier run), runs the decks and measures what they write. The logic bench is the exception in part, because it adds the .meas lines of each of its cases to the model deck's parameter include.
