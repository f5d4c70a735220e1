v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {opin.sym} 0 40 0 0 {name=p2 lab=out}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vss}
T {first stage, 1.25 GHz} 200 20 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 180 0 0 {name=M11 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 180 0 0 {name=l1 lab=qb1}
C {lab_pin.sym} 280 150 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 280 210 0 1 {name=l3 lab=a1}
C {lab_pin.sym} 280 180 0 1 {name=l4 lab=vdd}
T {stacked pull-up of x, wide for the 1.7 GHz margin} 170 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 180 0 0 {name=M12 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 180 0 0 {name=l5 lab=in}
C {lab_pin.sym} 700 150 0 1 {name=l6 lab=a1}
C {lab_pin.sym} 700 210 0 1 {name=l7 lab=x1}
C {lab_pin.sym} 700 180 0 1 {name=l8 lab=vdd}
T {stacked pull-up of x, same as its partner} 590 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 180 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 180 0 0 {name=l9 lab=qb1}
C {lab_pin.sym} 1120 150 0 1 {name=l10 lab=x1}
C {lab_pin.sym} 1120 210 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1120 180 0 1 {name=l12 lab=vss}
T {pulls x low, half the stacked pull-up} 1010 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 180 0 0 {name=M14 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 180 0 0 {name=l13 lab=in}
C {lab_pin.sym} 1540 150 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1540 210 0 1 {name=l15 lab=y1}
C {lab_pin.sym} 1540 180 0 1 {name=l16 lab=vdd}
T {precharges y within half a fast cycle} 1430 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 180 0 0 {name=M15 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 180 0 0 {name=l17 lab=x1}
C {lab_pin.sym} 1960 150 0 1 {name=l18 lab=y1}
C {lab_pin.sym} 1960 210 0 1 {name=l19 lab=b1}
C {lab_pin.sym} 1960 180 0 1 {name=l20 lab=vss}
T {stacked evaluate of y, wide for speed} 1850 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 180 0 0 {name=M16 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2340 180 0 0 {name=l21 lab=in}
C {lab_pin.sym} 2380 150 0 1 {name=l22 lab=b1}
C {lab_pin.sym} 2380 210 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2380 180 0 1 {name=l24 lab=vss}
T {clocked foot of y} 2270 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 440 0 0 {name=M17 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 440 0 0 {name=l25 lab=y1}
C {lab_pin.sym} 280 410 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 280 470 0 1 {name=l27 lab=qb1}
C {lab_pin.sym} 280 440 0 1 {name=l28 lab=vdd}
T {drives qb high and the feedback load} 170 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 440 0 0 {name=M18 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 440 0 0 {name=l29 lab=in}
C {lab_pin.sym} 700 410 0 1 {name=l30 lab=qb1}
C {lab_pin.sym} 700 470 0 1 {name=l31 lab=c1}
C {lab_pin.sym} 700 440 0 1 {name=l32 lab=vss}
T {stacked discharge of qb, wide for speed} 590 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 440 0 0 {name=M19 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 440 0 0 {name=l33 lab=y1}
C {lab_pin.sym} 1120 410 0 1 {name=l34 lab=c1}
C {lab_pin.sym} 1120 470 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1120 440 0 1 {name=l36 lab=vss}
T {stacked discharge of qb} 1010 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 440 0 0 {name=MPB1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 440 0 0 {name=l37 lab=qb1}
C {lab_pin.sym} 1540 410 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1540 470 0 1 {name=l39 lab=ck2}
C {lab_pin.sym} 1540 440 0 1 {name=l40 lab=vdd}
T {buffers dynamic qb1, 2:1 for balanced edges} 1430 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 440 0 0 {name=MNB1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 440 0 0 {name=l41 lab=qb1}
C {lab_pin.sym} 1960 410 0 1 {name=l42 lab=ck2}
C {lab_pin.sym} 1960 470 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1960 440 0 1 {name=l44 lab=vss}
T {buffers dynamic qb1} 1850 490 0 0 0.2 0.2 {}
T {second stage, 625 MHz} 200 700 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 780 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 780 0 0 {name=l45 lab=qb2}
C {lab_pin.sym} 280 750 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 280 810 0 1 {name=l47 lab=a2}
C {lab_pin.sym} 280 780 0 1 {name=l48 lab=vdd}
T {stacked pull-up of x, slower stage} 170 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 780 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 780 0 0 {name=l49 lab=ck2}
C {lab_pin.sym} 700 750 0 1 {name=l50 lab=a2}
C {lab_pin.sym} 700 810 0 1 {name=l51 lab=x2}
C {lab_pin.sym} 700 780 0 1 {name=l52 lab=vdd}
T {stacked pull-up of x} 590 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 780 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 780 0 0 {name=l53 lab=qb2}
C {lab_pin.sym} 1120 750 0 1 {name=l54 lab=x2}
C {lab_pin.sym} 1120 810 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1120 780 0 1 {name=l56 lab=vss}
T {pulls x low} 1010 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 780 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 780 0 0 {name=l57 lab=ck2}
C {lab_pin.sym} 1540 750 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1540 810 0 1 {name=l59 lab=y2}
C {lab_pin.sym} 1540 780 0 1 {name=l60 lab=vdd}
T {precharges y} 1430 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 780 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 780 0 0 {name=l61 lab=x2}
C {lab_pin.sym} 1960 750 0 1 {name=l62 lab=y2}
C {lab_pin.sym} 1960 810 0 1 {name=l63 lab=b2}
C {lab_pin.sym} 1960 780 0 1 {name=l64 lab=vss}
T {stacked evaluate of y} 1850 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 780 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2340 780 0 0 {name=l65 lab=ck2}
C {lab_pin.sym} 2380 750 0 1 {name=l66 lab=b2}
C {lab_pin.sym} 2380 810 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2380 780 0 1 {name=l68 lab=vss}
T {clocked foot of y} 2270 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1040 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 1040 0 0 {name=l69 lab=y2}
C {lab_pin.sym} 280 1010 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 280 1070 0 1 {name=l71 lab=qb2}
C {lab_pin.sym} 280 1040 0 1 {name=l72 lab=vdd}
T {drives qb high} 170 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1040 0 0 {name=M28 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 1040 0 0 {name=l73 lab=ck2}
C {lab_pin.sym} 700 1010 0 1 {name=l74 lab=qb2}
C {lab_pin.sym} 700 1070 0 1 {name=l75 lab=c2}
C {lab_pin.sym} 700 1040 0 1 {name=l76 lab=vss}
T {stacked discharge of qb} 590 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1040 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 1040 0 0 {name=l77 lab=y2}
C {lab_pin.sym} 1120 1010 0 1 {name=l78 lab=c2}
C {lab_pin.sym} 1120 1070 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1120 1040 0 1 {name=l80 lab=vss}
T {stacked discharge of qb} 1010 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1040 0 0 {name=MPB2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 1040 0 0 {name=l81 lab=qb2}
C {lab_pin.sym} 1540 1010 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1540 1070 0 1 {name=l83 lab=ck3}
C {lab_pin.sym} 1540 1040 0 1 {name=l84 lab=vdd}
T {buffers dynamic qb2} 1430 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 1040 0 0 {name=MNB2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 1040 0 0 {name=l85 lab=qb2}
C {lab_pin.sym} 1960 1010 0 1 {name=l86 lab=ck3}
C {lab_pin.sym} 1960 1070 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1960 1040 0 1 {name=l88 lab=vss}
T {buffers dynamic qb2} 1850 1090 0 0 0.2 0.2 {}
T {third stage and output, 156.25 MHz} 200 1380 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1380 0 0 {name=M31 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 1380 0 0 {name=l89 lab=qb3}
C {lab_pin.sym} 280 1350 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 280 1410 0 1 {name=l91 lab=a3}
C {lab_pin.sym} 280 1380 0 1 {name=l92 lab=vdd}
T {stacked pull-up of x, slower stage} 170 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1380 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 1380 0 0 {name=l93 lab=ck3}
C {lab_pin.sym} 700 1350 0 1 {name=l94 lab=a3}
C {lab_pin.sym} 700 1410 0 1 {name=l95 lab=x3}
C {lab_pin.sym} 700 1380 0 1 {name=l96 lab=vdd}
T {stacked pull-up of x} 590 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1380 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 1380 0 0 {name=l97 lab=qb3}
C {lab_pin.sym} 1120 1350 0 1 {name=l98 lab=x3}
C {lab_pin.sym} 1120 1410 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1120 1380 0 1 {name=l100 lab=vss}
T {pulls x low} 1010 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1380 0 0 {name=M34 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 1380 0 0 {name=l101 lab=ck3}
C {lab_pin.sym} 1540 1350 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1540 1410 0 1 {name=l103 lab=y3}
C {lab_pin.sym} 1540 1380 0 1 {name=l104 lab=vdd}
T {precharges y} 1430 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 1380 0 0 {name=M35 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 1380 0 0 {name=l105 lab=x3}
C {lab_pin.sym} 1960 1350 0 1 {name=l106 lab=y3}
C {lab_pin.sym} 1960 1410 0 1 {name=l107 lab=b3}
C {lab_pin.sym} 1960 1380 0 1 {name=l108 lab=vss}
T {stacked evaluate of y} 1850 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 1380 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2340 1380 0 0 {name=l109 lab=ck3}
C {lab_pin.sym} 2380 1350 0 1 {name=l110 lab=b3}
C {lab_pin.sym} 2380 1410 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2380 1380 0 1 {name=l112 lab=vss}
T {clocked foot of y} 2270 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1640 0 0 {name=M37 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 1640 0 0 {name=l113 lab=y3}
C {lab_pin.sym} 280 1610 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 280 1670 0 1 {name=l115 lab=qb3}
C {lab_pin.sym} 280 1640 0 1 {name=l116 lab=vdd}
T {drives qb high} 170 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1640 0 0 {name=M38 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 1640 0 0 {name=l117 lab=ck3}
C {lab_pin.sym} 700 1610 0 1 {name=l118 lab=qb3}
C {lab_pin.sym} 700 1670 0 1 {name=l119 lab=c3}
C {lab_pin.sym} 700 1640 0 1 {name=l120 lab=vss}
T {stacked discharge of qb} 590 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1640 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 1640 0 0 {name=l121 lab=y3}
C {lab_pin.sym} 1120 1610 0 1 {name=l122 lab=c3}
C {lab_pin.sym} 1120 1670 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1120 1640 0 1 {name=l124 lab=vss}
T {stacked discharge of qb} 1010 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1640 0 0 {name=MPB3 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 1640 0 0 {name=l125 lab=qb3}
C {lab_pin.sym} 1540 1610 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1540 1670 0 1 {name=l127 lab=q3}
C {lab_pin.sym} 1540 1640 0 1 {name=l128 lab=vdd}
T {buffers dynamic qb3} 1430 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 1640 0 0 {name=MNB3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 1640 0 0 {name=l129 lab=qb3}
C {lab_pin.sym} 1960 1610 0 1 {name=l130 lab=q3}
C {lab_pin.sym} 1960 1670 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1960 1640 0 1 {name=l132 lab=vss}
T {buffers dynamic qb3} 1850 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 1640 0 0 {name=MPO W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2340 1640 0 0 {name=l133 lab=q3}
C {lab_pin.sym} 2380 1610 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 2380 1670 0 1 {name=l135 lab=out}
C {lab_pin.sym} 2380 1640 0 1 {name=l136 lab=vdd}
T {2:1, rise matched to refo} 2270 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1900 0 0 {name=MNO W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 1900 0 0 {name=l137 lab=q3}
C {lab_pin.sym} 280 1870 0 1 {name=l138 lab=out}
C {lab_pin.sym} 280 1930 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 280 1900 0 1 {name=l140 lab=vss}
T {pfd fb and 10 fF of logic, rise matched to refo} 170 1950 0 0 0.2 0.2 {}
C {capa.sym} 680 1900 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 680 1870 0 0 {name=l141 lab=ck2}
C {lab_pin.sym} 680 1930 0 0 {name=l142 lab=vss}
T {wire load} 710 1890 0 0 0.2 0.2 {}
C {capa.sym} 1100 1900 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1100 1870 0 0 {name=l143 lab=ck3}
C {lab_pin.sym} 1100 1930 0 0 {name=l144 lab=vss}
T {wire load} 1130 1890 0 0 0.2 0.2 {}
C {capa.sym} 1520 1900 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1520 1870 0 0 {name=l145 lab=q3}
C {lab_pin.sym} 1520 1930 0 0 {name=l146 lab=vss}
T {wire load} 1550 1890 0 0 0.2 0.2 {}
