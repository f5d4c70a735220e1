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

RESULTS_TABLE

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
