v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vti}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vtp}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vb}
C {ipin.sym} -400 200 0 0 {name=p6 lab=b0}
C {ipin.sym} -400 240 0 0 {name=p7 lab=b1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=b2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=ibias}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=80 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=vss}
T {cross pair, W for a fast start at ss, 125 C and band 0} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 W=80 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 1 {name=l16 lab=outn}
C {lab_pin.sym} 480 0 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 520 30 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 520 0 0 1 {name=l19 lab=vss}
T {cross pair, W for a fast start at ss, 125 C and band 0} 560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M3 W=60 L=0.5 nf=30 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=tail}
C {lab_pin.sym} -20 250 0 0 {name=l21 lab=nbias}
C {lab_pin.sym} 20 280 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l23 lab=vss}
T {tail, 30 fingers of the diode for 3 mA} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 220 0 1 {name=l24 lab=ibias}
C {lab_pin.sym} 480 250 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 520 280 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 520 250 0 1 {name=l27 lab=vss}
T {mirror diode for the 100 uA input} 560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 250 0 0 {name=C1 model=cap_mim_m3_1 W=38.6 L=38.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 220 0 0 {name=l28 lab=tail}
C {lab_pin.sym} 1000 280 0 0 {name=l29 lab=vss}
T {tail shaping, 3 pF, the pulse stops sharpening above this} 1040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 470 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 0 530 0 0 {name=l31 lab=nbias}
C {lab_pin.sym} -20 500 0 0 {name=l32 lab=vss}
T {100k with C2 filters diode noise off the tail gate} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 500 0 0 {name=C2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} 500 530 0 0 {name=l34 lab=vss}
T {5 pF, pole near 300 kHz} 540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C3 model=cap_mim_m3_1 W=37 L=37 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 0 830 0 0 {name=l36 lab=gmp}
T {coupling, 6 times the varactor Cmax} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 0 1000 0 0 {name=C4 model=cap_var_lvt W=2 L=0.18 VM=11 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l37 lab=gmp}
C {lab_pin.sym} 0 1030 0 0 {name=l38 lab=vti}
C {lab_pin.sym} -40 1020 0 0 {name=l39 lab=vss}
T {VM applies twice (VM and m), so 121 units, wide for drift margin} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1000 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 970 0 0 {name=l40 lab=gmp}
C {lab_pin.sym} 500 1030 0 0 {name=l41 lab=vb}
C {lab_pin.sym} 480 1000 0 0 {name=l42 lab=vss}
T {gate bias at vb, 100k adds little tank loss} 540 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1250 0 0 {name=C9 model=cap_mim_m3_1 W=46 L=46 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 0 1280 0 0 {name=l44 lab=gpp}
T {coupling, 6 times the varactor Cmax} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 0 1450 0 0 {name=C10 model=cap_var_lvt W=2.15 L=0.18 VM=13 spiceprefix=X}
C {lab_pin.sym} 0 1420 0 0 {name=l45 lab=gpp}
C {lab_pin.sym} 0 1480 0 0 {name=l46 lab=vtp}
C {lab_pin.sym} -40 1470 0 0 {name=l47 lab=vss}
T {VM applies twice (VM and m), so 169 units, Kvp near 245 MHz/V} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1450 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 1420 0 0 {name=l48 lab=gpp}
C {lab_pin.sym} 500 1480 0 0 {name=l49 lab=vb}
C {lab_pin.sym} 480 1450 0 0 {name=l50 lab=vss}
T {gate bias at vb, 100k adds little tank loss} 540 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=C6 model=cap_mim_m3_1 W=37 L=37 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 1000 830 0 0 {name=l52 lab=gmn}
T {coupling, 6 times the varactor Cmax} 1040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1000 1000 0 0 {name=C7 model=cap_var_lvt W=2 L=0.18 VM=11 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l53 lab=gmn}
C {lab_pin.sym} 1000 1030 0 0 {name=l54 lab=vti}
C {lab_pin.sym} 960 1020 0 0 {name=l55 lab=vss}
T {VM applies twice (VM and m), so 121 units, wide for drift margin} 1040 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1000 0 0 {name=R4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 970 0 0 {name=l56 lab=gmn}
C {lab_pin.sym} 1500 1030 0 0 {name=l57 lab=vb}
C {lab_pin.sym} 1480 1000 0 0 {name=l58 lab=vss}
T {gate bias at vb, 100k adds little tank loss} 1540 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1250 0 0 {name=C12 model=cap_mim_m3_1 W=46 L=46 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1220 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 1000 1280 0 0 {name=l60 lab=gpn}
T {coupling, 6 times the varactor Cmax} 1040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1000 1450 0 0 {name=C13 model=cap_var_lvt W=2.15 L=0.18 VM=13 spiceprefix=X}
C {lab_pin.sym} 1000 1420 0 0 {name=l61 lab=gpn}
C {lab_pin.sym} 1000 1480 0 0 {name=l62 lab=vtp}
C {lab_pin.sym} 960 1470 0 0 {name=l63 lab=vss}
T {VM applies twice (VM and m), so 169 units, Kvp near 245 MHz/V} 1040 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1450 0 0 {name=R5 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1420 0 0 {name=l64 lab=gpn}
C {lab_pin.sym} 1500 1480 0 0 {name=l65 lab=vb}
C {lab_pin.sym} 1480 1450 0 0 {name=l66 lab=vss}
T {gate bias at vb, 100k adds little tank loss} 1540 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1830 0 1 {name=l67 lab=bn0}
C {lab_pin.sym} -20 1800 0 0 {name=l68 lab=b0}
C {lab_pin.sym} 20 1770 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l70 lab=vdd}
T {bit inverter, wide to hold its output against tank ripple through the switch} 60 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1950 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1920 0 1 {name=l71 lab=bn0}
C {lab_pin.sym} -20 1950 0 0 {name=l72 lab=b0}
C {lab_pin.sym} 20 1980 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 20 1950 0 1 {name=l74 lab=vss}
T {bit inverter, wide to hold its output against tank ripple through the switch} 60 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2150 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2180 0 1 {name=l75 lab=hold0}
C {lab_pin.sym} -20 2150 0 0 {name=l76 lab=bn0}
C {lab_pin.sym} 20 2120 0 1 {name=l77 lab=vb}
C {lab_pin.sym} 20 2150 0 1 {name=l78 lab=vdd}
T {holds an open bank node at vb, off while its switch is on} 60 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1800 0 0 {name=C15 model=cap_mim_m3_1 W=6.68 L=6.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 1770 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 500 1830 0 0 {name=l80 lab=sp0}
T {bank LSB, about 41 MHz} 540 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1950 0 0 {name=M8 W=20 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1920 0 1 {name=l81 lab=sp0}
C {lab_pin.sym} 480 1950 0 0 {name=l82 lab=bn0}
C {lab_pin.sym} 520 1980 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 520 1950 0 1 {name=l84 lab=vss}
T {switch, Q near 30 with its capacitor} 560 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 2150 0 0 {name=R6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 2120 0 0 {name=l85 lab=hold0}
C {lab_pin.sym} 900 2180 0 0 {name=l86 lab=sp0}
C {lab_pin.sym} 880 2150 0 0 {name=l87 lab=vss}
T {isolates the bank node from the pull-up} 940 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1800 0 0 {name=C16 model=cap_mim_m3_1 W=6.68 L=6.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 1770 0 0 {name=l88 lab=outn}
C {lab_pin.sym} 1300 1830 0 0 {name=l89 lab=sn0}
T {bank LSB, about 41 MHz} 1340 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1950 0 0 {name=M9 W=20 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1920 0 1 {name=l90 lab=sn0}
C {lab_pin.sym} 1280 1950 0 0 {name=l91 lab=bn0}
C {lab_pin.sym} 1320 1980 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1320 1950 0 1 {name=l93 lab=vss}
T {switch, Q near 30 with its capacitor} 1360 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 2150 0 0 {name=R7 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 2120 0 0 {name=l94 lab=hold0}
C {lab_pin.sym} 1700 2180 0 0 {name=l95 lab=sn0}
C {lab_pin.sym} 1680 2150 0 0 {name=l96 lab=vss}
T {isolates the bank node from the pull-up} 1740 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M10 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2430 0 1 {name=l97 lab=bn1}
C {lab_pin.sym} -20 2400 0 0 {name=l98 lab=b1}
C {lab_pin.sym} 20 2370 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l100 lab=vdd}
T {bit inverter, wide to hold its output against tank ripple through the switch} 60 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2550 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2520 0 1 {name=l101 lab=bn1}
C {lab_pin.sym} -20 2550 0 0 {name=l102 lab=b1}
C {lab_pin.sym} 20 2580 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 20 2550 0 1 {name=l104 lab=vss}
T {bit inverter, wide to hold its output against tank ripple through the switch} 60 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2750 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2780 0 1 {name=l105 lab=hold1}
C {lab_pin.sym} -20 2750 0 0 {name=l106 lab=bn1}
C {lab_pin.sym} 20 2720 0 1 {name=l107 lab=vb}
C {lab_pin.sym} 20 2750 0 1 {name=l108 lab=vdd}
T {holds an open bank node at vb, off while its switch is on} 60 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2400 0 0 {name=C17 model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 2370 0 0 {name=l109 lab=outp}
C {lab_pin.sym} 500 2430 0 0 {name=l110 lab=sp1}
T {bank bit 1} 540 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2550 0 0 {name=M13 W=40 L=0.15 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 2520 0 1 {name=l111 lab=sp1}
C {lab_pin.sym} 480 2550 0 0 {name=l112 lab=bn1}
C {lab_pin.sym} 520 2580 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 520 2550 0 1 {name=l114 lab=vss}
T {switch, Q near 30 with its capacitor} 560 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 2750 0 0 {name=R8 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 2720 0 0 {name=l115 lab=hold1}
C {lab_pin.sym} 900 2780 0 0 {name=l116 lab=sp1}
C {lab_pin.sym} 880 2750 0 0 {name=l117 lab=vss}
T {isolates the bank node from the pull-up} 940 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2400 0 0 {name=C18 model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 0 {name=l118 lab=outn}
C {lab_pin.sym} 1300 2430 0 0 {name=l119 lab=sn1}
T {bank bit 1} 1340 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2550 0 0 {name=M14 W=40 L=0.15 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 2520 0 1 {name=l120 lab=sn1}
C {lab_pin.sym} 1280 2550 0 0 {name=l121 lab=bn1}
C {lab_pin.sym} 1320 2580 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1320 2550 0 1 {name=l123 lab=vss}
T {switch, Q near 30 with its capacitor} 1360 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 2750 0 0 {name=R9 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 2720 0 0 {name=l124 lab=hold1}
C {lab_pin.sym} 1700 2780 0 0 {name=l125 lab=sn1}
C {lab_pin.sym} 1680 2750 0 0 {name=l126 lab=vss}
T {isolates the bank node from the pull-up} 1740 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=M15 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3030 0 1 {name=l127 lab=bn2}
C {lab_pin.sym} -20 3000 0 0 {name=l128 lab=b2}
C {lab_pin.sym} 20 2970 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 20 3000 0 1 {name=l130 lab=vdd}
T {bit inverter, wide to hold its output against tank ripple through the switch} 60 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3150 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3120 0 1 {name=l131 lab=bn2}
C {lab_pin.sym} -20 3150 0 0 {name=l132 lab=b2}
C {lab_pin.sym} 20 3180 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 20 3150 0 1 {name=l134 lab=vss}
T {bit inverter, wide to hold its output against tank ripple through the switch} 60 3130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3350 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3380 0 1 {name=l135 lab=hold2}
C {lab_pin.sym} -20 3350 0 0 {name=l136 lab=bn2}
C {lab_pin.sym} 20 3320 0 1 {name=l137 lab=vb}
C {lab_pin.sym} 20 3350 0 1 {name=l138 lab=vdd}
T {holds an open bank node at vb, off while its switch is on} 60 3330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 3000 0 0 {name=C19 model=cap_mim_m3_1 W=13.42 L=13.42 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 2970 0 0 {name=l139 lab=outp}
C {lab_pin.sym} 500 3030 0 0 {name=l140 lab=sp2}
T {bank MSB} 540 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 3150 0 0 {name=M18 W=80 L=0.15 nf=11 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 3120 0 1 {name=l141 lab=sp2}
C {lab_pin.sym} 480 3150 0 0 {name=l142 lab=bn2}
C {lab_pin.sym} 520 3180 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 520 3150 0 1 {name=l144 lab=vss}
T {switch, Q near 30 with its capacitor} 560 3130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 3350 0 0 {name=R10 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 3320 0 0 {name=l145 lab=hold2}
C {lab_pin.sym} 900 3380 0 0 {name=l146 lab=sp2}
C {lab_pin.sym} 880 3350 0 0 {name=l147 lab=vss}
T {isolates the bank node from the pull-up} 940 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 3000 0 0 {name=C20 model=cap_mim_m3_1 W=13.42 L=13.42 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 2970 0 0 {name=l148 lab=outn}
C {lab_pin.sym} 1300 3030 0 0 {name=l149 lab=sn2}
T {bank MSB} 1340 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 3150 0 0 {name=M19 W=80 L=0.15 nf=11 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 3120 0 1 {name=l150 lab=sn2}
C {lab_pin.sym} 1280 3150 0 0 {name=l151 lab=bn2}
C {lab_pin.sym} 1320 3180 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 1320 3150 0 1 {name=l153 lab=vss}
T {switch, Q near 30 with its capacitor} 1360 3130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 3350 0 0 {name=R11 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 3320 0 0 {name=l154 lab=hold2}
C {lab_pin.sym} 1700 3380 0 0 {name=l155 lab=sn2}
C {lab_pin.sym} 1680 3350 0 0 {name=l156 lab=vss}
T {isolates the bank node from the pull-up} 1740 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 500 0 0 {name=C21 model=cap_mim_m3_1 W=24.33 L=24.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l157 lab=outp}
C {lab_pin.sym} 1000 530 0 0 {name=l158 lab=vss}
T {fixed tank capacitance, centres the range} 1040 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 500 0 0 {name=C22 model=cap_mim_m3_1 W=24.33 L=24.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 470 0 0 {name=l159 lab=outn}
C {lab_pin.sym} 1400 530 0 0 {name=l160 lab=vss}
T {fixed tank capacitance, centres the range} 1440 490 0 0 0.2 0.2 {}
C {capa.sym} 1500 0 0 0 {name=Cw1 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 -30 0 0 {name=l161 lab=outp}
C {lab_pin.sym} 1500 30 0 0 {name=l162 lab=vss}
T {wire load} 1530 -10 0 0 0.2 0.2 {}
C {capa.sym} 1800 0 0 0 {name=Cw2 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 -30 0 0 {name=l163 lab=outn}
C {lab_pin.sym} 1800 30 0 0 {name=l164 lab=vss}
T {wire load} 1830 -10 0 0 0.2 0.2 {}
C {capa.sym} 1500 250 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 220 0 0 {name=l165 lab=tail}
C {lab_pin.sym} 1500 280 0 0 {name=l166 lab=vss}
T {wire load} 1530 240 0 0 0.2 0.2 {}
C {capa.sym} 1800 250 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 220 0 0 {name=l167 lab=nbias}
C {lab_pin.sym} 1800 280 0 0 {name=l168 lab=vss}
T {wire load} 1830 240 0 0 0.2 0.2 {}
C {capa.sym} 2100 1800 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 1770 0 0 {name=l169 lab=bn0}
C {lab_pin.sym} 2100 1830 0 0 {name=l170 lab=vss}
T {wire load} 2130 1790 0 0 0.2 0.2 {}
C {capa.sym} 2100 2400 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 2370 0 0 {name=l171 lab=bn1}
C {lab_pin.sym} 2100 2430 0 0 {name=l172 lab=vss}
T {wire load} 2130 2390 0 0 0.2 0.2 {}
C {capa.sym} 2100 3000 0 0 {name=Cw7 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 2970 0 0 {name=l173 lab=bn2}
C {lab_pin.sym} 2100 3030 0 0 {name=l174 lab=vss}
T {wire load} 2130 2990 0 0 0.2 0.2 {}
