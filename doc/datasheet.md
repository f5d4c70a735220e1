# rimtank datasheet

rimtank is a 2.5 GHz integer-N clock synthesizer for SKY130 at 1.8 V. A 156.25 MHz reference is multiplied by 16 in a dual-path charge-pump loop around a tail-current-shaped NMOS LC oscillator with eight bands. A logic block clocked at 78.125 MHz searches the band, trims the proportional pump's gain and watches for lock.

## Figures

Every figure below comes from the clean-clone sign-off run (`signoff run signoff/rimtank.toml` and `signoff run signoff/div2.toml` through .ci/run) of revision 6a7b972 on 2026-12-25, which ended SIGNOFF PASS for both, unless a section names another run. It is the first with the integral pump's new switch drivers and dump offset loop, the pump bench driving the PFD as the core does, the gain bench and the row static_phase_error_crossings. The range, overlap, drift, bank, phase-noise, settling, bias, divider, duty, logic and flow figures equal those of the earlier clean-clone run of d28fcf0 to the digits printed. The plots and the table of the loop without the tail capacitor are from the earlier clean-clone run of bb09dd0 and were not redrawn or run again.

The view says what was simulated:

- schematic: the xschem netlists of every cell, with the divide-by-2 as extracted from its Magic layout wherever the bench holds it (extracted div2);
- model: the behavioural loop model, whose parameters the same bench measures from those netlists at the corner;
- extracted: the drawn divide-by-2 alone, from its own analog configuration;
- routed: the logic after the stock OpenROAD flow, with the flow's own extraction.

Phase noise, jitter and the shaping gain are estimates from the impulse sensitivity function and .noise, because ngspice has no periodic noise analysis. Pump figures with mismatch are the worst of ten fixed-seed mismatch samples at each corner or crossing, and charge_gain gives the range over the ten samples; the rows marked no mismatch are the runs without it. Margin is the distance to the nearest bound of the limit, in the figure's unit.

| Row | Figure | View | tt | slow | fast | Limit | Least margin |
|---|---|---|---|---|---|---|---|
| range_low | lowest frequency, GHz | schematic, extracted div2 | 2.282 | 2.237 | 2.309 | at most 2.45 | 0.141 (fast) |
| range_high | highest frequency, GHz | schematic, extracted div2 | 2.716 | 2.708 | 2.677 | at least 2.55 | 0.127 (fast) |
| band_overlap | least overlap of adjacent bands, % | schematic, extracted div2 | 66.4 | 58.8 | 70.7 | at least 20 | 38.8 (slow) |
| drift_margin | control window left after 125 C of drift, V | schematic, extracted div2 | 0.239 | 0.156 | 0.298 | at least 0 | 0.156 (slow) |
| drift_margin_fast_hot | the same, ff at 125 C and 1.71 V, V | schematic, extracted div2 | | | 0.146 | at least 0 | 0.146 |
| bank_steps | least fall of the tank capacitance between neighbouring band codes, over the mean fall | schematic | 0.975 | 0.948 | 0.997 | at least 0.5 | 0.448 (slow) |
| phase_noise | at 1 MHz, dBc/Hz (estimate) | schematic, extracted div2 | -118.0 | -112.8 | -113.2 | at most -108 at slow | 4.8 |
| static_phase_error | ps, untrimmed, with mismatch | schematic, extracted div2 | 22.4 | 29.6 | 17.8 | at most 50 | 20.4 (slow) |
| static_phase_error_crossings | the same at -40 C and 125 C, 1.71 V, ps | schematic, extracted div2 | 21.5, 26.7 | 26.4, 29.6 | 19.3, 24.9 | at most 50 | 20.4 (slow, 125 C) |
| reference_spur | dBc, with mismatch | schematic, extracted div2 | -61.9 | -62.5 | -64.7 | at most -42 | 19.9 (tt) |
| charge_gain | pump charge gain, farthest from 1, with mismatch | schematic | 0.955 to 1.046 | 1.050 to 1.075 | 0.944 to 0.948 | 0.9 to 1.1 | 0.025 (slow) |
| integral_ratio | integral pump's DC current over the proportional pump's unit current, no mismatch | schematic | 5.11 | 5.10 | 5.11 | 4 to 6 | 0.89 (tt, fast) |
| static_offset | integral pump's static offset at the lock vti, no mismatch, ps | schematic, extracted div2 | 2.8 | 3.9 | 3.2 | at most 15 | 11.1 (slow) |
| static_offset_crossings | the same at -40 C and 125 C, 1.71 V, ps | schematic, extracted div2 | 3.7, 3.0 | 6.0, 3.9 | 3.0, 0.8 | at most 15 | 9.0 (slow, -40 C) |
| bandwidth | closed loop after trim, MHz | model | 3.13 | 3.24 | 2.89 | 2 to 4.5 | 0.89 (fast) |
| phase_margin | after trim, deg | model | 67.4 | 68.4 | 68.2 | at least 50 | 17.4 (tt) |
| lock_time | reset to under 20 ps, us | model | 43.0 | 43.4 | 42.7 | at most 60 | 16.6 (slow) |
| jitter | 10 kHz to 20 MHz, clean supply, ps (estimate) | model and noise budget | | 0.51 | | at most 1.5 at slow | 0.99 |
| lock_typical, lock | phase error at rest, ps | schematic, extracted div2 | 2.4 | 0.5 | 6.4 | at most 20 | 13.6 (fast) |
| agreement_settling | model against transistors, % | model and schematic | 1.3 | 8.6 | 4.9 | at most 20 | 11.4 (slow) |
| agreement_peak | model against transistors, % | model and schematic | 9.3 | 17.0 | 16.4 | at most 20 | 3.0 (slow) |
| power | in lock, mW | schematic, extracted div2 | 14.0 | | | at most 40 at tt | 26.0 |
| reference_settling | references and varactor gates to 12 mV, us | schematic | 7.49 | 9.12 | 6.64 | at most 14 | 4.9 (slow) |
| reference_settling_crossings | the same at -40 C and 125 C, 1.71 V, us | schematic | 8.50, 7.48 | 10.80, 9.12 | 6.51, 6.53 | at most 14 | 3.2 (slow, -40 C) |
| tail_bias | oscillator tail reference at -40 C and 125 C, 1.71 V, uA | schematic | 93.8, 92.5 | 83.4, 82.2 | 108.5, 107.0 | 81 to 110 | 1.2 (slow) |
| logic_bench | failed cases, around the model | model | 0 | | | at most 0 | |
| logic_reset | outputs unknown after reset, Icarus | RTL | 0 | | | at most 0 | |
| setup_slack | worst setup slack, ns | routed | 2.663 | | | at least 0 | 2.663 |
| hold_slack | worst hold slack, ns | routed | 0.171 | | | at least 0 | 0.171 |
| route_violations | router and antenna | routed | 0 | | | at most 0 | |
| div2_margin | highest input frequency halved, GHz | extracted (div2 configuration) | 8.0 | 6.0 | 8.0 | at least 2.75 | 3.25 (slow) |

The logic's rows run once, since no analog corner bears on them. The flow times its own slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate, as described in the logic flow's page.

Stretch rows, which gate nothing:

| Row | Figure | View | tt | slow | fast | Aim |
|---|---|---|---|---|---|---|
| shaping_gain | phase noise gained by the tail capacitor at 1 MHz, dB (estimate) | schematic, extracted div2 | 2.5 | 1.8 | -4.9 | at least 3 |
| divider_margin | highest input the divide-by-16 chain divides at the oscillator's swing, GHz | schematic, extracted div2 | 7.75 | 6.0 | 8.0 | at least 2.75 |
| output_duty | duty cycle of clk_out at the oscillator's swing, % | schematic, extracted div2 | 50.4 | 54.7 | 48.9 | 45 to 55 |
| pfd_reset | reset pulse width, ps | schematic | 457.7 | 625.2 | 344.9 | printed |
| bias_current | beta multiplier reference, uA | schematic | 23.6 | 20.5 | 27.3 | printed |

## Jitter by source

The model bench at slow gives the integrated jitter (10 kHz to 20 MHz) by source from the noise budget, each source through its own transfer function to the output. These are estimates.

| Source | Jitter at slow, fs rms |
|---|---|
| proportional pump | 401.5 |
| oscillator | 201.0 |
| integral pump | 163.4 |
| Vp0 buffer | 135.4 |
| loop filter resistor | 133.6 |
| reference path | 21.4 |
| all, summed in power | 514.7 |

On a supply with 100 nV/rtHz of white noise from 10 kHz to 100 MHz, the supply's own line (jitter_supply_fs, the measured supply pushing through the loop) is 2184 fs at slow, four times the clean-supply total. It is printed beside the row's figure and is not part of it, and no row holds it yet.

## Tail-current shaping

The same oscillator core without its tail capacitor gives -115.5, -111.1 and -118.0 dBc/Hz at 1 MHz (tt, slow, fast), against -118.0, -112.8 and -113.2 dBc/Hz with it (phasenoise bench, schematic with the extracted div2, clean-clone run of 9a47f9b, estimates). The capacitor helps at tt and slow and costs 4.9 dB at fast. At fast the tail's static frequency pushing (-18.1 MHz/mA) and the pushing that the ISF's dc term predicts (-20.1 MHz/mA) agree, so the tail and tail-bias flicker reach the phase through the dc part of the tail's sensitivity that the capacitor creates (see the design failures).

![Phase noise by source at slow, with and without the tail capacitor](phase_noise.png)

### Loop without the tail capacitor

The closed loop was also run with the tail capacitor left out of a copy of the oscillator's netlist (`make unshaped CORNER=...`, which runs `benches/unshaped.py` through `signoff sim` from a scratch configuration outside the sign-off rows). The command fits the model to the core without the capacitor, runs the model's cold start and the transistor loop's phase step from the model's codes, and gives the jitter estimate at slow with the oscillator's noise of the core without the capacitor. The figures without the capacitor come from the unshaped runs of revision a388007 on 2026-12-23, one corner each. The figures with it are those of the sign-off run named above (model and loop benches). Both views are schematic with the extracted div2, and the model is fitted to that view.

| Figure | View | tt with | tt without | slow with | slow without | fast with | fast without |
|---|---|---|---|---|---|---|---|
| phase noise at 1 MHz, dBc/Hz (estimate) | schematic oscillator | -118.8 | -115.9 | -113.0 | -111.1 | -113.4 | -119.2 |
| shaping_gain, dB (estimate) | schematic oscillator | 2.9 | | 1.8 | | -5.8 | |
| lock time, us | model | 53.0 | 52.9 | 53.6 | 53.5 | 52.9 | 52.1 |
| band and ptrim after the cold start | model | 4, 18 | 4, 15 | 4, 17 | 4, 17 | 4, 21 | 4, 17 |
| bandwidth, MHz | model | 4.04 | 3.98 | 3.75 | 3.88 | 3.91 | 3.90 |
| phase margin, deg | model | 66.8 | 66.5 | 67.3 | 67.0 | 66.8 | 67.6 |
| jitter, 10 kHz to 20 MHz, ps (estimate) | model and noise budget | | | 0.53 | 0.54 | | |
| oscillator's share of the jitter, fs (estimate) | model and noise budget | | | 186 | 225 | | |
| band and ptrim at the phase step's start | model | 4, 16 | 4, 14 | 4, 16 | 4, 16 | 5, 18 | 4, 15 |
| phase step peak about rest, ps | schematic, extracted div2 | 53.6 | 44.0 | 39.5 | 40.5 | 36.4 | 76.5 |
| phase step settling to 20 ps, us | schematic, extracted div2 | 0.650 | 0.596 | 0.654 | 0.660 | 0.628 | 0.625 |
| phase error at rest, ps | schematic, extracted div2 | 9.0 | 9.6 | 2.7 | 4.5 | 11.0 | 10.5 |
| peak agreement, model against transistors, % | model and schematic | 28.6 | 1.0 | 20.2 | 14.5 | 40.8 | 9.7 |
| settling agreement, model against transistors, % | model and schematic | 2.8 | 10.9 | 3.2 | 3.3 | 10.2 | 0.1 |
| power in lock, mW | schematic, extracted div2 | 13.7 | 13.6 | 11.1 | 11.0 | 16.7 | 16.6 |

Without the capacitor the loop still locks at every corner, within the limits of the lock time and jitter rows. The jitter estimate at slow rises from 0.53 to 0.54 ps. The oscillator's share grows from 186 to 225 fs with the core's higher phase noise, while the pumps carry most of the total. The loop's dynamics change through the codes more than through the core. At fast the model starts the step without the capacitor in band 4 at ptrim 15 instead of band 5 at ptrim 18, and the transistors' peak grows from 36.4 to 76.5 ps, as drawn below. At tt the start moves from ptrim 16 to 14 and the peak falls from 53.6 to 44.0 ps. At slow the codes are the same and the step's figures lie within 2 ps and 1% of the loop with the capacitor.

![Phase step of 500 ps at fast, with and without the tail capacitor](unshaped_lock.png)

The plot is generated by `doc/plots/unshaped.py` from the loop folder of the sign-off run and the folder of the unshaped run at the same corner, and names both runs on the figure.

## Tuning and lock

![Tuning curves of every band at tt, slow and fast](tuning.png)

![Phase step of 500 ps, transistors against the model](lock.png)

The plots are generated by the scripts in `doc/plots/` from the run folders of the earlier clean-clone sign-off run of bb09dd0, before the repairs of the calibrated loop, and were not redrawn (`make plots RUN=build/signoff/rimtank RUN_NAME=...`). Each names its generator and run on the figure.

## Power by block

The loop bench divides the power in lock among the blocks. It writes a copy of the top level into its run folder in which every block's vdd terminal passes through a zero-volt meter of its own, and the committed top level holds no such element. Each figure is the block's mean supply current over the last ten reference cycles of the phase step, the same window as power_mw, times vdd. The oscillator's figure includes the current of the coil's centre tap, which carries its tail current. The bench fails if the blocks' sum differs from power_mw by more than 1%. The sum falls short of power_mw by the bench's load inverter on clk_out, which draws from the same supply outside the core.

View: schematic, extracted div2. Run: the clean-clone sign-off run of 6a7b972 (loop bench), 2026-12-25. The power row judges the whole supply at tt alone, and the other corners are given for the design.

| Block | Figure | tt | slow | fast |
|---|---|---|---|---|
| vco, with the coil | power_vco_mw | 5.091 | 4.198 | 6.131 |
| div2 | power_div2_mw | 2.512 | 1.959 | 3.138 |
| c2c of the divider | power_c2c_div_mw | 0.633 | 0.579 | 0.740 |
| c2c of the output | power_c2c_out_mw | 1.235 | 1.055 | 1.384 |
| div8 | power_div8_mw | 0.115 | 0.108 | 0.123 |
| refbuf | power_refbuf_mw | 0.033 | 0.031 | 0.036 |
| pfd | power_pfd_mw | 0.178 | 0.166 | 0.192 |
| cp_prop | power_cp_prop_mw | 0.901 | 0.690 | 1.224 |
| cp_int | power_cp_int_mw | 1.263 | 0.964 | 1.618 |
| lpf | power_lpf_mw | 1.347 | 1.023 | 1.746 |
| bias | power_bias_mw | 0.681 | 0.526 | 0.857 |
| sum of the blocks | | 13.988 | 11.298 | 17.187 |
| whole supply | power_mw | 14.006 | 11.316 | 17.206 |

## Area

| Block | Area, um2 | View | Source |
|---|---|---|---|
| div2 | 3754.3 | drawn layout | signoff's div2.area_um2 |
| logic | 12331.8 of standard cells in a 167.82 by 167.82 um die | routed | the stock flow |
| vco | 28099.1 | device area, schematic | `make area` |
| c2c, each of two | 150.2 | device area, schematic | `make area` |
| div8 | 7.1 | device area, schematic | `make area` |
| refbuf | 3.6 | device area, schematic | `make area` |
| pfd | 25.4 | device area, schematic | `make area` |
| cp_prop | 6690.9 | device area, schematic | `make area` |
| cp_int | 9515.0 | device area, schematic | `make area` |
| lpf | 41948.1 | device area, schematic | `make area` |
| bias | 21151.8 | device area, schematic | `make area` |
| blocks not drawn, every placement | 107741.4 | device area, schematic | `make area` |

The blocks that are not drawn are given as the summed area of their devices, read from the leaf netlists by `make area` (`python3 -m rimtank.area`) on revision e67d3f1, 2026-12-24. A MOSFET counts W by L, with W its total width over all fingers, and a MIM capacitor or a poly resistor counts W by L. A varactor counts W by L for each of its units, and a vertical PNP counts its emitter (3.4 by 3.4 um). Each device counts m times, the number of instances that ngspice builds, and a varactor VM times more, because the kit's varactor multiplies its own charge by VM. The kit reads mult and the capacitor's MF for mismatch alone, so neither adds area. Wire loads count nothing, and the coil has no area, because it is a model outside every cell. Device area leaves out spacing, wells, guard rings and wiring, so a drawn block will be larger. The c2c cell is placed twice, once in the feedback path and once at the output, and the last row counts both.

![div2 layout](div2_layout.png)

The div2 layout picture is generated by `layout/png.py` from the GDS that `layout/div2.tcl` builds.
