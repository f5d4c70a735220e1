oscillator bench, operating point of the oscillator cell in each band
* vco_setup.spice holds the corner's models and cells, .temp, .param supply and vti, the outputs
* of bias and lpf from vco_refs.sp (.param vb_level, vtp_level, ivco_current), and the control
* list bands; benches/vco.py writes it
.include vco_setup.spice
.param band=0
.param bit0={band - 2 * floor(band / 2)} bit1={floor(band / 2) - 2 * floor(band / 4)}
.param bit2={floor(band / 4) - 2 * floor(band / 8)}

* fed as bias and lpf feed it
vsupply vdd 0 dc {supply}
vb vb 0 dc {vb_level}
vtp vtp 0 dc {vtp_level}
vti vti 0 dc {vti}
iosc vdd ivco dc {ivco_current}
vbit0 b0 0 dc {bit0 * supply}
vbit1 b1 0 dc {bit1 * supply}
vbit2 b2 0 dc {bit2 * supply}

* tank ports at the supply, so the cell alone sits at its operating point
xvco vdd vdd vti vtp vb b0 b1 b2 0 ivco vdd 0 vco

.control
set num_threads=1
set width=300
foreach code $bands
  alterparam band = $code
  reset
  op
  print all > cell_{$code}.txt
  destroy all
end
.endc
.end
