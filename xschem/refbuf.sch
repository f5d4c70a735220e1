v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=ref}
C {opin.sym} 0 40 0 0 {name=p2 lab=refo}
C {opin.sym} 0 80 0 0 {name=p3 lab=clk}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vss}
T {input buffer} 200 20 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 180 0 0 {name=MPI1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 180 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 280 150 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 280 210 0 1 {name=l3 lab=refb}
C {lab_pin.sym} 280 180 0 1 {name=l4 lab=vdd}
T {2:1 so the threshold sits near vdd/2} 170 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 180 0 0 {name=MNI1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 180 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 700 150 0 1 {name=l6 lab=refb}
C {lab_pin.sym} 700 210 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 700 180 0 1 {name=l8 lab=vss}
T {light load on the 50 ohm source} 590 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 180 0 0 {name=MPO W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 180 0 0 {name=l9 lab=refb}
C {lab_pin.sym} 1120 150 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 1120 210 0 1 {name=l11 lab=refo}
C {lab_pin.sym} 1120 180 0 1 {name=l12 lab=vdd}
T {rise matched to div8 out} 1010 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 180 0 0 {name=MNO W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 180 0 0 {name=l13 lab=refb}
C {lab_pin.sym} 1540 150 0 1 {name=l14 lab=refo}
C {lab_pin.sym} 1540 210 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1540 180 0 1 {name=l16 lab=vss}
T {a third of div8 MNO for a third of its load} 1430 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 180 0 0 {name=MPC1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 180 0 0 {name=l17 lab=refb}
C {lab_pin.sym} 1960 150 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1960 210 0 1 {name=l19 lab=ck}
C {lab_pin.sym} 1960 180 0 1 {name=l20 lab=vdd}
T {keeps the divider off the refo path} 1850 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 180 0 0 {name=MNC1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2340 180 0 0 {name=l21 lab=refb}
C {lab_pin.sym} 2380 150 0 1 {name=l22 lab=ck}
C {lab_pin.sym} 2380 210 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2380 180 0 1 {name=l24 lab=vss}
T {keeps the divider off the refo path} 2270 230 0 0 0.2 0.2 {}
T {divide-by-2 for clk, 78.125 MHz} 200 440 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 520 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 520 0 0 {name=l25 lab=qb1}
C {lab_pin.sym} 280 490 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 280 550 0 1 {name=l27 lab=a1}
C {lab_pin.sym} 280 520 0 1 {name=l28 lab=vdd}
T {stacked pull-up of x, slower stage} 170 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 520 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 520 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 700 490 0 1 {name=l30 lab=a1}
C {lab_pin.sym} 700 550 0 1 {name=l31 lab=x1}
C {lab_pin.sym} 700 520 0 1 {name=l32 lab=vdd}
T {stacked pull-up of x} 590 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 520 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 520 0 0 {name=l33 lab=qb1}
C {lab_pin.sym} 1120 490 0 1 {name=l34 lab=x1}
C {lab_pin.sym} 1120 550 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1120 520 0 1 {name=l36 lab=vss}
T {pulls x low} 1010 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 520 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 520 0 0 {name=l37 lab=ck}
C {lab_pin.sym} 1540 490 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1540 550 0 1 {name=l39 lab=y1}
C {lab_pin.sym} 1540 520 0 1 {name=l40 lab=vdd}
T {precharges y} 1430 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 520 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 520 0 0 {name=l41 lab=x1}
C {lab_pin.sym} 1960 490 0 1 {name=l42 lab=y1}
C {lab_pin.sym} 1960 550 0 1 {name=l43 lab=b1}
C {lab_pin.sym} 1960 520 0 1 {name=l44 lab=vss}
T {stacked evaluate of y} 1850 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 520 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2340 520 0 0 {name=l45 lab=ck}
C {lab_pin.sym} 2380 490 0 1 {name=l46 lab=b1}
C {lab_pin.sym} 2380 550 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2380 520 0 1 {name=l48 lab=vss}
T {clocked foot of y} 2270 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 780 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 780 0 0 {name=l49 lab=y1}
C {lab_pin.sym} 280 750 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 280 810 0 1 {name=l51 lab=qb1}
C {lab_pin.sym} 280 780 0 1 {name=l52 lab=vdd}
T {drives qb high} 170 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 780 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 780 0 0 {name=l53 lab=ck}
C {lab_pin.sym} 700 750 0 1 {name=l54 lab=qb1}
C {lab_pin.sym} 700 810 0 1 {name=l55 lab=c1}
C {lab_pin.sym} 700 780 0 1 {name=l56 lab=vss}
T {stacked discharge of qb} 590 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 780 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 780 0 0 {name=l57 lab=y1}
C {lab_pin.sym} 1120 750 0 1 {name=l58 lab=c1}
C {lab_pin.sym} 1120 810 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1120 780 0 1 {name=l60 lab=vss}
T {stacked discharge of qb} 1010 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 780 0 0 {name=MPC2 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 780 0 0 {name=l61 lab=qb1}
C {lab_pin.sym} 1540 750 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1540 810 0 1 {name=l63 lab=clk}
C {lab_pin.sym} 1540 780 0 1 {name=l64 lab=vdd}
T {drives 20 fF, 2:1} 1430 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 780 0 0 {name=MNC2 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 780 0 0 {name=l65 lab=qb1}
C {lab_pin.sym} 1960 750 0 1 {name=l66 lab=clk}
C {lab_pin.sym} 1960 810 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1960 780 0 1 {name=l68 lab=vss}
T {drives 20 fF of logic clock wire} 1850 830 0 0 0.2 0.2 {}
C {capa.sym} 2360 780 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2360 750 0 0 {name=l69 lab=refb}
C {lab_pin.sym} 2360 810 0 0 {name=l70 lab=vss}
T {wire load} 2390 770 0 0 0.2 0.2 {}
C {capa.sym} 260 1040 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 260 1010 0 0 {name=l71 lab=ck}
C {lab_pin.sym} 260 1070 0 0 {name=l72 lab=vss}
T {wire load} 290 1030 0 0 0.2 0.2 {}
