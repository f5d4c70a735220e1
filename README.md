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

The bias cell and the loop filter hold their own current references on vertical PNPs, so the oscillator's tail current and the varactor bias vb do not follow mobility or the supply. The main varactor is split into two halves whose gates are biased 0.2 V above and below vb (vb_high and vb_low, made inside the oscillator cell), which flattens its tuning over the window, and the proportional varactor's gates sit at vb. Every gate is biased through 1.02 Mohm, so its noise stays well below the oscillator's own, and the sequencer waits 24 us after reset for the gates to settle before it counts.

## Results

Every figure below comes from the one `signoff run signoff/rimtank.toml` that .ci/run made in a clean clone on 2026-12-22, which ended SIGNOFF OPEN. Figures marked model come from the behavioural loop model, with its parameters measured from the schematics at the same corner. All others are simulated on the schematic netlists, since no layout is drawn yet. The pump figures give the range over the ten fixed-seed mismatch samples at each corner. Phase noise and jitter are estimates from the impulse sensitivity function and .noise, because ngspice has no periodic noise analysis.

| Bench | Figure | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| vco | f_low_ghz | 2.288 | 2.242 | 2.315 | at most 2.45 GHz |
| vco | f_high_ghz | 2.725 | 2.717 | 2.684 | at least 2.55 GHz |
| vco | overlap_pct | 66.3 | 58.7 | 70.7 | at least 20% |
| vco | drift_worst_v (project row drift_margin) | 0.240 | 0.159 | 0.303 | at least 0 V |
| vco | drift_worst_v with fast devices at 125 C and 1.71 V (project row drift_margin_fast_hot) | | | 0.156 | at least 0 V |
| vco | kvi_mhz_per_v, band 4 at mid-window | 172.8 | 159.1 | 144.5 | printed |
| vco | kvp_mhz_per_v | 250.2 | 262.8 | 198.9 | printed |
| vco | kvp_force_ratio, at the trim's 0.15 V step | 0.954 | 0.937 | 0.969 | printed |
| vco | cvtp_pf, load on vtp | 0.71 | 0.66 | 1.09 | printed |
| vco | swing_v, a side | 0.437 | 0.272 | 0.592 | printed |
| vco | stress_v, across any oxide | 1.842 | 1.751 | 1.921 | printed (1.95 V design limit) |
| vco | supply_pushing_mhz_per_v, DC | -10.2 | -13.8 | -5.9 | printed |
| phasenoise | pn_1mhz_dbc (estimate) | -118.8 | -112.9 | -113.3 | at most -108 dBc/Hz at slow |
| phasenoise | shaping_gain_db (estimate) | 3.1 | 1.8 | -5.6 | stretch, at least 3 dB |
| pump | static_error_ps | 6.5 to 23.9 | 12.5 to 40.7 | 6.0 to 19.6 | at most 50 ps |
| pump | spur_dbc | -85.2 to -64.6 | -89.9 to -63.9 | -83.0 to -67.7 | at most -42 dBc |
| pump | charge_gain_worst (project row charge_gain) | 1.047 to 1.055 | 0.941 to 1.054 | 0.958 to 1.045 | 0.9 to 1.1 |
| pump | vtp_force_up_v, ptrim 3 | 1.008 to 1.035 | 1.000 to 1.031 | 1.008 to 1.032 | inside 0.35 to 1.35 V |
| pump | vtp_force_dn_v, ptrim 3 | 0.672 to 0.693 | 0.678 to 0.703 | 0.656 to 0.675 | inside 0.35 to 1.35 V |
| model | bw_mhz, closed-loop bandwidth after trim (model) | 4.04 | 3.79 | 3.76 | 2 to 4.5 MHz |
| model | pm_deg, phase margin after trim (model) | 67.1 | 67.2 | 66.4 | at least 50 deg |
| model | lock_us, reset to under 20 ps (model) | 52.9 | 53.5 | 52.9 | at most 60 us |
| model | band and ptrim chosen by the logic (model) | 4, 18 | 4, 17 | 4, 20 | printed |
| model | jitter_ps, 10 kHz to 20 MHz (model and noise budget, estimate) |  | 0.53 |  | at most 1.5 ps at slow |
| loop | residual_ps, phase error at rest (rows lock_typical and lock) | 8.5 | 1.5 | 11.8 | at most 20 ps |
| loop | power_mw, in lock | 13.7 | 11.1 | 16.8 | at most 40 mW at tt |
| loop | vti_drift_mv, over the run | 10.6 | 2.7 | 11.5 | printed |
| loop | peak_error_pct, model against schematic | 10.7 | 34.7 | 12.9 | at most 20% |
| loop | settling_error_pct, model against schematic | 8.3 | 7.0 | 3.8 | at most 20% |
| lpf | settle_us, references and all six varactor gates to 12 mV (project row reference_settling) | 17.5 | 19.9 | 14.5 | at most 24 us |
| bias | ivco_ua, oscillator tail reference at the corner | 94.4 | 82.2 | 108.6 | printed |
| bias | ivco_ua at -40 C and 125 C, 1.71 V (project row tail_bias) | 93.8, 92.5 | 83.4, 82.2 | 108.5, 107.0 | 81 to 110 uA |
| bias | iref_ua | 23.6 | 20.4 | 27.3 | stretch, printed |
| divider | f_max_ghz | 8.00 | 6.50 | 8.00 | stretch, at least 2.75 GHz |
| pfd | reset_ps | 457.8 | 625.2 | 344.7 | stretch, printed |
| logic | failures, cases closed around the model (model, no corners) | 0 | | | at most 0 |
| logic | reset_unknowns, Icarus (no corners) | 0 | | | at most 0 |
| buffer | duty_pct, clk_out | 50.4 | 52.4 | 48.8 | stretch, 45 to 55% |

The loop bench runs the model's phase step and then the transistor loop from the band, ptrim and settled vti that the model reached, with 500 ps of phase error at the PFD inputs, for 220 reference cycles. residual_ps is the largest magnitude of the reference-to-feedback error at the PFD inputs over the last ten cycles, with no mean taken out, and the run is long enough that the loop is at rest there. The agreement figures compare the overshoot and the settling time (to within 20 ps) of the model's step with the transistors', each about its own rest point. The model's PFD sees the reference late by the integral pump's static offset at the lock vti, and the model holds each varactor gate behind its coupling capacitor and bias resistor, both measured from the oscillator's netlist. The model's lock time runs from reset with the references at zero, through the 24 us settle, the band search and the trim, to the point after which the phase error stays under 20 ps.

The three planted faults were each caught. The overshoot agreement misses at slow after three recorded attempts and stands in `signoff/pending` with its figures, and the logic's OpenROAD flow, the drawn divide-by-2 and its planted fault are not built yet. The crossings of process, supply and temperature that were run outside CI are recorded in `doc/crossings.rst`.

## Use

The project needs ngspice, xschem, Magic, OpenVAF, Verilator, Icarus Verilog, Yosys, Python 3 with the packages in `requirements.txt`, the SKY130 kit under `PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. Items not met yet are listed in `signoff/pending`, which turns a failing run into SIGNOFF OPEN.

Set-up and main runs (netlists, the div2 layout, the model's Verilog-A and the logic's co-simulation object are all built by `make netlists`). The second run signs off the drawn divide-by-2 on its own, as an analog block:

    make netlists
    signoff run signoff/rimtank.toml
    signoff run signoff/div2.toml

Tests:

    make test

One bench at one corner, while designing: `make bench-vco CORNER=tt` (likewise pump, divider, buffer, pfd, bias, lpf, loop and phasenoise), or `signoff sim signoff/rimtank.toml model --corner slow` for the model and `signoff sim signoff/rimtank.toml logic` for the logic bench. The logic alone: `make lint-logic`, `make synth-logic`, `make reset-logic` and `make standin-logic` (Verilator lint, Yosys synthesis with no latch, the Icarus reset test and the counter-model testbench). `make flow` runs the logic through the stock OpenROAD flow at the slow and fast corners and prints its slack, violations, area and block size, as `signoff sim signoff/rimtank.toml flow` does. The jitter budget alone: `make noise-budget CORNER=slow`. The loop with the oscillator's tail capacitor left out of a copy of the netlist runs with `make unshaped CORNER=slow`, into `build/signoff/unshaped-slow`, and prints the model and loop benches' figures with an `_unshaped` suffix beside the shaping gain. The loop on behavioural blocks alone runs with `make loop-behavioural`, and with some blocks behavioural and the rest transistors with `make loop-mixed BEHAVIOURAL=vco,div2`.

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
| benches/ | benches run by signoff: plain decks (.sp) where they exist, and the Python that runs and measures them |
| rimtank/ | measurement, ngspice helpers, the loop's equations and the noise budget |
| tests/ | pytest tests of the measurement code, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, crossings, the leaf schematics, the logic's reference page, the logic flow's page, the div2 layout picture, the datasheet plots and their scripts (plots/) |
