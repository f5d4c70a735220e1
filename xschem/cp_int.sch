v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 1460 0 0 {name=p1 lab=up}
C {ipin.sym} -200 1060 0 0 {name=p2 lab=upb}
C {ipin.sym} -200 2260 0 0 {name=p3 lab=dn}
C {ipin.sym} -200 1860 0 0 {name=p4 lab=dnb}
C {ipin.sym} -200 860 0 0 {name=p5 lab=hold}
C {opin.sym} 3400 395 0 0 {name=p6 lab=out}
C {ipin.sym} -200 40 0 0 {name=p7 lab=iref}
C {iopin.sym} -200 -240 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p9 lab=vss}
T {reference and 80 uA mirrors, 5 uA units} -200 -150 0 0 0.35 0.35 {}
T {every mirror output sits under a cascode, so up and down hold their ratio over the window} -200 -100 0 0 0.2 0.2 {}
N -200 40 800 40 {}
N 200 40 200 70 {}
N 100 40 100 190 {}
N 100 190 160 190 {}
N 800 40 800 190 {}
N 800 190 880 190 {}
N 200 130 200 160 {}
N 200 145 300 145 {}
N 300 145 300 280 {}
N 300 280 240 280 {}
N 300 280 880 280 {}
N 600 280 600 310 {}
N 200 220 200 250 {}
N 920 220 920 250 {}
N 920 130 920 160 {}
N 880 100 860 100 {}
N 860 100 860 145 {}
N 860 145 920 145 {}
N 920 145 2360 145 {}
N 1300 110 1300 145 {}
C {lab_wire.sym} 250 145 0 0 {name=l1 lab=gate_n}
C {lab_wire.sym} 200 235 0 1 {name=l2 lab=iref_m}
C {lab_wire.sym} 920 235 0 1 {name=l3 lab=bias_m}
C {lab_wire.sym} 1100 145 0 0 {name=l4 lab=bias_p}
T {iref times 5.2 kohm lifts
the cascode gates, about
0.13 V across each mirror} 320 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=R1 W=0.35 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 180 100 0 0 {name=l5 lab=vss}
T {reference cascode, sets
M1 at the mirrors' drain
level} 320 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 190 0 0 {name=M46 W=20 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 200 190 0 1 {name=l6 lab=vss}
T {diode for the 25 uA iref,
L=2 for matching} 20 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 280 0 1 {name=M1 W=6 L=2 nf=2 mult=5 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 200 310 3 0 {name=l7 lab=vss}
C {lab_pin.sym} 200 280 0 0 {name=l8 lab=vss}
T {25 uA into the p diode} 1030 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 280 0 0 {name=M2 W=6 L=2 nf=2 mult=5 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 310 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 920 280 0 1 {name=l10 lab=vss}
T {cascode, same drain
level as M1} 1030 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 190 0 0 {name=M47 W=20 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 190 0 1 {name=l11 lab=vss}
T {p diode, 5 units like
the n diode} 1030 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=M3 W=12 L=2 nf=2 mult=5 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 70 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 920 100 0 1 {name=l13 lab=vdd}
T {steering switches} 1900 20 0 0 0.35 0.35 {}
N 2400 175 2400 225 {}
N 2000 225 2500 225 {}
N 2300 225 2300 275 {}
N 2500 225 2500 275 {}
N 2000 225 2000 255 {}
N 2300 335 2300 455 {}
N 2500 335 2500 455 {}
N 2300 395 2180 395 {}
N 2500 395 3400 395 {}
N 2800 395 2800 425 {}
N 2300 515 2300 545 {}
N 2500 515 2500 545 {}
N 2000 545 2500 545 {}
N 2000 545 2000 575 {}
N 2400 545 2400 575 {}
N 2400 635 2400 695 {}
N 2400 665 2200 665 {}
N 2200 665 2200 695 {}
C {lab_wire.sym} 2150 225 0 0 {name=l14 lab=source}
C {lab_wire.sym} 2150 545 0 0 {name=l15 lab=sink}
C {lab_wire.sym} 2300 665 0 0 {name=l16 lab=sink_m}
C {lab_pin.sym} 2180 395 0 0 {name=l17 lab=dump}
T {16 units give 80 uA,
integral zero near fc/6
with C1 at Kvi of
150 MHz/V} 2510 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 145 0 0 {name=M4 W=12 L=2 nf=2 mult=16 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 115 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 2400 145 0 1 {name=l19 lab=vdd}
T {16 units give 80 uA,
as the source} 2510 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 725 0 0 {name=M5 W=6 L=2 nf=2 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2360 725 0 0 {name=l20 lab=gate_n}
C {lab_pin.sym} 2400 755 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 2400 725 0 1 {name=l22 lab=vss}
T {cascode at M46's current
density, so M5 sits at
M1's drain level and
sinks the full 80 uA} 2510 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 605 0 0 {name=M48 W=64 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2360 605 0 0 {name=l23 lab=iref}
C {lab_pin.sym} 2400 605 0 1 {name=l24 lab=vss}
T {200 fF against kickback
from the source} 1320 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 80 2 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 50 0 1 {name=l25 lab=vdd}
T {200 fF against kickback
from the sink} 630 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 340 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 3 0 {name=l26 lab=vss}
T {minimum L for speed,
about 60 mV at 160 uA
and 1.35 V} 2560 318 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 305 0 1 {name=M6 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 305 0 1 {name=l27 lab=up_on_b}
C {lab_pin.sym} 2500 305 0 0 {name=l28 lab=vdd}
T {same as the out switch,
so source sits still} 2060 318 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 305 0 0 {name=M7 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 305 0 0 {name=l29 lab=up_off_b}
C {lab_pin.sym} 2300 305 0 1 {name=l30 lab=vdd}
T {minimum L for speed,
about 30 mV at 160 uA
and 0.35 V} 2560 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 485 0 1 {name=M8 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 485 0 1 {name=l31 lab=dn_on}
C {lab_pin.sym} 2500 485 0 0 {name=l32 lab=vss}
T {same as the out switch,
so sink sits still} 2060 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 485 0 0 {name=M9 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 485 0 0 {name=l33 lab=dn_off}
C {lab_pin.sym} 2300 485 0 1 {name=l34 lab=vss}
T {wire load} 1900 280 0 0 0.2 0.2 {}
C {capa.sym} 2000 285 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 315 3 0 {name=l35 lab=vss}
T {wire load} 1900 600 0 0 0.2 0.2 {}
C {capa.sym} 2000 605 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 635 3 0 {name=l36 lab=vss}
T {wire load} 2110 720 0 0 0.2 0.2 {}
C {capa.sym} 2200 725 0 0 {name=Cw9 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2200 755 3 0 {name=l37 lab=vss}
T {wire load} 2850 450 0 0 0.2 0.2 {}
C {capa.sym} 2800 455 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 485 3 0 {name=l38 lab=vss}
T {input buffers and switch drivers} -200 700 0 0 0.35 0.35 {}
T {up and dn driver sizes are set together for equal charge over the window at every corner, with the pfd driving the pump bench} -200 740 0 0 0.2 0.2 {}
N -200 860 -20 860 {}
N -20 800 -20 920 {}
N 20 830 20 890 {}
N 20 860 200 860 {}
C {lab_pin.sym} 200 860 0 1 {name=l39 lab=run}
N -200 1060 -20 1060 {}
N -20 1000 -20 1120 {}
N 20 1030 20 1090 {}
N 20 1060 380 1060 {}
N 380 1000 380 1120 {}
N 420 1030 420 1090 {}
N 420 1060 1100 1060 {}
N 780 1030 780 1060 {}
N 420 1150 420 1180 {}
N 1000 1060 1000 1090 {}
C {lab_wire.sym} 250 1060 0 0 {name=l40 lab=up_in}
C {lab_wire.sym} 420 1165 0 1 {name=l41 lab=up_on_b_n}
C {lab_pin.sym} 1100 1060 0 1 {name=l42 lab=up_on_b}
N -200 1460 -20 1460 {}
N -20 1400 -20 1520 {}
N 20 1430 20 1490 {}
N 20 1460 380 1460 {}
N 420 1340 420 1370 {}
N 380 1400 380 1520 {}
N 420 1430 420 1490 {}
N 420 1460 1100 1460 {}
N 780 1460 780 1490 {}
N 1000 1460 1000 1490 {}
C {lab_wire.sym} 250 1460 0 0 {name=l43 lab=upb_in}
C {lab_wire.sym} 420 1355 0 1 {name=l44 lab=up_off_b_p}
C {lab_pin.sym} 1100 1460 0 1 {name=l45 lab=up_off_b}
N -200 1860 -20 1860 {}
N -20 1800 -20 1920 {}
N 20 1830 20 1890 {}
N 20 1860 380 1860 {}
N 380 1800 380 1920 {}
N 420 1830 420 1890 {}
N 420 1860 1100 1860 {}
N 780 1830 780 1860 {}
N 420 1950 420 1980 {}
N 1000 1860 1000 1890 {}
C {lab_wire.sym} 250 1860 0 0 {name=l46 lab=dn_in}
C {lab_wire.sym} 420 1965 0 1 {name=l47 lab=dn_off_n}
C {lab_pin.sym} 1100 1860 0 1 {name=l48 lab=dn_off}
N -200 2260 -20 2260 {}
N -20 2200 -20 2320 {}
N 20 2230 20 2290 {}
N 20 2260 380 2260 {}
N 420 2140 420 2170 {}
N 380 2200 380 2320 {}
N 420 2230 420 2290 {}
N 420 2260 1100 2260 {}
N 780 2260 780 2290 {}
N 1000 2260 1000 2290 {}
C {lab_wire.sym} 250 2260 0 0 {name=l49 lab=dnb_in}
C {lab_wire.sym} 420 2155 0 1 {name=l50 lab=dn_on_p}
C {lab_pin.sym} 1100 2260 0 1 {name=l51 lab=dn_on}
T {small load on the pfd} 110 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M10 W=3.75 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 970 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l53 lab=vdd}
T {small load on the pfd} 110 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=M11 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1150 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l55 lab=vss}
T {small load on the pfd} 110 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M12 W=3.75 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1370 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l57 lab=vdd}
T {small load on the pfd} 110 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1520 0 0 {name=M13 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1550 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 20 1520 0 1 {name=l59 lab=vss}
T {small load on the pfd} 110 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M14 W=3.75 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1770 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l61 lab=vdd}
T {small load on the pfd} 110 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=M15 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1950 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 20 1920 0 1 {name=l63 lab=vss}
T {small load on the pfd} 110 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M16 W=3.75 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2170 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 20 2200 0 1 {name=l65 lab=vdd}
T {small load on the pfd} 110 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2320 0 0 {name=M17 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2350 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 20 2320 0 1 {name=l67 lab=vss}
T {static level,
minimum size} 110 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l69 lab=vdd}
T {static level,
minimum size} 110 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 950 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 20 920 0 1 {name=l71 lab=vss}
T {ends the up pulse, sized
with the dn drivers for
equal charge} 510 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=M20 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 970 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 420 1000 0 1 {name=l73 lab=vdd}
T {static input, same size} 890 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1000 0 0 {name=M21 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1000 0 0 {name=l74 lab=run}
C {lab_pin.sym} 780 970 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 780 1000 0 1 {name=l76 lab=vdd}
T {starts the up pulse,
stacked, sized with M28
and M29 for zero net
charge at mid-window} 540 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1120 0 0 {name=M22 W=18 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1120 0 1 {name=l77 lab=vss}
T {static input at the rail} 510 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1210 0 0 {name=M23 W=18 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1210 0 0 {name=l78 lab=run}
C {lab_pin.sym} 420 1240 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 420 1210 0 1 {name=l80 lab=vss}
T {static input at the rail} 510 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1310 0 0 {name=M24 W=60 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1310 0 0 {name=l81 lab=hold}
C {lab_pin.sym} 420 1280 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 420 1310 0 1 {name=l83 lab=vdd}
T {stacked, wide so the dump
switch lets go while the
out switch turns on near
0.35 V} 540 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=M25 W=60 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1400 0 1 {name=l84 lab=vdd}
T {reopens dump ahead of out} 510 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1520 0 0 {name=M26 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1550 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 420 1520 0 1 {name=l86 lab=vss}
T {static input, same size} 820 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1520 0 0 {name=M27 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1520 0 0 {name=l87 lab=hold}
C {lab_pin.sym} 780 1550 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 780 1520 0 1 {name=l89 lab=vss}
T {static input at the rail} 510 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2110 0 0 {name=M28 W=7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 2110 0 0 {name=l90 lab=hold}
C {lab_pin.sym} 420 2080 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 420 2110 0 1 {name=l92 lab=vdd}
T {starts the dn pulse,
stacked, sized with M22
and M23 for zero net
charge at mid-window} 540 2175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2200 0 0 {name=M29 W=7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 2200 0 1 {name=l93 lab=vdd}
T {ends the dn pulse} 510 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2320 0 0 {name=M30 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 2350 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 420 2320 0 1 {name=l95 lab=vss}
T {static input, same size} 820 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 2320 0 0 {name=M31 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 2320 0 0 {name=l96 lab=hold}
C {lab_pin.sym} 780 2350 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 780 2320 0 1 {name=l98 lab=vss}
T {reopens dump ahead of out} 510 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=M32 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1770 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 420 1800 0 1 {name=l100 lab=vdd}
T {static input, same size} 890 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1800 0 0 {name=M33 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1800 0 0 {name=l101 lab=run}
C {lab_pin.sym} 780 1770 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 780 1800 0 1 {name=l103 lab=vdd}
T {stacked, wide so the dump
switch lets go while the
out switch turns on near
1.35 V} 540 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1920 0 0 {name=M34 W=5.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1920 0 1 {name=l104 lab=vss}
T {static input at the rail} 510 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2010 0 0 {name=M35 W=5.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 2010 0 0 {name=l105 lab=run}
C {lab_pin.sym} 420 2040 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 420 2010 0 1 {name=l107 lab=vss}
T {wire load} 1050 1112 0 0 0.2 0.2 {}
C {capa.sym} 1000 1120 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 1150 3 0 {name=l108 lab=vss}
T {wire load} 1050 1512 0 0 0.2 0.2 {}
C {capa.sym} 1000 1520 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 1550 3 0 {name=l109 lab=vss}
T {wire load} 1050 2312 0 0 0.2 0.2 {}
C {capa.sym} 1000 2320 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 2350 3 0 {name=l110 lab=vss}
T {wire load} 1050 1912 0 0 0.2 0.2 {}
C {capa.sym} 1000 1920 0 0 {name=Cw7 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 1950 3 0 {name=l111 lab=vss}
T {dump amplifier, n-input half} 1660 980 0 0 0.35 0.35 {}
T {dump amplifier, p-input half} 2560 980 0 0 0.35 0.35 {}
N 1940 1100 2060 1100 {}
N 2000 1100 2000 1160 {}
N 1900 1160 2000 1160 {}
N 1900 1130 1900 1190 {}
N 2100 1130 2100 1190 {}
N 2100 1160 2160 1160 {}
N 2160 1160 2160 1450 {}
N 2140 1220 2160 1220 {}
N 1900 1250 1900 1280 {}
N 2100 1250 2100 1280 {}
N 1900 1280 2100 1280 {}
N 2000 1280 2000 1310 {}
N 2900 1130 2900 1160 {}
N 2800 1160 3000 1160 {}
N 2800 1160 2800 1190 {}
N 3000 1160 3000 1190 {}
N 2800 1250 2800 1310 {}
N 2840 1340 2960 1340 {}
N 2800 1280 2900 1280 {}
N 2900 1280 2900 1340 {}
N 3000 1250 3000 1310 {}
N 3000 1280 3100 1280 {}
N 3040 1220 3060 1220 {}
N 3060 1220 3060 1280 {}
N 3100 1280 3100 1450 {}
N 2160 1450 3100 1450 {}
N 2400 1450 2400 1480 {}
N 2600 1450 2600 1480 {}
C {lab_wire.sym} 1950 1160 0 0 {name=l112 lab=amp_a}
C {lab_wire.sym} 1950 1280 0 0 {name=l113 lab=tail_n}
C {lab_wire.sym} 2850 1160 0 0 {name=l114 lab=tail_p}
C {lab_wire.sym} 2850 1280 0 0 {name=l115 lab=amp_b}
C {lab_wire.sym} 2250 1450 0 0 {name=l116 lab=dump}
T {160 uA tail, 32 units
from iref} 1700 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1340 0 0 {name=M36 W=6 L=2 nf=2 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1960 1340 0 0 {name=l117 lab=gate_n}
C {lab_pin.sym} 2000 1370 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 2000 1340 0 1 {name=l119 lab=vss}
T {lvt pair follows out up
to 1.35 V at 1.71 V} 1660 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 1220 0 0 {name=M37 W=40 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1860 1220 0 0 {name=l120 lab=out}
C {lab_pin.sym} 1900 1220 0 1 {name=l121 lab=vss}
T {wide for gm, dump within
about 10 mV of out over
the window} 2200 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 1220 0 1 {name=M38 W=40 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 1220 0 0 {name=l122 lab=vss}
T {wide lvt load, low Vsg
for less offset at 1.35 V} 1660 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 1100 0 1 {name=M39 W=80 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 1070 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1900 1100 0 0 {name=l124 lab=vdd}
T {matched to the load diode} 2200 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1100 0 0 {name=M40 W=80 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 1070 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2100 1100 0 1 {name=l126 lab=vdd}
T {160 uA tail from bias_p} 2600 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 1100 0 0 {name=M41 W=12 L=2 nf=2 mult=32 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2860 1100 0 0 {name=l127 lab=bias_p}
C {lab_pin.sym} 2900 1070 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 2900 1100 0 1 {name=l129 lab=vdd}
T {lvt pair follows out
down to 0.35 V} 2560 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 1220 0 0 {name=M42 W=80 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2760 1220 0 0 {name=l130 lab=out}
C {lab_pin.sym} 2800 1220 0 1 {name=l131 lab=vdd}
T {wide for gm, dump within
about 10 mV of out over
the window} 3120 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3020 1220 0 1 {name=M43 W=80 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3000 1220 0 0 {name=l132 lab=vdd}
T {wide lvt load, low Vgs
for less offset at 0.35 V} 2540 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2820 1340 0 1 {name=M44 W=60 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2800 1370 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 2800 1340 0 0 {name=l134 lab=vss}
T {matched to the load diode} 3120 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2980 1340 0 0 {name=M45 W=60 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3000 1370 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 3000 1340 0 1 {name=l136 lab=vss}
T {4 pF, so dump moves little
while one switch leads the other} 2300 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1510 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=4 spiceprefix=X}
C {lab_pin.sym} 2400 1540 3 0 {name=l137 lab=vss}
T {wire load} 2660 1505 0 0 0.2 0.2 {}
C {capa.sym} 2600 1510 0 0 {name=Cw8 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2600 1540 3 0 {name=l138 lab=vss}
