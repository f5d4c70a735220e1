oscillator bench, small-signal tank capacitance of the oscillator cell in each band
* vco_setup.spice holds the corner's models and cells, .temp, .param supply and vti, the outputs
* of bias and lpf from vco_refs.sp (.param vb_level, vtp_level, ivco_current), and the control
* list bands; benches/bank.py writes it
.include vco_setup.spice
.param band=0
.param bit0={band - 2 * floor(band / 2)} bit1={floor(band / 2) - 2 * floor(band / 4)}
.param bit2={floor(band / 4) - 2 * floor(band / 8)}

* fed as bias and lpf feed it, as in vco_cell.sp
vsupply vdd 0 dc {supply}
vb vb 0 dc {vb_level}
vtp vtp 0 dc {vtp_level}
vti vti 0 dc {vti}
iosc vdd ivco dc {ivco_current}
vbit0 b0 0 dc {bit0 * supply}
vbit1 b1 0 dc {bit1 * supply}
vbit2 b2 0 dc {bit2 * supply}

* tank ports at the supply, each driven by half of a 1 V differential signal
vtank_p outp vdd dc 0 ac 0.5
vtank_n outn vdd dc 0 ac 0.5 180
xvco outp outn vti vtp vb b0 b1 b2 0 ivco vdd 0 vco

* the imaginary part of the current into outp over w is the capacitance that the tank's
* differential mode sees from outp, bank, varactors, pair and wiring together
.control
set num_threads=1
foreach code $bands
  alterparam band = $code
  reset
  ac lin 1 2.5e9 2.5e9
  let c_tank = -imag(i(vtank_p)) / (2 * pi * 2.5e9)
  print c_tank > bank_{$code}.txt
  destroy all
end
.endc
.end
