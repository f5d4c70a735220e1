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
T {100 uA into the p diode,
four times M1 to halve the
mismatch of M2 and M3, which
sets most of the up-down
mismatch} 1030 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 280 0 0 {name=M2 W=6 L=2 nf=2 mult=20 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 310 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 920 280 0 1 {name=l10 lab=vss}
T {cascode, same drain level
as M1, 80 um for M46's
current density} 1030 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 190 0 0 {name=M47 W=80 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 190 0 1 {name=l11 lab=vss}
T {p diode, 20 units
like M2} 1030 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=M3 W=12 L=2 nf=2 mult=20 model=pfet_01v8 spiceprefix=X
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
T {12.1 um, 0.8% over the
sink's units, centres up
on down at mid-window
over process and
temperature} 2510 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 145 0 0 {name=M4 W=12.1 L=2 nf=2 mult=16 model=pfet_01v8 spiceprefix=X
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
T {every switch gate has its own driver of the same form, so the out and dump gates of a pair move as mirror images at both ends of a pulse and its charge is the current times the pfd's pulse width, whatever the thresholds} -200 740 0 0 0.2 0.2 {}
N -200 860 -20 860 {}
N -20 800 -20 920 {}
N 20 830 20 890 {}
N 20 860 200 860 {}
C {lab_pin.sym} 200 860 0 1 {name=l39 lab=run}
N -200 1060 -20 1060 {}
N -20 1000 -20 1120 {}
N 20 1030 20 1090 {}
N 20 1060 380 1060 {}
N 420 940 420 970 {}
N 380 1000 380 1120 {}
N 420 1030 420 1090 {}
N 420 1060 1100 1060 {}
N 780 1030 780 1060 {}
N 780 1060 780 1090 {}
N 420 1150 420 1180 {}
N 1000 1060 1000 1090 {}
C {lab_wire.sym} 250 1060 0 0 {name=l40 lab=up_in}
C {lab_wire.sym} 420 955 0 1 {name=l139 lab=up_on_b_p}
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
N 780 1430 780 1460 {}
N 780 1460 780 1490 {}
N 420 1550 420 1580 {}
N 1000 1460 1000 1490 {}
C {lab_wire.sym} 250 1460 0 0 {name=l43 lab=upb_in}
C {lab_wire.sym} 420 1355 0 1 {name=l44 lab=up_off_b_p}
C {lab_wire.sym} 420 1565 0 1 {name=l140 lab=up_off_b_n}
C {lab_pin.sym} 1100 1460 0 1 {name=l45 lab=up_off_b}
N -200 1860 -20 1860 {}
N -20 1800 -20 1920 {}
N 20 1830 20 1890 {}
N 20 1860 380 1860 {}
N 420 1740 420 1770 {}
N 380 1800 380 1920 {}
N 420 1830 420 1890 {}
N 420 1860 1100 1860 {}
N 780 1830 780 1860 {}
N 780 1860 780 1890 {}
N 420 1950 420 1980 {}
N 1000 1860 1000 1890 {}
C {lab_wire.sym} 250 1860 0 0 {name=l46 lab=dn_in}
C {lab_wire.sym} 420 1755 0 1 {name=l141 lab=dn_off_p}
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
N 780 2230 780 2260 {}
N 780 2260 780 2290 {}
N 420 2350 420 2380 {}
N 1000 2260 1000 2290 {}
C {lab_wire.sym} 250 2260 0 0 {name=l49 lab=dnb_in}
C {lab_wire.sym} 420 2155 0 1 {name=l50 lab=dn_on_p}
C {lab_wire.sym} 420 2365 0 1 {name=l142 lab=dn_on_n}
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
T {header, off while held} 510 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 910 0 0 {name=M20 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 910 0 0 {name=l72 lab=hold}
C {lab_pin.sym} 420 880 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 420 910 0 1 {name=l74 lab=vdd}
T {12 um over 6 um stacks
for the 16 um p switch} 510 985 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=M21 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1000 0 1 {name=l75 lab=vdd}
T {half the p stack} 510 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1120 0 0 {name=M22 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1120 0 1 {name=l76 lab=vss}
T {footer, off while held} 510 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1210 0 0 {name=M23 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1210 0 0 {name=l78 lab=run}
C {lab_pin.sym} 420 1240 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 420 1210 0 1 {name=l80 lab=vss}
T {header, as M20} 510 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1310 0 0 {name=M24 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1310 0 0 {name=l81 lab=hold}
C {lab_pin.sym} 420 1280 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 420 1310 0 1 {name=l83 lab=vdd}
T {as M21, so the two gates
of the pair move as
mirror images} 510 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=M25 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1400 0 1 {name=l84 lab=vdd}
T {as M22} 510 1505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1520 0 0 {name=M26 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1520 0 1 {name=l85 lab=vss}
T {footer, as M23} 510 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1610 0 0 {name=M27 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1610 0 0 {name=l86 lab=run}
C {lab_pin.sym} 420 1640 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 420 1610 0 1 {name=l88 lab=vss}
T {header, as M32} 510 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2110 0 0 {name=M28 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 2110 0 0 {name=l90 lab=hold}
C {lab_pin.sym} 420 2080 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 420 2110 0 1 {name=l92 lab=vdd}
T {as M33, so the two gates
of the pair move as
mirror images} 510 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2200 0 0 {name=M29 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 2200 0 1 {name=l93 lab=vdd}
T {as M34} 510 2305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2320 0 0 {name=M30 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 2320 0 1 {name=l94 lab=vss}
T {footer, as M35} 510 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2410 0 0 {name=M31 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 2410 0 0 {name=l95 lab=run}
C {lab_pin.sym} 420 2440 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 420 2410 0 1 {name=l97 lab=vss}
T {header, off while held} 510 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1710 0 0 {name=M32 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1710 0 0 {name=l98 lab=hold}
C {lab_pin.sym} 420 1680 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 420 1710 0 1 {name=l100 lab=vdd}
T {6 um over 3 um stacks
for the 6 um n switch} 510 1785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=M33 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1800 0 1 {name=l101 lab=vdd}
T {half the p stack} 510 1905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1920 0 0 {name=M34 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1920 0 1 {name=l102 lab=vss}
T {footer, off while held} 510 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2010 0 0 {name=M35 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 2010 0 0 {name=l103 lab=run}
C {lab_pin.sym} 420 2040 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 420 2010 0 1 {name=l105 lab=vss}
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
T {8 plates, about 8 pF, hold dump
within a few mV through a 200 ps
single-pump interval} 2300 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1510 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=8 spiceprefix=X}
C {lab_pin.sym} 2400 1540 3 0 {name=l137 lab=vss}
T {wire load} 2660 1505 0 0 0.2 0.2 {}
C {capa.sym} 2600 1510 0 0 {name=Cw8 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2600 1540 3 0 {name=l138 lab=vss}
T {clamp, holds the out
switch off while held} 890 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1000 0 0 {name=M49 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1000 0 0 {name=l143 lab=run}
C {lab_pin.sym} 780 970 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 780 1000 0 1 {name=l145 lab=vdd}
T {dummy clamp, tied off,
so up_on_b carries the
load of up_off_b} 820 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1120 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1120 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 780 1150 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 780 1120 0 1 {name=l148 lab=vss}
T {clamp, holds the dump
switch on while held} 820 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1520 0 0 {name=M51 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1520 0 0 {name=l149 lab=hold}
C {lab_pin.sym} 780 1550 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 780 1520 0 1 {name=l151 lab=vss}
T {dummy clamp, tied off,
so up_off_b carries the
load of up_on_b} 890 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1400 0 0 {name=M52 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1400 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 780 1370 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 780 1400 0 1 {name=l154 lab=vdd}
T {clamp, holds the out
switch off while held} 820 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 2320 0 0 {name=M53 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 2320 0 0 {name=l155 lab=hold}
C {lab_pin.sym} 780 2350 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 780 2320 0 1 {name=l157 lab=vss}
T {dummy clamp, tied off,
so dn_on carries the
load of dn_off} 890 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 2200 0 0 {name=M54 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 2200 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 780 2170 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 780 2200 0 1 {name=l160 lab=vdd}
T {clamp, holds the dump
switch on while held} 890 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1800 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1800 0 0 {name=l161 lab=run}
C {lab_pin.sym} 780 1770 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 780 1800 0 1 {name=l163 lab=vdd}
T {dummy clamp, tied off,
so dn_off carries the
load of dn_on} 820 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1920 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1920 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 780 1950 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 780 1920 0 1 {name=l166 lab=vss}
T {dump offset loop} 1300 1760 0 0 0.35 0.35 {}
T {the followers' gain error leaves dump 5 to 10 mV off out at the window's ends, and a switch in triode carries that offset into out at every switch-over} 1300 1800 0 0 0.2 0.2 {}
T {the folded cascode has both input pairs so that it works over the whole window, integrates on C4 and trims dump to within about 1 mV through M75} 1300 1825 0 0 0.2 0.2 {}
N 1400 1960 1400 2060 {}
N 1360 2090 1340 2090 {}
N 1340 2090 1340 2010 {}
N 1340 2010 1400 2010 {}
N 1400 2280 1400 2380 {}
N 1360 2250 1340 2250 {}
N 1340 2250 1340 2330 {}
N 1340 2330 1400 2330 {}
C {lab_wire.sym} 1370 2010 0 0 {name=l167 lab=vbn_c}
C {lab_wire.sym} 1370 2330 0 0 {name=l168 lab=vbp_c}
N 2000 1960 2000 2030 {}
N 2000 2000 2400 2000 {}
N 2400 2000 2400 2040 {}
N 2000 2090 2000 2370 {}
N 2000 2250 1840 2250 {}
N 1840 2250 1840 2530 {}
N 1840 2530 1960 2530 {}
N 2000 2430 2000 2500 {}
N 2000 2470 2400 2470 {}
N 2400 2430 2400 2470 {}
N 2400 2100 2900 2100 {}
N 2650 2100 2650 2130 {}
N 2650 2330 2650 2370 {}
N 2400 2370 2900 2370 {}
N 2900 2040 2900 2000 {}
N 2900 2000 3300 2000 {}
N 3300 1960 3300 2030 {}
N 3300 2090 3300 2370 {}
N 3300 2250 3500 2250 {}
N 3500 2250 3630 2250 {}
N 2900 2430 2900 2470 {}
N 2900 2470 3300 2470 {}
N 3300 2430 3300 2500 {}
N 3670 2280 3670 2360 {}
N 3670 2320 3800 2320 {}
C {lab_wire.sym} 2200 2000 0 0 {name=l169 lab=p1}
C {lab_wire.sym} 3100 2000 0 0 {name=l170 lab=p2}
C {lab_wire.sym} 1920 2250 0 0 {name=l171 lab=q1}
C {lab_wire.sym} 3400 2250 0 0 {name=l172 lab=z}
C {lab_wire.sym} 2200 2470 0 0 {name=l173 lab=n1}
C {lab_wire.sym} 3100 2470 0 0 {name=l174 lab=n2}
C {lab_wire.sym} 2620 2100 0 0 {name=l175 lab=slow_tail_n}
C {lab_wire.sym} 2620 2370 0 0 {name=l176 lab=slow_tail_p}
C {lab_pin.sym} 3800 2320 0 1 {name=l177 lab=dump}
T {4 units, 20 uA tail} 2780 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2630 2160 0 0 {name=M57 W=6 L=2 nf=2 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2610 2160 0 0 {name=l178 lab=gate_n}
C {lab_pin.sym} 2650 2190 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2650 2160 0 1 {name=l180 lab=vss}
T {4 units, 20 uA tail} 2780 2285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2630 2300 0 0 {name=M58 W=12 L=2 nf=2 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2610 2300 0 0 {name=l181 lab=bias_p}
C {lab_pin.sym} 2650 2270 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 2650 2300 0 1 {name=l183 lab=vdd}
T {n pair as M37 and M38,
covers the upper window} 2530 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 2070 0 0 {name=M59 W=40 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2360 2070 0 0 {name=l184 lab=dump}
C {lab_pin.sym} 2400 2070 0 1 {name=l185 lab=vss}
T {matched to M59} 3010 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 2070 0 1 {name=M60 W=40 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2940 2070 0 1 {name=l186 lab=out}
C {lab_pin.sym} 2900 2070 0 0 {name=l187 lab=vss}
T {p pair as M42 and M43,
covers the lower window} 2530 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 2400 0 0 {name=M61 W=80 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2360 2400 0 0 {name=l188 lab=dump}
C {lab_pin.sym} 2400 2400 0 1 {name=l189 lab=vdd}
T {matched to M61} 3010 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 2400 0 1 {name=M62 W=80 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2940 2400 0 1 {name=l190 lab=out}
C {lab_pin.sym} 2900 2400 0 0 {name=l191 lab=vdd}
T {6 units, 30 uA, 10 uA to
the pair and 20 uA folded} 2130 1905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1930 0 0 {name=M63 W=12 L=2 nf=2 mult=6 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1960 1930 0 0 {name=l192 lab=bias_p}
C {lab_pin.sym} 2000 1900 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2000 1930 0 1 {name=l194 lab=vdd}
T {matched to M63} 3430 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3280 1930 0 0 {name=M64 W=12 L=2 nf=2 mult=6 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3260 1930 0 0 {name=l195 lab=bias_p}
C {lab_pin.sym} 3300 1900 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 3300 1930 0 1 {name=l197 lab=vdd}
T {p cascode of the fold} 2130 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 2060 0 0 {name=M65 W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1960 2060 0 0 {name=l198 lab=vbp_c}
C {lab_pin.sym} 2000 2060 0 1 {name=l199 lab=vdd}
T {matched to M65,
drives z} 3430 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3280 2060 0 0 {name=M66 W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3260 2060 0 0 {name=l200 lab=vbp_c}
C {lab_pin.sym} 3300 2060 0 1 {name=l201 lab=vdd}
T {n cascode of the fold} 2130 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 2400 0 0 {name=M67 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1960 2400 0 0 {name=l202 lab=vbn_c}
C {lab_pin.sym} 2000 2400 0 1 {name=l203 lab=vss}
T {matched to M67} 3430 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 2400 0 0 {name=M68 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3260 2400 0 0 {name=l204 lab=vbn_c}
C {lab_pin.sym} 3300 2400 0 1 {name=l205 lab=vss}
T {6 units, sinks the fold's
20 uA and the p pair's
10 uA} 2130 2515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 2530 0 0 {name=M69 W=6 L=2 nf=2 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 2560 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 2000 2530 0 1 {name=l207 lab=vss}
T {matched to M69} 3430 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 2530 0 0 {name=M70 W=6 L=2 nf=2 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3260 2530 0 0 {name=l208 lab=q1}
C {lab_pin.sym} 3300 2560 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 3300 2530 0 1 {name=l210 lab=vss}
T {one unit, 5 uA into
the vbn_c diode} 1530 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1930 0 0 {name=M71 W=12 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 1930 0 0 {name=l211 lab=bias_p}
C {lab_pin.sym} 1400 1900 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} 1400 1930 0 1 {name=l213 lab=vdd}
T {weak diode sets vbn_c
for the n cascodes} 1530 2075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2090 0 0 {name=M72 W=0.84 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1400 2120 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 1400 2090 0 1 {name=l215 lab=vss}
T {one unit, 5 uA out of
the vbp_c diode} 1530 2395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2410 0 0 {name=M73 W=6 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 2410 0 0 {name=l216 lab=gate_n}
C {lab_pin.sym} 1400 2440 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1400 2410 0 1 {name=l218 lab=vss}
T {weak diode sets vbp_c
for the p cascodes} 1530 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2250 0 0 {name=M74 W=3 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1400 2220 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1400 2250 0 1 {name=l220 lab=vdd}
T {common-source output,
trims dump} 3700 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3650 2250 0 0 {name=M75 W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3670 2220 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 3670 2250 0 1 {name=l222 lab=vdd}
T {10 units, 50 uA bias
for M75} 3700 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3650 2390 0 0 {name=M76 W=6 L=2 nf=2 mult=10 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3630 2390 0 0 {name=l223 lab=gate_n}
C {lab_pin.sym} 3670 2420 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 3670 2390 0 1 {name=l225 lab=vss}
T {about 2 pF, the loop
integrates on it} 3420 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 2220 2 0 {name=C4 model=cap_mim_m3_1 W=31.62 L=31.62 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 2190 0 1 {name=l226 lab=vdd}
