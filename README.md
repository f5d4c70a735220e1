# rimtank

rimtank is a 2.5 GHz integer-N clock synthesizer IP for SKY130 at 1.8 V. It is the transmit clock of a serial port on a large SoC. A 156.25 MHz reference is multiplied by a fixed 16 in a dual-path charge-pump loop around a cross-coupled NMOS LC oscillator. A MIM capacitor across the oscillator's tail device shapes the tail current into pulses at twice the carrier, centred on the waveform peaks where the impulse sensitivity function is smallest. A 3-bit MIM bank selects one of eight bands, and the proportional pump has a 5-bit current DAC for the gain trim.

## Block diagram

```
ref --> refbuf --+--> pfd ==> cp_prop --> lpf: R, C3 --> vtp --+
                 |        ==> cp_int  --> lpf: C1    --> vti --+--> vco (+ coil) --+--> c2c --> clk_out, 2.5 GHz
                 |                                                                |
                 +--> clk, 78.125 MHz      fb <-- div8 <-- c2c <-- div2 <---------+
                                                                    
bias --> ivco, idiv, iref_p, iref_i          lpf --> vb (varactor gate bias)
```

Every block is an xschem leaf schematic in `xschem/`, on kit devices only. The level above the leaves is hand-written SPICE (`spice/pll_core.spice`), and the centre-tapped coil is a pi model outside every cell (`spice/coil.spice`). `spice/behavioural/` holds a behavioural model of each leaf with the same ports, for the behavioural loop.

## Results

Every figure below comes from one `signoff run signoff/rimtank.toml` of this revision on 2026-12-21, simulated on the schematic netlists (no layout is drawn yet). The pump figures are the worst of 10 fixed-seed mismatch samples at each corner. No figure comes from the model, which is not built yet.

| Bench | Figure | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| loop | residual_ps, phase error left after lock | 0.59 | 7.33 | 1.63 | at most 20 ps |
| loop | power_mw, in lock | 13.7 | 12.4 | 15.5 | at most 40 mW at tt |
| vco | f_low_ghz | 2.297 | 2.243 | 2.336 | at most 2.45 GHz |
| vco | f_high_ghz | 2.706 | 2.678 | 2.696 | at least 2.55 GHz |
| vco | overlap_pct | 59.8 | 47.7 | 64.6 | at least 20% |
| vco | drift_worst_v (project row) | 0.208 | 0.126 | 0.205 | at least 0 V |
| vco | kvi_mhz_per_v, band 4 at mid-window | 164.6 | 165.9 | 132.9 | printed |
| vco | kvp_mhz_per_v | 243.6 | 229.8 | 220.5 | printed |
| vco | cvtp_pf, load on vtp | 0.89 | 0.65 | 1.13 | printed |
| vco | swing_v, a side | 0.459 | 0.335 | 0.565 | printed |
| vco | stress_v, across any oxide | 1.844 | 1.759 | 1.919 | printed (1.95 V design limit) |
| pump | static_error_ps | 10.4 | 12.2 | 13.1 | at most 50 ps |
| pump | spur_dbc | -65.6 | -68.1 | -71.7 | at most -42 dBc |
| pump | vtp_force_up_v, ptrim 7 | 1.236 to 1.261 | 1.179 to 1.202 | 1.295 to 1.322 | inside 0.35 to 1.35 V |
| pump | vtp_force_dn_v, ptrim 7 | 0.449 to 0.466 | 0.428 to 0.444 | 0.471 to 0.490 | inside 0.35 to 1.35 V |
| divider | f_max_ghz | at least 8.0 | 6.75 | at least 8.0 | stretch, at least 2.75 GHz |
| buffer | duty_pct, clk_out | 50.4 | 52.4 | 48.8 | stretch, 45 to 55% |
| pfd | reset_ps | 139.9 | 192.0 | 103.8 | stretch, printed |
| bias | iref_ua | 25.3 | 26.4 | 25.8 | stretch, printed |

The divider bench sweeps up to 8 GHz, so "at least 8.0" is the top of its sweep. The loop starts from the band and vti that its own oscillator sweep picks at the corner (band 4 at tt), with ptrim 16 and 500 ps of phase error at the PFD inputs, and runs 3 us. residual_ps is the largest magnitude of the reference-to-feedback error at the PFD inputs over the last ten reference cycles, with no mean taken out.

Kvi comes out near 150 MHz/V at mid-window, about 2.5 times the first plan, because the main varactor was enlarged to keep the drift margin positive. The loop locks with it at every corner, but the integral path's zero sits higher than planned, and Ii and C1 will be set again from these measured gains when the model is built.

Phase noise, jitter, bandwidth, phase margin, lock time, the model's agreement with the transistors, the logic and its flow are not built yet. They stand in `signoff/pending` with the planted faults and the drawn divide-by-2.

## Use

The project needs ngspice, xschem, Python 3 with the packages in `requirements.txt`, the SKY130 kit under `PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. Items not met yet are listed in `signoff/pending`, which turns a failing run into SIGNOFF OPEN.

Set-up and main run:

    make netlists
    signoff run signoff/rimtank.toml

Tests:

    make test

One bench at one corner, while designing: `make bench-vco CORNER=tt` (likewise pump, divider, buffer, pfd, bias and loop). The loop on behavioural blocks alone runs with `make loop-behavioural`, and with some blocks behavioural and the rest transistors with `make loop-mixed BEHAVIOURAL=vco,div2`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one a cell, written by `make schematics` |
| tools/ | the schematic writer and one description a cell |
| spice/ | pll_core.spice (the cells wired), coil.spice, behavioural/ |
| benches/ | command benches run by signoff, one a bench |
| rimtank/ | measurement and ngspice helpers used by the benches |
| tests/ | pytest tests of the measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures |
