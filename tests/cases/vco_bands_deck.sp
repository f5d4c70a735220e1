* rimtank oscillator, bands_b2
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter ivtp dc = 1e-05
op
let r_probe = (v(vtp) - v(xlpf.vp0)) / 1e-05
set r_lpf = "$&r_probe"
echo r_lpf = $r_lpf
destroy all
reset
ac dec 20 1000.0 1000000000.0
let h_main = mag(v(xvco.gmp) / v(vb))
wrdata bands_b2_gate.txt h_main
destroy all
reset
alter vti_src dc = 1.35
let ivtp_dc = 0.0 / $r_lpf
alter ivtp dc = $&ivtp_dc
tran 7e-12 2e-08 0 7e-12
wrdata bands_b2_0.txt v(outn) v(outp) v(vti)
destroy all
reset
alter vti_src dc = 0.35
let ivtp_dc = 0.0 / $r_lpf
alter ivtp dc = $&ivtp_dc
tran 7e-12 2e-08 0 7e-12
wrdata bands_b2_1.txt v(outn) v(outp) v(vti)
destroy all
reset
alter vti_src dc = 0.85
let ivtp_dc = 0.15 / $r_lpf
alter ivtp dc = $&ivtp_dc
tran 7e-12 2e-08 0 7e-12
wrdata bands_b2_2.txt v(outn) v(outp) v(vti)
destroy all
.endc
.end
