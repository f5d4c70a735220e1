# rimtank

rimtank is a 2.5 GHz integer-N clock synthesizer IP for SKY130 at 1.8 V. It is the transmit clock of a serial port on a large SoC. A 156.25 MHz reference is multiplied by a fixed 16 in a dual-path charge-pump loop around a cross-coupled NMOS LC oscillator. A MIM capacitor across the oscillator's tail device shapes the tail current into pulses at twice the carrier, centred on the waveform peaks where the impulse sensitivity function is smallest. A 3-bit MIM bank selects one of eight bands, and the proportional pump has a 5-bit current DAC for the gain trim. A small logic block, clocked at 78.125 MHz, brings the loop up from reset: it waits for the references, searches the band by counting, trims the proportional gain, releases the loop and watches for lock.

## Block diagram

```
ref --> refbuf --+--> pfd ==> cp_prop --> lpf: R, C3 --> vtp --+
                 |        ==> cp_int  --> lpf: C1    --> vti --+--> vco (+ coil) --+--> c2c --> clk_out, 2.5 GHz
                 |                                                                |
                 +--> clk, 78.125 MHz --> logic <-- fb <-- div8 <-- c2c <-- div2 <-+
                                            |
                 band, ptrim, hold, preset, force_up, force_dn, cp_en, pd --> vco, cp_prop, cp_int, lpf

bias --> ivco, idiv, iref_p, iref_i          lpf --> vb (varactor gate bias), Vp0, Vi0
```

Every analog block is an xschem leaf schematic in `xschem/`, on kit devices only. The divide-by-2 is also drawn in Magic by a short script (`layout/div2.tcl`) from the kit's own device generators, and every bench that holds it simulates its extracted layout. The level above the leaves is hand-written SPICE (`spice/pll_core.spice`), and the centre-tapped coil is a pi model outside every cell (`spice/coil.spice`). `spice/behavioural/` holds a behavioural model of each leaf with the same ports. The logic is synthesisable SystemVerilog in `rtl/`, described in the logic's reference page (`doc/logic.rst`). The behavioural loop model is `model/loop.sp`, with the oscillator in Verilog-A (`model/vco.va`, compiled by OpenVAF) and the RTL co-simulated through d_cosim and Verilator.

The bias cell and the loop filter hold their own current references on vertical PNPs, so the oscillator's tail current and the varactor bias vb do not follow mobility or the supply. The main varactor is split into two halves whose gates are biased 0.2 V above and below vb (vb_high and vb_low, made inside the oscillator cell), which flattens its tuning over the window, and the proportional varactor's gates sit at vb. Every gate is biased through 1.02 Mohm, so its noise stays well below the oscillator's own. While preset is high, each pair of gates also reaches its bias node through 100 kohm and a switch, so the gates follow their bias nodes within a microsecond, and the sequencer waits 14 us after reset for the references and gates to settle before it counts.

## Results

Every figure below comes from the clean-clone run of .ci/run on revision 6a7b972 (2026-12-25), whose `signoff run signoff/rimtank.toml` and `signoff run signoff/div2.toml` both ended SIGNOFF PASS. It is the first run with the integral pump's new switch drivers and dump offset loop, the pump bench driving the PFD as the core does, the gain bench and the row static_phase_error_crossings. The vco, bank, phasenoise, lpf, bias, divider, buffer, logic, flow and div2 figures equal those of the earlier clean-clone run of d28fcf0 to the digits printed here. The datasheet's plots were drawn from the earlier run of bb09dd0 and not redrawn. Figures marked model come from the behavioural loop model, with its parameters measured from the netlists at the same corner. The others are simulated on the schematic netlists, with the divide-by-2 as extracted from its layout in every bench that holds it (vco, pump, divider, buffer, phasenoise, model and loop). The pump and gain figures give the range over the ten fixed-seed mismatch samples at each corner, except static_offset_lock_ps and int_to_unit_ratio, which are the runs without mismatch. Phase noise and jitter are estimates from the impulse sensitivity function and .noise, because ngspice has no periodic noise analysis. The datasheet (`doc/datasheet.md`) gives every row with its view, limit and margin.

| Bench | Figure | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| vco | f_low_ghz | 2.282 | 2.237 | 2.309 | at most 2.45 GHz |
| vco | f_high_ghz | 2.716 | 2.708 | 2.677 | at least 2.55 GHz |
| vco | overlap_pct | 66.4 | 58.8 | 70.7 | at least 20% |
| vco | drift_worst_v (project row drift_margin) | 0.239 | 0.156 | 0.298 | at least 0 V |
| vco | drift_worst_v with fast devices at 125 C and 1.71 V (project row drift_margin_fast_hot) | | | 0.146 | at least 0 V |
| vco | kvi_mhz_per_v, band 4 at mid-window | 171.6 | 157.6 | 143.8 | printed |
| vco | kvp_mhz_per_v | 249.9 | 261.4 | 198.7 | printed |
| vco | kvp_force_ratio, at the trim's 0.15 V step | 0.953 | 0.937 | 0.968 | printed |
| vco | cvtp_pf, load on vtp | 0.96 | 0.66 | 0.95 | printed |
| vco | swing_v, a side | 0.433 | 0.270 | 0.589 | printed |
| vco | stress_v, across any oxide | 1.842 | 1.751 | 1.920 | printed (1.95 V design limit) |
| vco | supply pushing at DC, 1 MHz and 156.25 MHz, MHz/V | -10.3, -368.4, -302.3 | -13.7, -376.1, -304.6 | -6.1, -286.0, -257.2 | printed (20 MHz/V once the tank has its own supply) |
| bank | step_least_ratio, least fall of the tank capacitance between neighbouring codes over the mean (project row bank_steps) | 0.975 | 0.948 | 0.997 | at least 0.5 |
| bank | step_ff, mean fall of the tank capacitance a code | 45.5 | 51.4 | 39.8 | printed |
| phasenoise | pn_1mhz_dbc (estimate) | -118.0 | -112.8 | -113.2 | at most -108 dBc/Hz at slow |
| phasenoise | shaping_gain_db (estimate) | 2.5 | 1.8 | -4.9 | stretch, at least 3 dB |
| phasenoise | tail_pushing_mhz_per_ma, static runs, and from the ISF's dc term | 0.47, 1.54 | 4.24, 3.45 | -18.1, -20.1 | printed |
| pump | static_error_ps (row static_phase_error) | 3.6 to 22.4 | 6.6 to 29.6 | 1.5 to 17.8 | at most 50 ps |
| pump | static_error_ps at -40 C and 125 C, 1.71 V (row static_phase_error_crossings) | 4.0 to 21.5, 4.7 to 26.7 | 4.8 to 26.4, 6.6 to 29.6 | 2.9 to 19.3, 3.4 to 24.9 | at most 50 ps |
| pump | spur_dbc | -73.5 to -61.9 | -75.4 to -62.5 | -79.1 to -64.7 | at most -42 dBc |
| pump | static_offset_lock_ps, no mismatch (project row static_offset) | 2.8 | 3.9 | 3.2 | at most 15 ps |
| pump | static_offset_lock_ps at -40 C and 125 C, 1.71 V (project row static_offset_crossings) | 3.7, 3.0 | 6.0, 3.9 | 3.0, 0.8 | at most 15 ps |
| gain | charge_gain_worst (project row charge_gain) | 0.955 to 1.046 | 1.050 to 1.075 | 0.944 to 0.948 | 0.9 to 1.1 |
| gain | int_to_unit_ratio, integral pump's current over the proportional pump's unit, no mismatch (project row integral_ratio) | 5.11 | 5.10 | 5.11 | 4 to 6 |
| model | vtp_force_up_v and vtp_force_dn_v, ptrim 3 (the model bench's fit deck, schematic) | 1.021, 0.681 | 1.017, 0.691 | 1.018, 0.663 | inside 0.35 to 1.35 V |
| model | bw_mhz, closed-loop bandwidth after trim (model) | 3.13 | 3.24 | 2.89 | 2 to 4.5 MHz |
| model | pm_deg, phase margin after trim (model) | 67.4 | 68.4 | 68.2 | at least 50 deg |
| model | gate_share_vti and gate_share_vtp, Cc/(Cc + Cv) (model) | 0.887, 0.891 | 0.919, 0.934 | 0.849, 0.845 | printed |
| model | lock_us, reset to under 20 ps (model) | 43.0 | 43.4 | 42.7 | at most 60 us |
| model | band and ptrim chosen by the logic (model) | 4, 16 | 4, 16 | 5, 19 | printed |
| model | jitter_ps, 10 kHz to 20 MHz, clean supply (model and noise budget, estimate) |  | 0.51 |  | at most 1.5 ps at slow |
| model | jitter_supply_fs, 100 nV/rtHz white on vdd (model and noise budget, estimate) |  | 2184 |  | printed |
| loop | band and ptrim that the RTL chose in the loop bench's own cold start (model, tables at 12 ps) | 4, 16 | 5, 15 | 5, 18 | printed |
| loop | residual_ps, phase error at rest (rows lock_typical and lock) | 2.4 | 0.5 | 6.4 | at most 20 ps |
| loop | power_mw, in lock | 14.0 | 11.3 | 17.2 | at most 40 mW at tt |
| loop | power by block in lock, mW (vco with its coil, div2, both c2c, the rest) | 5.09, 2.51, 1.87, 4.52 | 4.20, 1.96, 1.63, 3.51 | 6.13, 3.14, 2.12, 5.80 | printed |
| loop | start_offset_ppm against its aim start_target_ppm | -302, -285 | -275, -294 | -221, -174 | printed |
| loop | vti_drift_mv, over the run | 0.36 | 0.91 | -1.29 | at most 2 mV, or the bench fails |
| loop | overshoot, schematic and model, ps | 65.9, 59.8 | 53.2, 44.2 | 89.6, 74.9 | printed |
| loop | peak_error_pct, model against schematic | 9.3 | 17.0 | 16.4 | at most 20% |
| loop | settling_error_pct, model against schematic | 1.3 | 8.6 | 4.9 | at most 20% |
| lpf | settle_us, references and all six varactor gates to 12 mV (project row reference_settling) | 7.49 | 9.12 | 6.64 | at most 14 us |
| lpf | settle_us at -40 C and 125 C, 1.71 V (project row reference_settling_crossings) | 8.50, 7.48 | 10.80, 9.12 | 6.51, 6.53 | at most 14 us |
| bias | ivco_ua, oscillator tail reference at the corner | 94.4 | 82.2 | 108.6 | printed |
| bias | ivco_ua at -40 C and 125 C, 1.71 V (project row tail_bias) | 93.8, 92.5 | 83.4, 82.2 | 108.5, 107.0 | 81 to 110 uA |
| bias | iref_ua | 23.6 | 20.5 | 27.3 | stretch, printed |
| divider | f_max_ghz, at the oscillator's swing_v | 7.75 | 6.00 | 8.00 | stretch, at least 2.75 GHz |
| pfd | reset_ps, pump outputs at Vp0 and the lock vti | 457.7 | 625.2 | 344.9 | stretch, printed |
| logic | failures, cases closed around the model (model, no corners) | 0 | | | at most 0 |
| logic | reset_unknowns, Icarus (no corners) | 0 | | | at most 0 |
| buffer | duty_pct, clk_out, at the oscillator's swing_v | 50.4 | 54.7 | 48.9 | stretch, 45 to 55% |
| flow | setup_slack_ns and hold_slack_ns, routed logic, worst of its slow and fast corners (no analog corner) | 2.663, 0.171 | | | at least 0 ns |
| flow | violations, router and antenna (no analog corner) | 0 | | | at most 0 |
| div2 | f_max_ghz, drawn divide-by-2 alone, extracted (its own configuration) | 8.0 | 6.0 | 8.0 | at least 2.75 GHz |

The loop bench runs the model's cold start with the RTL at the same corner and starts the transistor loop from the band, ptrim and vti that the logic settled on, so the band search and the trim exist only in the RTL. The transistor loop then starts at rest. Open-loop preruns of 80 ns each measure the mean period of fb over their last three periods and the mean offset of every varactor gate from its bias node. The next prerun starts with vti corrected through Kvi, vtp at Vp0, each gate's charge already where the oscillator's swing leaves it at rest, and vb, vb_high and vb_low held at their first operating point. The preruns aim fb slightly off 6.4 ns, because once the pumps run, vtp settles within a few nanoseconds at its lock level, off Vp0 by the proportional pump's net current at the rest phase (from the pump deck) through R. When fb is within 0.01% of that aim and every gate within 0.5 mV of rest, vti is moved by the last prerun's remaining error through Kvi, since the closed loop would otherwise take that error out of vti (about 1 mV at fast), and the reference steps by 500 ps at the PFD inputs and the loop runs for 220 reference cycles. The bench prints the last prerun's period against 6.4 ns (start_offset_ppm) beside its aim (start_target_ppm) and vti's drift over the run, both ends taken as cycle means because vti carries the carrier's ripple. It fails when the drift exceeds 2 mV, since the step then carried a frequency error. residual_ps is the largest magnitude of the reference-to-feedback error at the PFD inputs over the last ten cycles, with no mean taken out, and the run is long enough that the loop is at rest there. The model's own step starts at rest in the same band and ptrim and runs for the same 220 cycles, with its oscillator tables made at the loop deck's 12 ps time step, because trap integration slows an oscillator by about (2 pi f h)^2/12 (0.30% at 12 ps). The model bench's own tables stay at 8 ps (0.13%). At 12 ps the transistor step ran in about 17 minutes at tt where it took 23 at 8 ps (`signoff sim` of the loop bench here, with other simulations sharing the machine), and the loop bench at the three corners gave residual_ps of 5.74, 4.53 and 5.25 ps against 5.1, 6.7 and 4.7 ps at 8 ps in the clean-clone run of 9a47f9b, and agreement figures within the rows at every corner. The loop bench's cold start reads those 12 ps tables, whose extra slowing led the RTL to band 5 and ptrim 15 at slow and ptrim 18 at fast, where the model bench's cold start (8 ps tables) chose band 4 and ptrim 16, and ptrim 19. The agreement figures compare the overshoot and the settling time (to within 20 ps) of the model's step with the transistors', each about its own rest point, the mean of its last ten cycles. The model's PFD sees the reference late by the integral pump's static offset at the lock vti, and the model holds each varactor gate behind its coupling capacitor and bias resistor, both measured from the oscillator's netlist. The model's lock time runs from reset with the references at zero, through the 14 us settle, the band search and the trim, to the point after which the phase error stays under 20 ps.

The model bench's bandwidth and phase margin come from the loop's equations (`rimtank/loop.py`). Each varactor sits behind its coupling capacitor with its gate biased through a conductance, as in the model deck, so below the gates' corner (near 40 kHz) the loop sees each port's gain with the gates held, and above it Cc/(Cc + Cv) of that gain (0.887 on vti and 0.889 on vtp at tt). The noise budget's transfer functions carry the same networks. The bench also steps the model deck by 500 ps from the cold start's band, ptrim and final vti, and prints the step's overshoot and settling beside the equations' own (model_peak_ps and equations_peak_ps, model_settling_us and equations_settling_us, and their distances as equations_peak_error_pct and equations_settling_error_pct). The cold start ends at the first reference cycle with locked asserted (cold_start_stop_us), and it runs again to 70 us only where the phase error has not by then stayed under 20 ps for 2 us. It runs at a relative tolerance of 1e-3, while the model's other runs keep the deck's 1e-4. The oscillator tables hold every band at mid-window, where the band search and the trim count, and only the two bands that bracket 2.5 GHz there over the whole vti grid, and the bench fails where the logic settles in another band. Run by `signoff sim` with other simulations sharing the machine, the model bench took 7.6 minutes at tt, 7.8 minutes at fast and 9.6 minutes at slow (the noise budget included), against 15.9 minutes at tt before these changes.

The three planted faults of the rimtank configuration were each caught: the reversed bank bits by bank_steps, the wide integral mirror by integral_ratio and the reversed band search by logic_bench. The drawn divide-by-2 (3754.3 um2, signoff's div2.area_um2) passes drc and lvs, and its own configuration ends SIGNOFF PASS, with the planted fault of a contact left out caught by lvs. The routed logic takes 12332 um2 of standard cells in a 167.8 by 167.8 um die. No row stands in `signoff/pending`: it lists only what is not built yet, the tank's own regulated supply, the amplitude detector with the tail-current DAC and its planted fault, and the quadrature variant. The loop bench run once at ss, -40 C and 1.71 V, outside CI, rests within 2.3 ps of the reference there (residual_ps 2.27 ps), and its model step differs from the transistors' by 23.6% in overshoot, which the agreement rows, judged at the corners, would not pass (see the crossings page). The supply pushing and jitter_supply_fs (2184 fs at slow) are printed and gate nothing yet, and jitter_ps is the jitter on a clean supply. The crossings of process, supply and temperature that were run outside CI are recorded in `doc/crossings.rst`.

## Use

The project needs ngspice, xschem, Magic, OpenVAF, Verilator, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `FLOW_HOME`, Python 3 with the packages in `requirements.txt`, the SKY130 kit under `PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. Items not met yet are listed in `signoff/pending`, which turns a failing run into SIGNOFF OPEN.

On a machine with the tools above, two commands do the whole set-up and run:

    make signoff
    make test

`make signoff` installs the Python packages, builds the netlists, the div2 layout, the model's Verilog-A and the logic's co-simulation object, and runs `signoff run` on every configuration in `signoff/`: div2 first, then rimtank. Each run prints its checks and ends with its verdict line. In the clean-clone run of 6a7b972 here, on 8 cores with no other simulation running, the whole .ci/run took 84.0 minutes, over the hour that CI aims at: div2 about one minute, rimtank's rows 76.3 minutes (about 595 CPU minutes) and its three planted faults 6.1 minutes. The pump bench runs 99 times (ten mismatch samples at each corner and at each of its six crossings, and the runs without mismatch), about 2.1 minutes each with eight runs sharing the machine, 212 CPU minutes in all, and the gain bench 33 times at about 3.5 minutes, 115 CPU minutes. The longest single runs were the loop bench (31 to 41 minutes a corner on one core, more than half of it the 220-cycle transistor step), the model bench at slow (18.4 minutes, with the noise budget and the supply pushing) and the vco bench (10 to 12 minutes a corner, also at fast, 125 C and 1.71 V for drift_margin_fast_hot), read from the times of the run folders' files. Signoff starts the runs in the order of the rows, the locked rows first, so the loop runs start about 31 minutes in, after the vco, phasenoise, pump and model runs, and the loop at fast ends at about 73 minutes. The project's rows start with their longest runs, so that the gain bench's runs overlap the loop runs. The earlier clean-clone runs, among them that of e67d3f1, which did not finish within the CI's two hours, and what shortened them, are in the design failures. `make test` builds the netlists if they are missing and runs the tests, which take about 15 s and print the count that passed.

One bench at one corner, while designing: `make bench-vco CORNER=tt` (likewise bank, pump, gain, divider, buffer, pfd, bias, lpf, loop and phasenoise), or `signoff sim signoff/rimtank.toml model --corner slow` for the model and `signoff sim signoff/rimtank.toml logic` for the logic bench. The logic alone: `make lint-logic`, `make synth-logic`, `make reset-logic` and `make standin-logic` (Verilator lint, Yosys synthesis with no latch, the Icarus reset test and the counter-model testbench). `make flow` runs the logic through the stock OpenROAD flow at the slow and fast corners and prints its slack, violations, area and block size, as `signoff sim signoff/rimtank.toml flow` does. The jitter budget alone: `make noise-budget CORNER=slow`. The loop with the oscillator's tail capacitor left out of a copy of the netlist runs with `make unshaped CORNER=slow`, into `build/signoff/unshaped-slow`, and prints the model and loop benches' figures with an `_unshaped` suffix beside the shaping gain. The loop on behavioural blocks alone runs with `make loop-behavioural`, and with some blocks behavioural and the rest transistors with `make loop-mixed BEHAVIOURAL=vco,div2`.

Every bench is a set of plain ngspice decks in `benches/`, each of which names the setup include that it needs. A bench's Python command writes that include into the run folder (`build/signoff/rimtank/spec/<bench>/<corner>/` and its subfolders), so any deck can be run again by hand there with `ngspice -b`, provided the folder also holds a `.spiceinit` with the kit's `set ngbehavior=hsa`, as signoff's does (`build/signoff/rimtank/spice/.spiceinit`). Without that mode the kit's devices read their widths wrongly.

The loop bench also prints the power of each block in lock (power_vco_mw, power_div2_mw and the like, the oscillator with its coil), from meters on every block's supply in a copy of the top level that it writes into its run folder. `make area` prints the summed device area of each cell that is not drawn, read from the netlists in `build/xschem/`.

The bank bench (`benches/bank.py`, deck `benches/vco_bank.sp`) holds the oscillator cell at its operating point with its tank ports at the supply, fed by the bias and lpf cells' outputs as the vco bench feeds it, and reads in each band the capacitance that the tank's differential mode sees at 2.5 GHz (c_tank_ff_0 to c_tank_ff_7, an AC run of under a second). A binary bank falls by the same capacitance from every code to the next, so the bench prints the mean fall (step_ff) and the least and largest fall over it (step_least_ratio, step_largest_ratio); the project row bank_steps holds the least at 0.5 or more at every corner. The pump bench drives the PFD as the core does (`benches/pump_drive.spice`): the reference reaches refbuf through a kit clock buffer (sky130_fd_sc_hd__clkbuf_4) from an 80 ps edge, fb comes from div8, clocked at 1.25 GHz by a second clock buffer in place of the c2c that drives it in the core, and refo, fb and the PFD's outputs carry the top level's wire loads, with 15 fF more on fb for the logic. The PFD's input devices switch away from vdd/2, so the edges that drive them move the pump's static offset (by 12 ps at ss, -40 C, 1.71 V, against ramps of 100 ps through 50 ohm). A short alignment run finds fb's phase and refo's delay, the decks place the reference edges from them, and every delay is measured at the PFD's inputs at vdd/2. The static offset is the delay of fb behind refo at which the integral pump's net charge a cycle is zero, with both pumps' outputs held at 0.35, 0.85 or 1.35 V, and static_error_ps is the worst magnitude of the three. Each static run settles for two cycles at zero delay, the second of them measured, and then places fb 100 ps either side, since the net charge keeps its slope against the delay within about 3% from -200 to +200 ps (one mismatch sample at slow); its step is set by trtol=3. The held output's charge a cycle includes the running pump's leakage at that level. The gain bench (`python3 -m benches.pump --gains`) runs the same drive with five settling cycles and a step set by trtol=1, because a 20 ps charge gain needs that where the zero does not (trtol=2 moved one by 6% at ss, -40 C, 1.71 V), and it prints each pump's charge gains at 20 and 200 ps either way at the three levels, their DC currents from a dc run with the PFD's outputs held, and int_to_unit_ratio, the integral pump's DC current over the proportional pump's unit current at mid-window, each the mean of up and down. The trim sets the proportional path alone, so this ratio sets the loop's zero against its bandwidth, and the project row integral_ratio holds it within 4 to 6 (5 by design; the loop's equations, evaluated here with the fast corner's fitted gains and loads, ptrim 19 and the gates' nominal coupling and bias conductance, give 69.6 and 65.4 degrees of phase margin at 4 and 6 against 67.4 at 5, and 50 degrees near 16). The crossings' 60 mismatch samples run the pump bench only, so the gain bench's slower decks run at the corners alone. The trim's forced levels of vtp at ptrim 3 (vtp_force_up_v, vtp_force_dn_v and vtp_force_step_v) come from the model bench, which runs that deck for its fit. The planted faults aim at these short benches: the bank bits wired in reverse order fail bank_steps (and band_overlap on the vco bench), and the integral mirror four times too wide fails integral_ratio on the gain bench (and phase_margin at fast on the model bench).

The vco bench prints the supply pushing from vdd at DC, 1 MHz and 156.25 MHz (pushing_dc_mhz_per_v, pushing_1mhz_mhz_per_v and pushing_156mhz_mhz_per_v) and the largest magnitude of the three (pushing_worst_mhz_per_v). The DC figure comes from static runs with the supply 90 mV up and down. The others come from a 10 mV sine on the one supply of the coil's centre tap, the oscillator, its loads, lpf and bias (`benches/vco_supply.sp`), demodulated from the carrier's zero crossings over one period of the sine at 1 MHz and two at 156.25 MHz after the start-up. Each is signed by its part in phase with the supply. The model bench at slow measures the same figures in its own run folder and prints jitter_supply_fs beside jitter_ps: the jitter that 100 nV/rtHz of white noise on vdd, from 10 kHz to 100 MHz, gives as frequency modulation through the loop (an estimate). It takes the DC figure below the varactor gates' corner and the coupled figures above it, one pole apart, with the corner read from the gates' AC response. jitter_ps is the jitter on a clean supply and leaves the supply out. The phasenoise bench prints the tail's frequency pushing from static runs with the tail current 1% up and down (tail_pushing_mhz_per_ma), the pushing that the dc part of the tail's impulse sensitivity predicts (tail_pushing_isf_mhz_per_ma), and the tail and tail-bias flicker taken as frequency modulation at the static pushing beside their ISF figures (pn_tail_flicker_fm_dbc, pn_tail_flicker_isf_dbc and the same for bias).

The datasheet plots are drawn from a finished sign-off run's own data by the scripts in `doc/plots/`, one a plot, and never retouched. `make plots RUN=build/signoff/rimtank RUN_NAME="sign-off run of <revision>, <date>"` writes `doc/tuning.png` (every band against vti at tt, slow and fast), `doc/lock.png` (the loop bench's phase step, transistors against the model, at the three corners) and `doc/phase_noise.png` (the phasenoise bench's estimate by source at slow, with and without the tail capacitor). Each plot names its script, the run and the view that the run simulated, which is read from the run's netlists. `doc/unshaped_lock.png` is drawn at one corner from a sign-off run and a run of `make unshaped` by `python3 -m doc.plots.unshaped RUN UNSHAPED_RUN doc/unshaped_lock.png --corner fast --run-name ... --unshaped-name ...`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one a cell, drawn in xschem |
| layout/ | the div2 layout script for Magic, and the script that draws its picture (doc/div2_layout.png) with KLayout |
| spice/ | pll_core.spice (the cells wired), coil.spice, behavioural/ |
| rtl/ | the logic, one module a file, and its d_cosim wrapper |
| model/ | the behavioural loop model: vco.va, loop.sp and its includes |
| flow/ | the logic's OpenROAD flow: its script, configuration, constraints and final timing script |
| benches/ | benches run by signoff: plain decks (.sp), and the Python that writes their setup includes, runs them and measures |
| rimtank/ | measurement, ngspice helpers, the loop's equations, the noise budget and the device area command |
| tests/ | pytest tests of the measurement code, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, crossings, the leaf schematics, the logic's reference page, the logic flow's page, the div2 layout picture, the datasheet plots and their scripts (plots/) |
