v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1100 -440 -600 -440 {lab=vdd}
N -600 -440 -100 -440 {lab=vdd}
N -100 -440 100 -440 {lab=vdd}
N 100 -440 1020 -440 {lab=vdd}
N 1020 -440 1220 -440 {lab=vdd}
N -1100 240 -960 240 {lab=vss}
N -960 240 -600 240 {lab=vss}
N -600 240 -400 240 {lab=vss}
N -400 240 240 240 {lab=vss}
N 240 240 1360 240 {lab=vss}
N -1100 -360 -800 -360 {lab=inp}
N -800 -300 -800 -280 {lab=ckp}
N -800 -280 -800 -260 {lab=ckp}
N -800 -280 -740 -280 {lab=ckp}
N -800 -200 -800 -160 {lab=vcm}
N -800 -160 -800 -120 {lab=vcm}
N -800 -160 -700 -160 {lab=vcm}
N -700 -160 -600 -160 {lab=vcm}
N -800 -60 -800 -40 {lab=ckn}
N -800 -40 -800 -20 {lab=ckn}
N -800 -40 -740 -40 {lab=ckn}
N -1100 40 -800 40 {lab=inn}
N -600 -440 -600 -260 {lab=vdd}
N -600 -200 -600 -160 {lab=vcm}
N -600 -160 -600 -120 {lab=vcm}
N -600 -160 -400 -160 {lab=vcm}
N -400 -160 -400 -120 {lab=vcm}
N -600 -60 -600 240 {lab=vss}
N -400 -60 -400 240 {lab=vss}
N -1100 80 -1000 80 {lab=ibias}
N -1000 80 -1000 140 {lab=ibias}
N -1000 80 -960 80 {lab=ibias}
N -960 80 -960 110 {lab=ibias}
N -960 170 -960 240 {lab=vss}
N 240 170 240 240 {lab=vss}
N 1360 170 1360 240 {lab=vss}
N -100 -380 -100 -300 {lab=mn}
N -100 -300 -100 -230 {lab=mn}
N 100 -380 100 -300 {lab=mp}
N 100 -300 100 -230 {lab=mp}
N -100 -170 -100 -120 {lab=samp1}
N -100 -120 0 -120 {lab=samp1}
N 0 -120 100 -120 {lab=samp1}
N 100 -170 100 -120 {lab=samp1}
N 0 -120 0 -70 {lab=samp1}
N 380 -170 380 -120 {lab=hold1}
N 380 -120 480 -120 {lab=hold1}
N 480 -120 580 -120 {lab=hold1}
N 580 -170 580 -120 {lab=hold1}
N 480 -120 480 -70 {lab=hold1}
N 380 -270 380 -230 {lab=mn}
N 580 -270 580 -230 {lab=mp}
N 0 -10 0 40 {lab=tail1}
N 0 40 240 40 {lab=tail1}
N 240 40 480 40 {lab=tail1}
N 480 -10 480 40 {lab=tail1}
N 240 40 240 110 {lab=tail1}
N 1020 -380 1020 -300 {lab=outp}
N 1020 -300 1020 -230 {lab=outp}
N 1220 -380 1220 -300 {lab=outn}
N 1220 -300 1220 -230 {lab=outn}
N 1220 -300 1500 -300 {lab=outn}
N 1500 -300 1900 -300 {lab=outn}
N 1500 -300 1500 -230 {lab=outn}
N 1700 -260 1700 -230 {lab=outp}
N 1700 -260 1900 -260 {lab=outp}
N 1020 -170 1020 -120 {lab=samp2}
N 1020 -120 1120 -120 {lab=samp2}
N 1120 -120 1220 -120 {lab=samp2}
N 1220 -170 1220 -120 {lab=samp2}
N 1120 -120 1120 -70 {lab=samp2}
N 1500 -170 1500 -120 {lab=hold2}
N 1500 -120 1600 -120 {lab=hold2}
N 1600 -120 1700 -120 {lab=hold2}
N 1700 -170 1700 -120 {lab=hold2}
N 1600 -120 1600 -70 {lab=hold2}
N 1120 -10 1120 40 {lab=tail2}
N 1120 40 1360 40 {lab=tail2}
N 1360 40 1600 40 {lab=tail2}
N 1600 -10 1600 40 {lab=tail2}
N 1360 40 1360 110 {lab=tail2}
N -820 -230 -850 -230 {lab=vss}
N -780 -90 -750 -90 {lab=vss}
N -620 -230 -650 -230 {lab=vss}
N -620 -90 -650 -90 {lab=vss}
N -960 140 -930 140 {lab=vss}
N 240 140 270 140 {lab=vss}
N 1360 140 1390 140 {lab=vss}
N -120 -410 -150 -410 {lab=vss}
N 120 -410 150 -410 {lab=vss}
N 1000 -410 970 -410 {lab=vss}
N 1240 -410 1270 -410 {lab=vss}
N -100 -200 -70 -200 {lab=vss}
N 100 -200 70 -200 {lab=vss}
N 380 -200 410 -200 {lab=vss}
N 580 -200 550 -200 {lab=vss}
N 0 -40 30 -40 {lab=vss}
N 480 -40 450 -40 {lab=vss}
N 1020 -200 1050 -200 {lab=vss}
N 1220 -200 1190 -200 {lab=vss}
N 1500 -200 1530 -200 {lab=vss}
N 1700 -200 1670 -200 {lab=vss}
N 1120 -40 1150 -40 {lab=vss}
N 1600 -40 1570 -40 {lab=vss}
C {ipin.sym} -1100 -360 0 0 {name=p1 lab=inp}
C {ipin.sym} -1100 40 0 0 {name=p2 lab=inn}
C {opin.sym} 1900 -260 0 0 {name=p3 lab=outp}
C {opin.sym} 1900 -300 0 0 {name=p4 lab=outn}
C {ipin.sym} -1100 80 0 0 {name=p5 lab=ibias}
C {iopin.sym} -1100 -440 0 1 {name=p6 lab=vdd}
C {iopin.sym} -1100 240 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 -330 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {10x the clock gates,
little loss of swing} -1000 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 10 2 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {matches C1} -1040 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -800 -230 0 0 {name=R1 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
T {long, high-pass far
below the clock} -1000 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -800 -90 2 0 {name=R2 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
T {matches R1} -1040 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -600 -230 0 0 {name=R3 W=0.35 L=34 model=res_high_po spiceprefix=X mult=1}
T {with R4 puts vcm
near 0.62 vdd} -580 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -600 -90 0 0 {name=R4 W=0.35 L=56 model=res_high_po spiceprefix=X mult=1}
T {long, so the divider
draws little} -700 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -90 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {holds vcm against
clock kickback} -440 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -980 140 0 0 {name=M1 W=8 L=0.3 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2 um fingers at L 0.3,
low Vdsat} -900 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 140 0 0 {name=M2 W=64 L=0.3 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {8x the diode} 300 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 140 0 0 {name=M3 W=64 L=0.3 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M2} 1420 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -40 0 0 {name=M4 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, headroom at ss
and 125 C} -200 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -40 0 1 {name=M5 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M4} 560 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 -200 0 0 {name=M6 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, latch gain
above 1 at ss} -300 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 -200 0 1 {name=M7 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M6} 150 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -200 0 0 {name=M8 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {below the sense pair,
quick to overturn} 270 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 1 {name=M9 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M8} 640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -410 0 1 {name=R5 W=2.85 L=6 model=res_high_po spiceprefix=X mult=1}
T {swing well above
0.3 V a side} 170 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 -410 0 0 {name=R6 W=2.85 L=6 model=res_high_po spiceprefix=X mult=1}
T {matches R5} -260 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -40 0 0 {name=M10 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M4} 960 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 -40 0 1 {name=M11 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M4} 1680 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -200 0 0 {name=M12 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M6} 860 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -200 0 1 {name=M13 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M6} 1260 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 -200 0 1 {name=M14 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M8} 1760 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 -200 0 0 {name=M15 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M8} 1390 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -410 0 0 {name=R7 W=2.85 L=6 model=res_high_po spiceprefix=X mult=1}
T {matches R5} 860 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 -410 0 1 {name=R8 W=2.85 L=6 model=res_high_po spiceprefix=X mult=1}
T {matches R5} 1290 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} -740 -280 0 1 {name=l1 lab=ckp}
C {lab_pin.sym} -740 -40 0 1 {name=l2 lab=ckn}
C {lab_wire.sym} -700 -160 0 0 {name=l3 lab=vcm}
C {lab_wire.sym} -100 -300 0 0 {name=l4 lab=mn}
C {lab_wire.sym} 100 -300 0 0 {name=l5 lab=mp}
C {lab_wire.sym} 0 -120 0 0 {name=l6 lab=samp1}
C {lab_wire.sym} 480 -120 0 0 {name=l7 lab=hold1}
C {lab_wire.sym} 240 40 0 0 {name=l8 lab=tail1}
C {lab_wire.sym} 1020 -300 0 0 {name=l9 lab=outp}
C {lab_wire.sym} 1120 -120 0 0 {name=l10 lab=samp2}
C {lab_wire.sym} 1600 -120 0 0 {name=l11 lab=hold2}
C {lab_wire.sym} 1360 40 0 0 {name=l12 lab=tail2}
C {lab_pin.sym} -40 -40 0 0 {name=l13 lab=ckp}
C {lab_pin.sym} 520 -40 0 1 {name=l14 lab=ckn}
C {lab_pin.sym} 1080 -40 0 0 {name=l15 lab=ckn}
C {lab_pin.sym} 1640 -40 0 1 {name=l16 lab=ckp}
C {lab_pin.sym} -140 -200 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 140 -200 0 1 {name=l18 lab=outp}
C {lab_pin.sym} 340 -200 0 0 {name=l19 lab=mp}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=mn}
C {lab_pin.sym} 380 -270 0 0 {name=l21 lab=mn}
C {lab_pin.sym} 580 -270 0 1 {name=l22 lab=mp}
C {lab_pin.sym} 980 -200 0 0 {name=l23 lab=mn}
C {lab_pin.sym} 1260 -200 0 1 {name=l24 lab=mp}
C {lab_pin.sym} 1460 -200 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 1740 -200 0 1 {name=l26 lab=outn}
C {lab_pin.sym} 200 140 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 1320 140 0 0 {name=l28 lab=ibias}
C {lab_pin.sym} -850 -230 0 0 {name=l29 lab=vss}
C {lab_pin.sym} -750 -90 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -650 -230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -650 -90 0 0 {name=l32 lab=vss}
C {lab_pin.sym} -930 140 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 270 140 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1390 140 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -150 -410 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 150 -410 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 970 -410 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1270 -410 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -70 -200 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 70 -200 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 410 -200 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 550 -200 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 30 -40 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 450 -40 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1050 -200 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1190 -200 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1530 -200 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1670 -200 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1150 -40 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1570 -40 0 0 {name=l51 lab=vss}
