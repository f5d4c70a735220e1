* codes and loop controls from sources, for runs without the logic
.param band_bit0={band - 2*floor(band/2)} band_bit1={floor(band/2) - 2*floor(band/4)} band_bit2={floor(band/4)}
.param ptrim_bit0={ptrim - 2*floor(ptrim/2)} ptrim_bit1={floor(ptrim/2) - 2*floor(ptrim/4)}
.param ptrim_bit2={floor(ptrim/4) - 2*floor(ptrim/8)} ptrim_bit3={floor(ptrim/8) - 2*floor(ptrim/16)}
.param ptrim_bit4={floor(ptrim/16)}

Vband0 b0 0 {vdd*band_bit0}
Vband1 b1 0 {vdd*band_bit1}
Vband2 b2 0 {vdd*band_bit2}
Vptrim0 p0 0 {vdd*ptrim_bit0}
Vptrim1 p1 0 {vdd*ptrim_bit1}
Vptrim2 p2 0 {vdd*ptrim_bit2}
Vptrim3 p3 0 {vdd*ptrim_bit3}
Vptrim4 p4 0 {vdd*ptrim_bit4}

* pumps enabled and the integral path released at enable_time
Vcp_en cp_en 0 pwl(0 0 {enable_time} 0 {enable_time + 100p} {vdd})
Vhold hold 0 pwl(0 {vdd} {enable_time} {vdd} {enable_time + 100p} 0)
Vpreset preset 0 0
Vforce_up force_up 0 0
Vforce_dn force_dn 0 0

* status that the logic would give
Vlocked locked 0 0
Vcal_fail cal_fail 0 0
