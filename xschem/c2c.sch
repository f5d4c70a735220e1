v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {opin.sym} -400 120 0 0 {name=p4 lab=outb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {10x the inverter gate} -60 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=gp}
T {matches C1} 220 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -400 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 -430 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 280 -370 0 0 {name=l4 lab=gn}
T {long, self-bias at the trip point} 500 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 -400 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -430 0 0 {name=l5 lab=xn}
C {lab_pin.sym} 560 -370 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 540 -400 0 0 {name=l7 lab=vss}
T {matches R1} 780 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 -400 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -430 0 0 {name=l8 lab=xp}
C {lab_pin.sym} 840 -370 0 0 {name=l9 lab=gn}
C {lab_pin.sym} 820 -400 0 0 {name=l10 lab=vss}
T {2x the nfet, trip near vdd/2} -60 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l12 lab=xn}
C {lab_pin.sym} 20 -100 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=gp}
T {small, sets gain and crowbar current} -60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 70 0 1 {name=l15 lab=xn}
C {lab_pin.sym} 20 130 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=gp}
T {matches M1} 220 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -100 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 -130 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 300 -70 0 1 {name=l20 lab=xp}
C {lab_pin.sym} 300 -100 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 260 -100 0 0 {name=l22 lab=gn}
T {matches M2} 220 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 100 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 70 0 1 {name=l23 lab=xp}
C {lab_pin.sym} 300 130 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 300 100 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 260 100 0 0 {name=l26 lab=gn}
T {weak, keeps xn and xp opposite} 500 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -100 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -130 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 580 -70 0 1 {name=l28 lab=xp}
C {lab_pin.sym} 580 -100 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 540 -100 0 0 {name=l30 lab=xn}
T {weak, keeps xn and xp opposite} 500 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 100 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 70 0 1 {name=l31 lab=xp}
C {lab_pin.sym} 580 130 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 580 100 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 540 100 0 0 {name=l34 lab=xn}
T {matches M5} 780 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -100 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -130 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 860 -70 0 1 {name=l36 lab=xn}
C {lab_pin.sym} 860 -100 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 820 -100 0 0 {name=l38 lab=xp}
T {matches M6} 780 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 70 0 1 {name=l39 lab=xn}
C {lab_pin.sym} 860 130 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 860 100 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l42 lab=xp}
T {sharpens edges into the driver} 1060 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -100 0 0 {name=M9 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 -130 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1140 -70 0 1 {name=l44 lab=yp}
C {lab_pin.sym} 1140 -100 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1100 -100 0 0 {name=l46 lab=xn}
T {same ratio as the front end} 1060 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 100 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 70 0 1 {name=l47 lab=yp}
C {lab_pin.sym} 1140 130 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1140 100 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1100 100 0 0 {name=l50 lab=xn}
T {matches M9} 1340 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=M11 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -130 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1420 -70 0 1 {name=l52 lab=yn}
C {lab_pin.sym} 1420 -100 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1380 -100 0 0 {name=l54 lab=xp}
T {matches M10} 1340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 70 0 1 {name=l55 lab=yn}
C {lab_pin.sym} 1420 130 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1380 100 0 0 {name=l58 lab=xp}
T {2.5x the nfet, centres the duty} 1620 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -100 0 0 {name=M13 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -130 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1700 -70 0 1 {name=l60 lab=out}
C {lab_pin.sym} 1700 -100 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1660 -100 0 0 {name=l62 lab=yn}
T {drives 20 fF and the next gate} 1620 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 100 0 0 {name=M14 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 70 0 1 {name=l63 lab=out}
C {lab_pin.sym} 1700 130 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1700 100 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1660 100 0 0 {name=l66 lab=yn}
T {matches M13} 1900 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -100 0 0 {name=M15 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 -130 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1980 -70 0 1 {name=l68 lab=outb}
C {lab_pin.sym} 1980 -100 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1940 -100 0 0 {name=l70 lab=yp}
T {matches M14} 1900 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 100 0 0 {name=M16 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 70 0 1 {name=l71 lab=outb}
C {lab_pin.sym} 1980 130 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1980 100 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1940 100 0 0 {name=l74 lab=yp}
T {wire load} 2210 -470 0 0 0.2 0.2 {}
C {capa.sym} 2240 -400 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2240 -430 0 0 {name=l75 lab=gp}
C {lab_pin.sym} 2240 -370 0 0 {name=l76 lab=vss}
T {wire load} 2420 -470 0 0 0.2 0.2 {}
C {capa.sym} 2450 -400 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2450 -430 0 0 {name=l77 lab=gn}
C {lab_pin.sym} 2450 -370 0 0 {name=l78 lab=vss}
T {wire load} 2630 -470 0 0 0.2 0.2 {}
C {capa.sym} 2660 -400 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2660 -430 0 0 {name=l79 lab=xn}
C {lab_pin.sym} 2660 -370 0 0 {name=l80 lab=vss}
T {wire load} 2840 -470 0 0 0.2 0.2 {}
C {capa.sym} 2870 -400 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2870 -430 0 0 {name=l81 lab=xp}
C {lab_pin.sym} 2870 -370 0 0 {name=l82 lab=vss}
T {wire load} 3050 -470 0 0 0.2 0.2 {}
C {capa.sym} 3080 -400 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 3080 -430 0 0 {name=l83 lab=yn}
C {lab_pin.sym} 3080 -370 0 0 {name=l84 lab=vss}
T {wire load} 3260 -470 0 0 0.2 0.2 {}
C {capa.sym} 3290 -400 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 3290 -430 0 0 {name=l85 lab=yp}
C {lab_pin.sym} 3290 -370 0 0 {name=l86 lab=vss}
T {wire load} 3470 -470 0 0 0.2 0.2 {}
C {capa.sym} 3500 -400 0 0 {name=Cw7 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 3500 -430 0 0 {name=l87 lab=out}
C {lab_pin.sym} 3500 -370 0 0 {name=l88 lab=vss}
T {wire load} 3680 -470 0 0 0.2 0.2 {}
C {capa.sym} 3710 -400 0 0 {name=Cw8 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 3710 -430 0 0 {name=l89 lab=outb}
C {lab_pin.sym} 3710 -370 0 0 {name=l90 lab=vss}
