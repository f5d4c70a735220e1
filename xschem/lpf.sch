v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vtp}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vti}
C {opin.sym} 0 80 0 0 {name=p3 lab=vb}
C {ipin.sym} 0 120 0 0 {name=p4 lab=preset}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=1.41 L=14.45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=vp0}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=vtp}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=vss}
T {R 3.6k, same width as the pump reference resistor in bias} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 0 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l4 lab=vtp}
C {lab_pin.sym} 620 30 0 0 {name=l5 lab=vss}
T {about 1 pF, pole with R1 and the varactor load} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=16 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l6 lab=vti}
C {lab_pin.sym} 1040 30 0 0 {name=l7 lab=vss}
T {20 pF in 16 plates} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 -30 0 1 {name=l8 lab=vti}
C {lab_pin.sym} 1480 30 0 1 {name=l9 lab=vi0}
C {lab_pin.sym} 1480 0 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1440 0 0 0 {name=l11 lab=preset}
T {preset switch, wide so the buffer and not the switch sets C1 settling} 1520 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=M2 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 -30 0 1 {name=l12 lab=vti}
C {lab_pin.sym} 1900 30 0 1 {name=l13 lab=vi0}
C {lab_pin.sym} 1900 0 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1860 0 0 0 {name=l15 lab=presetb}
T {twice M1 for mobility, conducts near 1.35 V} 1940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -30 0 1 {name=l16 lab=presetb}
C {lab_pin.sym} 2320 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 2320 0 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 2280 0 0 0 {name=l19 lab=preset}
T {minimum inverter} 2360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 230 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 220 290 0 1 {name=l21 lab=presetb}
C {lab_pin.sym} 220 260 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 180 260 0 0 {name=l23 lab=preset}
T {minimum inverter} 260 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 260 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 230 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 620 290 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 600 260 0 0 {name=l26 lab=vss}
T {about 100k, 10 uA into M5 and unit current of the buffers} 660 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=M5 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 230 0 1 {name=l27 lab=nbias}
C {lab_pin.sym} 1060 290 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1060 260 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1020 260 0 0 {name=l30 lab=nbias}
T {10 uA unit diode, long for matching} 1100 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 260 0 0 {name=R3 W=0.35 L=123.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1460 290 0 0 {name=l32 lab=ref115}
C {lab_pin.sym} 1440 260 0 0 {name=l33 lab=vss}
T {divider 13 of 36 parts} 1500 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 260 0 0 {name=R4 W=0.35 L=57 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 230 0 0 {name=l34 lab=ref115}
C {lab_pin.sym} 1880 290 0 0 {name=l35 lab=ref085}
C {lab_pin.sym} 1860 260 0 0 {name=l36 lab=vss}
T {divider 6 of 36 parts} 1920 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 260 0 0 {name=R5 W=0.35 L=161.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 230 0 0 {name=l37 lab=ref085}
C {lab_pin.sym} 2300 290 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 2280 260 0 0 {name=l39 lab=vss}
T {divider 17 of 36 parts, 0.85 V at 1.8 V} 2340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 520 0 0 {name=R6 W=0.35 L=95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 490 0 0 {name=l40 lab=ref085}
C {lab_pin.sym} 200 550 0 0 {name=l41 lab=ref085f}
C {lab_pin.sym} 180 520 0 0 {name=l42 lab=vss}
T {about 100k, filter pole near 40 kHz with C4} 240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 520 0 0 {name=C4 model=cap_mim_m3_1 W=25 L=25 MF=16 spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l43 lab=ref085f}
C {lab_pin.sym} 620 550 0 0 {name=l44 lab=vss}
T {20 pF, divider and R6 noise near 2 nV/rtHz at 1 MHz} 660 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 520 0 0 {name=R7 W=0.35 L=95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 490 0 0 {name=l45 lab=ref115}
C {lab_pin.sym} 1040 550 0 0 {name=l46 lab=ref115f}
C {lab_pin.sym} 1020 520 0 0 {name=l47 lab=vss}
T {as R6} 1080 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 520 0 0 {name=C5 model=cap_mim_m3_1 W=25 L=25 MF=8 spiceprefix=X}
C {lab_pin.sym} 1460 490 0 0 {name=l48 lab=ref115f}
C {lab_pin.sym} 1460 550 0 0 {name=l49 lab=vss}
T {10 pF, vb needs less filtering than vp0} 1500 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 520 0 0 {name=M6 W=120 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 490 0 1 {name=l50 lab=p_d1}
C {lab_pin.sym} 1900 550 0 1 {name=l51 lab=p_tail}
C {lab_pin.sym} 1900 520 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1860 520 0 0 {name=l53 lab=vp0}
T {wide lvt pair in weak inversion for noise} 1940 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 520 0 0 {name=M7 W=120 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 490 0 1 {name=l54 lab=p_x}
C {lab_pin.sym} 2320 550 0 1 {name=l55 lab=p_tail}
C {lab_pin.sym} 2320 520 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 2280 520 0 0 {name=l57 lab=ref085f}
T {as M6} 2360 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 780 0 0 {name=M8 W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 750 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 220 810 0 1 {name=l59 lab=p_d1}
C {lab_pin.sym} 220 780 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 180 780 0 0 {name=l61 lab=p_d1}
T {lvt load, long for low gm and noise} 260 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 780 0 0 {name=M9 W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 750 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 640 810 0 1 {name=l63 lab=p_x}
C {lab_pin.sym} 640 780 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 600 780 0 0 {name=l65 lab=p_d1}
T {as M8} 680 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 780 0 0 {name=M10 W=2 L=2 nf=1 mult=14 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 750 0 1 {name=l66 lab=p_tail}
C {lab_pin.sym} 1060 810 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1060 780 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1020 780 0 0 {name=l69 lab=nbias}
T {tail 140 uA, keeps noise under 10 nV/rtHz at slow} 1100 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 780 0 0 {name=M11 W=8 L=1 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 750 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1480 810 0 1 {name=l71 lab=vp0}
C {lab_pin.sym} 1480 780 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1440 780 0 0 {name=l73 lab=p_x}
T {output, short for 250 uA of source current at slow} 1520 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 780 0 0 {name=M12 W=2 L=2 nf=1 mult=36 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 750 0 1 {name=l74 lab=vp0}
C {lab_pin.sym} 1900 810 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1900 780 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1860 780 0 0 {name=l77 lab=nbias}
T {class A sink 360 uA, tracks the forced pump current through R2} 1940 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 780 0 0 {name=C6 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 750 0 0 {name=l78 lab=p_x}
C {lab_pin.sym} 2300 810 0 0 {name=l79 lab=p_z}
T {Miller 2 pF} 2340 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1040 0 0 {name=R8 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1010 0 0 {name=l80 lab=p_z}
C {lab_pin.sym} 200 1070 0 0 {name=l81 lab=vp0}
C {lab_pin.sym} 180 1040 0 0 {name=l82 lab=vss}
T {about 2k, puts the Miller zero in the left half plane} 240 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 1040 0 0 {name=M13 W=20 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 1010 0 1 {name=l83 lab=i_d1}
C {lab_pin.sym} 640 1070 0 1 {name=l84 lab=i_tail}
C {lab_pin.sym} 640 1040 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 600 1040 0 0 {name=l86 lab=ref085f}
T {lvt pair} 680 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1040 0 0 {name=M14 W=20 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1010 0 1 {name=l87 lab=vi0}
C {lab_pin.sym} 1060 1070 0 1 {name=l88 lab=i_tail}
C {lab_pin.sym} 1060 1040 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1020 1040 0 0 {name=l90 lab=vi0}
T {as M13} 1100 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 1040 0 0 {name=M15 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 1010 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1480 1070 0 1 {name=l92 lab=i_d1}
C {lab_pin.sym} 1480 1040 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1440 1040 0 0 {name=l94 lab=i_d1}
T {lvt load for headroom at 1.71 V} 1520 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1040 0 0 {name=M16 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 1010 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1900 1070 0 1 {name=l96 lab=vi0}
C {lab_pin.sym} 1900 1040 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1860 1040 0 0 {name=l98 lab=i_d1}
T {as M15} 1940 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1040 0 0 {name=M17 W=2 L=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 1010 0 1 {name=l99 lab=i_tail}
C {lab_pin.sym} 2320 1070 0 1 {name=l100 lab=i_gate}
C {lab_pin.sym} 2320 1040 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 2280 1040 0 0 {name=l102 lab=nbias}
T {tail 80 uA, slews C1 at 4 V/us} 2360 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=M23 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 1270 0 1 {name=l103 lab=i_gate}
C {lab_pin.sym} 220 1330 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 220 1300 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 180 1300 0 0 {name=l106 lab=preset}
T {buffer runs only while preset is high} 260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1300 0 0 {name=C7 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l107 lab=vi0}
C {lab_pin.sym} 620 1330 0 0 {name=l108 lab=vss}
T {2 pF, dominant pole and switch charge} 660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1300 0 0 {name=M18 W=40 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1270 0 1 {name=l109 lab=b_d1}
C {lab_pin.sym} 1060 1330 0 1 {name=l110 lab=b_tail}
C {lab_pin.sym} 1060 1300 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1020 1300 0 0 {name=l112 lab=ref115f}
T {lvt pair} 1100 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 1300 0 0 {name=M19 W=40 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 1270 0 1 {name=l113 lab=vb}
C {lab_pin.sym} 1480 1330 0 1 {name=l114 lab=b_tail}
C {lab_pin.sym} 1480 1300 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1440 1300 0 0 {name=l116 lab=vb}
T {as M18} 1520 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1300 0 0 {name=M20 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 1270 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1900 1330 0 1 {name=l118 lab=b_d1}
C {lab_pin.sym} 1900 1300 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1860 1300 0 0 {name=l120 lab=b_d1}
T {lvt load for headroom at 1.71 V} 1940 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1300 0 0 {name=M21 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 1270 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2320 1330 0 1 {name=l122 lab=vb}
C {lab_pin.sym} 2320 1300 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2280 1300 0 0 {name=l124 lab=b_d1}
T {as M20} 2360 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1560 0 0 {name=M22 W=2 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 1530 0 1 {name=l125 lab=b_tail}
C {lab_pin.sym} 220 1590 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 220 1560 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 180 1560 0 0 {name=l128 lab=nbias}
T {tail 40 uA for noise} 260 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1560 0 0 {name=C8 model=cap_mim_m3_1 W=25 L=25 MF=8 spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=l129 lab=vb}
C {lab_pin.sym} 620 1590 0 0 {name=l130 lab=vss}
T {10 pF, dominant pole and varactor bias filter} 660 1500 0 0 0.2 0.2 {}
C {capa.sym} 1040 1560 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 1530 0 0 {name=l131 lab=vtp}
C {lab_pin.sym} 1040 1590 0 0 {name=l132 lab=vss}
T {wire load} 1080 1500 0 0 0.2 0.2 {}
C {capa.sym} 1460 1560 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1460 1530 0 0 {name=l133 lab=vti}
C {lab_pin.sym} 1460 1590 0 0 {name=l134 lab=vss}
T {wire load} 1500 1500 0 0 0.2 0.2 {}
C {capa.sym} 1880 1560 0 0 {name=Cw3 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1880 1530 0 0 {name=l135 lab=vb}
C {lab_pin.sym} 1880 1590 0 0 {name=l136 lab=vss}
T {wire load} 1920 1500 0 0 0.2 0.2 {}
C {capa.sym} 2300 1560 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2300 1530 0 0 {name=l137 lab=vp0}
C {lab_pin.sym} 2300 1590 0 0 {name=l138 lab=vss}
T {wire load} 2340 1500 0 0 0.2 0.2 {}
C {capa.sym} 200 1820 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 1790 0 0 {name=l139 lab=vi0}
C {lab_pin.sym} 200 1850 0 0 {name=l140 lab=vss}
T {wire load} 240 1760 0 0 0.2 0.2 {}
C {capa.sym} 620 1820 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 620 1790 0 0 {name=l141 lab=p_x}
C {lab_pin.sym} 620 1850 0 0 {name=l142 lab=vss}
T {wire load} 660 1760 0 0 0.2 0.2 {}
