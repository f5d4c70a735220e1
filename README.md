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

Every analog block is an xschem leaf schematic in `xschem/`, on kit devices only. The level above the leaves is hand-written SPICE (`spice/pll_core.spice`), and the centre-tapped coil is a pi model outside every cell (`spice/coil.spice`). `spice/behavioural/` holds a behavioural model of each leaf with the same ports. The logic is synthesisable SystemVerilog in `rtl/`, described in the logic's reference page (`doc/logic.rst`). The behavioural loop model is `model/loop.sp`, with the oscillator in Verilog-A (`model/vco.va`, compiled by OpenVAF) and the RTL co-simulated through d_cosim and Verilator.

The bias cell and the loop filter hold their own current references on vertical PNPs, so the oscillator's tail current and the varactor bias vb do not follow mobility or the supply. The varactor gates are biased at vb through 1.02 Mohm, so their noise stays well below the oscillator's own, and the sequencer waits 24 us after reset for them to settle before it counts.

## Results

Every figure below comes from the one `signoff run signoff/rimtank.toml` that .ci/run made in a clean clone on 2026-12-21, of this revision but for one change to the loop bench. In that run the loop bench stopped at slow, because the transistors' phase step never crossed zero and the overshoot measurement then failed the whole bench. The bench now leaves the agreement figures out in that case and still prints the lock figures, and the slow loop figures come from `signoff sim signoff/rimtank.toml loop --corner slow` of this revision. Figures marked model come from the behavioural loop model, with its parameters measured from the schematics at the same corner. All others are simulated on the schematic netlists, since no layout is drawn yet. The pump figures give the range over 10 fixed-seed mismatch samples at each corner. Phase noise and jitter are estimates from the impulse sensitivity function and .noise, because ngspice has no periodic noise analysis.

| Bench | Figure | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| vco | f_low_ghz | 2.296 | 2.240 | 2.333 | at most 2.45 GHz |
| vco | f_high_ghz | 2.711 | 2.682 | 2.687 | at least 2.55 GHz |
| vco | overlap_pct | 59.9 | 48.2 | 64.7 | at least 20% |
| vco | drift_worst_v (project row drift_margin) | 0.196 | 0.156 | 0.244 | at least 0 V |
| vco | kvi_mhz_per_v, band 4 at mid-window | 172.9 | 182.7 | 134.9 | printed |
| vco | kvp_mhz_per_v | 249.7 | 256.4 | 198.7 | printed |
| vco | kvp_force_ratio, at the trim's 0.15 V step | 0.954 | 0.939 | 0.971 | printed |
| vco | cvtp_pf, load on vtp | 0.89 | 0.64 | 1.16 | printed |
| vco | swing_v, a side | 0.438 | 0.272 | 0.597 | printed |
| vco | stress_v, across any oxide | 1.842 | 1.750 | 1.921 | printed (1.95 V design limit) |
| vco | supply_pushing_mhz_per_v, DC | -3.8 | -7.7 | -0.9 | printed |
| phasenoise | pn_1mhz_dbc (estimate) | -118.8 | -113.1 | -113.9 | at most -108 dBc/Hz at slow |
| phasenoise | shaping_gain_db (estimate) | 2.9 | 1.8 | -5.5 | stretch, at least 3 dB |
| pump | static_error_ps | 9.0 to 35.2 | 15.1 to 41.3 | 8.7 to 34.4 | at most 50 ps |
| pump | spur_dbc | -90.2 to -67.4 | -85.1 to -64.3 | -91.9 to -72.6 | at most -42 dBc |
| pump | charge_gain_worst (project row charge_gain) | 0.91 to 1.11 | 1.13 to 1.20 | 0.83 to 1.21 | 0.9 to 1.1, not met |
| pump | vtp_force_up_v, ptrim 3 | 1.008 to 1.035 | 1.000 to 1.031 | 1.008 to 1.032 | inside 0.35 to 1.35 V |
| pump | vtp_force_dn_v, ptrim 3 | 0.672 to 0.693 | 0.678 to 0.703 | 0.656 to 0.675 | inside 0.35 to 1.35 V |
| model | bw_mhz, closed-loop bandwidth after trim (model) | 4.06 | 3.61 | 3.76 | 2 to 4.5 MHz |
| model | pm_deg, phase margin after trim (model) | 66.8 | 68.6 | 66.9 | at least 50 deg |
| model | lock_us, reset to under 20 ps (model) | 53.4 | 54.5 | 52.6 | at most 60 us |
| model | band and ptrim chosen by the logic (model) | 4, 18 | 4, 17 | 4, 20 | printed |
| model | jitter_ps, 10 kHz to 20 MHz (model and noise budget, estimate) | | 0.52 | | at most 1.5 ps at slow |
| loop | residual_ps, phase error left after the step (rows lock_typical and lock) | 24.0 | 4.4 | not measured | at most 20 ps, not met at tt |
| loop | power_mw, in lock | 13.7 | 11.1 | not measured | at most 40 mW at tt |
| loop | vti_drift_mv, over the run | 6.1 | 16.3 | not measured | printed |
| loop | peak_error_pct, model against schematic | 36 | 306 | not measured | at most 20%, not met |
| loop | settling_error_pct, model against schematic | 5.7 | 245 | not measured | at most 20%, not met at slow |
| lpf | settle_us, references and varactor gates to 12 mV (project row reference_settling) | 18.0 | 20.8 | 14.8 | at most 24 us |
| bias | ivco_ua, oscillator tail reference at the corner | 94.4 | 82.2 | 108.6 | printed |
| bias | ivco_ua at -40 C and 125 C, 1.71 V (project row tail_bias) | 93.8, 92.5 | 83.4, 82.2 | 108.5, 107.0 | 81 to 110 uA |
| bias | iref_ua | 23.6 | 20.5 | 27.3 | stretch, printed |
| divider | f_max_ghz | at least 8.0 | 6.50 | at least 8.0 | stretch, at least 2.75 GHz |
| pfd | reset_ps | 458.4 | 626.0 | 345.1 | stretch, printed |
| logic | failures, cases closed around the model (model, no corners) | 0 | | | at most 0 |
| logic | reset_unknowns, Icarus (no corners) | 0 | | | at most 0 |
| buffer | duty_pct, clk_out | 50.4 | 52.4 | 48.8 | stretch, 45 to 55% |

The loop bench runs the model's phase step and then the transistor loop from the band, ptrim and settled vti that the model reached, with 500 ps of phase error at the PFD inputs, for 220 reference cycles. The loop is then at rest, since the mean error of each of the last three groups of ten cycles moves by at most 0.5 ps. residual_ps is the largest magnitude of the reference-to-feedback error at the PFD inputs over the last ten reference cycles, with no mean taken out. The agreement figures compare the overshoot and the settling time (to within 20 ps) of the model's step with the transistors', each taken about its own rest point. The loop figures come from `signoff sim signoff/rimtank.toml loop` of this revision at tt and slow (schematic, one run a corner), and the model figures from `signoff sim signoff/rimtank.toml model` at each corner. The model's slow figures come from the run made just before its lock time was taken with an ideal PFD, so that run's PFD carried the 1.9 ps static offset. With the output stages of the reference buffer and the divide-by-8 matched, the PFD's inputs rise in 57 ps (refo) and 56 ps (fb) at tt, 10% to 90%, where they took 179 and 98 ps before. The loop then rests 23.8 ps (tt) and 4.3 ps (slow) behind the reference, against an integral pump static offset of 24.2 and 1.9 ps at the lock vti (the pump deck run by the same bench), so the lock rows miss at tt by the pump's own offset. At fast the loop deck's operating point fails with the new divide-by-8, so the loop bench gives no figure there. The model's lock time runs from reset with the references at zero, through the 24 us settle, the band search and the trim, to the point after which the phase error stays under 20 ps, with an ideal PFD.

Four figures are not met and stand in `signoff/pending`. The model's phase step still differs from the transistors', most at slow, so both agreement rows miss. The lock rows miss at tt, where the transistor loop rests at the integral pump's static offset, and they have no figure at fast, and neither is in the pending list. The pumps' charge gain, which the project holds to 0.9 to 1.1, misses at every corner, although the model takes the measured gains. With fast devices at 125 C and 1.71 V, a crossing that no corner holds, the drift margin is -0.03 V (project row drift_margin_fast_hot). The logic's OpenROAD flow, the drawn divide-by-2 and its planted fault are not built yet. The crossings of process, supply and temperature that were run outside CI are recorded in `doc/crossings.rst`.

## Use

The project needs ngspice, xschem, OpenVAF, Verilator, Icarus Verilog, Yosys, Python 3 with the packages in `requirements.txt`, the SKY130 kit under `PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. Items not met yet are listed in `signoff/pending`, which turns a failing run into SIGNOFF OPEN.

Set-up and main run (netlists, the model's Verilog-A and the logic's co-simulation object are all built by `make netlists`):

    make netlists
    signoff run signoff/rimtank.toml

Tests:

    make test

One bench at one corner, while designing: `make bench-vco CORNER=tt` (likewise pump, divider, buffer, pfd, bias, lpf, loop and phasenoise), or `signoff sim signoff/rimtank.toml model --corner slow` for the model and `signoff sim signoff/rimtank.toml logic` for the logic bench. The logic alone: `make lint-logic`, `make synth-logic`, `make reset-logic` and `make standin-logic` (Verilator lint, Yosys synthesis with no latch, the Icarus reset test and the counter-model testbench). The jitter budget alone: `make noise-budget CORNER=slow`. The loop on behavioural blocks alone runs with `make loop-behavioural`, and with some blocks behavioural and the rest transistors with `make loop-mixed BEHAVIOURAL=vco,div2`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one a cell, written by `make schematics` |
| tools/ | the schematic writer and one description a cell |
| spice/ | pll_core.spice (the cells wired), coil.spice, behavioural/ |
| rtl/ | the logic, one module a file, and its d_cosim wrapper |
| model/ | the behavioural loop model: vco.va, loop.sp and its includes |
| benches/ | benches run by signoff: plain decks (.sp) where they exist, and the Python that runs and measures them |
| rimtank/ | measurement, ngspice helpers, the loop's equations and the noise budget |
| tests/ | pytest tests of the measurement code, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, crossings, the logic's reference page |
