lpf references against the supply with preset high
.include lpf_corner.spice

Vdd vdd 0 {vdd}
Vpreset preset vdd 0
Xlpf vtp vti vb preset vdd 0 lpf
Cvtp vtp 0 1p
Cvti vti 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vdd 1.71 1.89 0.09
wrdata lpf_supply.txt v(vb) v(xlpf.vp0) v(xlpf.vi0)
.endc
.end
