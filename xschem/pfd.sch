v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 700 0 0 {name=p2 lab=fb}
C {opin.sym} 3260 60 0 0 {name=p3 lab=up}
C {opin.sym} 3260 400 0 0 {name=p4 lab=upb}
C {opin.sym} 3260 760 0 0 {name=p5 lab=dn}
C {opin.sym} 3260 1100 0 0 {name=p6 lab=dnb}
C {iopin.sym} -200 -240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p8 lab=vss}
T {up flip-flop, set by ref} -200 -150 0 0 0.35 0.35 {}
N -200 0 -20 0 {}
N 20 30 20 90 {}
N 20 60 320 60 {}
N 320 0 320 210 {}
N 320 0 380 0 {}
N 320 210 380 210 {}
N 420 30 420 90 {}
N 420 150 420 180 {}
N 420 60 1420 60 {}
N 780 30 780 60 {}
N 1120 30 1120 60 {}
N 1420 0 1420 120 {}
N 1460 30 1460 90 {}
N 1460 60 1800 60 {}
N 1800 0 1800 120 {}
N 1840 30 1840 90 {}
N 1720 60 1720 340 {}
N 1720 340 1940 340 {}
N 1720 400 1940 400 {}
N 1940 400 2920 400 {}
N 1840 60 2920 60 {}
N 2140 60 2140 170 {}
N 2140 170 2140 290 {}
N 2180 200 2180 260 {}
N 2180 230 2280 230 {}
N 2280 230 2280 400 {}
N 2540 170 2540 290 {}
N 2540 290 2540 400 {}
N 2580 200 2580 260 {}
N 2580 230 2680 230 {}
N 2680 230 2680 60 {}
N 2920 0 2920 120 {}
N 2960 30 2960 90 {}
N 2960 60 3260 60 {}
N 2920 340 2920 460 {}
N 2960 370 2960 430 {}
N 2960 400 3260 400 {}
C {lab_wire.sym} 140 60 0 0 {name=l1 lab=yu}
C {lab_wire.sym} 420 165 0 1 {name=l2 lab=bu}
C {lab_wire.sym} 600 60 0 0 {name=l3 lab=qu}
C {lab_wire.sym} 1600 60 0 0 {name=l4 lab=ui}
C {lab_wire.sym} 2040 60 0 0 {name=l5 lab=ua}
C {lab_wire.sym} 2120 400 0 0 {name=l6 lab=ut}
T {precharge of y,
small so reset wins} 110 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MU1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vdd}
T {discharges y on reset,
outruns the precharge} 110 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MU2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 120 0 0 {name=l9 lab=rst}
C {lab_pin.sym} 20 150 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l11 lab=vss}
T {pulls q high once y
falls, wide for a
short reset} 510 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MU3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l13 lab=vdd}
T {pulls q low on the
rising edge, stacked} 510 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MU4 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 120 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 420 120 0 1 {name=l15 lab=vss}
T {stacked with the
clocked device} 510 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 210 0 0 {name=MU5 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 240 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 420 210 0 1 {name=l17 lab=vss}
T {pulls q high from
rstb, ahead of y} 870 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 0 0 0 {name=MU6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 0 0 0 {name=l18 lab=rstb}
C {lab_pin.sym} 780 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 780 0 0 1 {name=l20 lab=vdd}
T {weak long keeper holds
q high if the input
stops} 1210 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MU7 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 0 0 0 {name=l21 lab=ui}
C {lab_pin.sym} 1120 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l23 lab=vdd}
T {2:1} 1550 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MPU0 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 -30 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1460 0 0 1 {name=l25 lab=vdd}
T {drives the nand and
both output branches} 1550 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 120 0 0 {name=MNU0 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 150 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1460 120 0 1 {name=l27 lab=vss}
T {wide pmos centres
the output crossing} 1930 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=MPUA W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 -30 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1840 0 0 1 {name=l29 lab=vdd}
T {inverting branch} 1930 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 120 0 0 {name=MNUA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 150 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1840 120 0 1 {name=l31 lab=vss}
T {pass gate, delay of
the inverting branch} 1900 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 370 2 0 {name=MUT W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 370 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1940 370 0 0 {name=l33 lab=vss}
T {pass gate, same
size as MPUA} 1700 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 370 0 0 {name=MUU W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 370 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1720 370 0 1 {name=l35 lab=vdd}
T {crossing keeper} 2140 -60 0 0 0.25 0.25 {}
T {holds the crossing
near mid-swing} 2300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 170 0 0 {name=MPUK W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 140 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 2180 170 0 1 {name=l37 lab=vdd}
T {weak cross-coupled
pair} 2300 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 290 0 0 {name=MNUK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 320 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2180 290 0 1 {name=l39 lab=vss}
T {holds the crossing
near mid-swing} 2700 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 170 0 0 {name=MPUL W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2580 140 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 2580 170 0 1 {name=l41 lab=vdd}
T {weak cross-coupled
pair} 2700 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 290 0 0 {name=MNUL W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2580 320 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 2580 290 0 1 {name=l43 lab=vss}
T {2:1} 3050 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 0 0 0 {name=MPUB W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 -30 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 2960 0 0 1 {name=l45 lab=vdd}
T {drives the switch gates
of both pumps} 3050 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 120 0 0 {name=MNUB W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 150 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2960 120 0 1 {name=l47 lab=vss}
T {2:1} 3050 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 340 0 0 {name=MPUC W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 310 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 2960 340 0 1 {name=l49 lab=vdd}
T {drives the switch gates
of both pumps} 3050 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 460 0 0 {name=MNUC W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 490 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 2960 460 0 1 {name=l51 lab=vss}
T {down flip-flop, set by fb} -200 560 0 0 0.35 0.35 {}
N -200 700 -20 700 {}
N 20 730 20 790 {}
N 20 760 320 760 {}
N 320 700 320 910 {}
N 320 700 380 700 {}
N 320 910 380 910 {}
N 420 730 420 790 {}
N 420 850 420 880 {}
N 420 760 1420 760 {}
N 780 730 780 760 {}
N 1120 730 1120 760 {}
N 1420 700 1420 820 {}
N 1460 730 1460 790 {}
N 1460 760 1800 760 {}
N 1800 700 1800 820 {}
N 1840 730 1840 790 {}
N 1720 760 1720 1040 {}
N 1720 1040 1940 1040 {}
N 1720 1100 1940 1100 {}
N 1940 1100 2920 1100 {}
N 1840 760 2920 760 {}
N 2140 760 2140 870 {}
N 2140 870 2140 990 {}
N 2180 900 2180 960 {}
N 2180 930 2280 930 {}
N 2280 930 2280 1100 {}
N 2540 870 2540 990 {}
N 2540 990 2540 1100 {}
N 2580 900 2580 960 {}
N 2580 930 2680 930 {}
N 2680 930 2680 760 {}
N 2920 700 2920 820 {}
N 2960 730 2960 790 {}
N 2960 760 3260 760 {}
N 2920 1040 2920 1160 {}
N 2960 1070 2960 1130 {}
N 2960 1100 3260 1100 {}
C {lab_wire.sym} 140 760 0 0 {name=l52 lab=yd}
C {lab_wire.sym} 420 865 0 1 {name=l53 lab=bd}
C {lab_wire.sym} 600 760 0 0 {name=l54 lab=qd}
C {lab_wire.sym} 1600 760 0 0 {name=l55 lab=di}
C {lab_wire.sym} 2040 760 0 0 {name=l56 lab=da}
C {lab_wire.sym} 2120 1100 0 0 {name=l57 lab=dt}
T {precharge of y,
small so reset wins} 110 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MD1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 670 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l59 lab=vdd}
T {discharges y on reset,
outruns the precharge} 110 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=MD2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 820 0 0 {name=l60 lab=rst}
C {lab_pin.sym} 20 850 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 20 820 0 1 {name=l62 lab=vss}
T {pulls q high once y
falls, wide for a
short reset} 510 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MD3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 670 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 420 700 0 1 {name=l64 lab=vdd}
T {pulls q low on the
rising edge, stacked} 510 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 820 0 0 {name=MD4 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 820 0 0 {name=l65 lab=fb}
C {lab_pin.sym} 420 820 0 1 {name=l66 lab=vss}
T {stacked with the
clocked device} 510 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 910 0 0 {name=MD5 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 940 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 420 910 0 1 {name=l68 lab=vss}
T {pulls q high from
rstb, ahead of y} 870 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 700 0 0 {name=MD6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 700 0 0 {name=l69 lab=rstb}
C {lab_pin.sym} 780 670 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 780 700 0 1 {name=l71 lab=vdd}
T {weak long keeper holds
q high if the input
stops} 1210 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=MD7 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 700 0 0 {name=l72 lab=di}
C {lab_pin.sym} 1120 670 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1120 700 0 1 {name=l74 lab=vdd}
T {2:1} 1550 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 700 0 0 {name=MPD0 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 670 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1460 700 0 1 {name=l76 lab=vdd}
T {drives the nand and
both output branches} 1550 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 820 0 0 {name=MND0 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 850 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1460 820 0 1 {name=l78 lab=vss}
T {wide pmos centres
the output crossing} 1930 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 700 0 0 {name=MPDA W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 670 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1840 700 0 1 {name=l80 lab=vdd}
T {inverting branch} 1930 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 820 0 0 {name=MNDA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 850 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1840 820 0 1 {name=l82 lab=vss}
T {pass gate, delay of
the inverting branch} 1900 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1070 2 0 {name=MDT W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 1070 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1940 1070 0 0 {name=l84 lab=vss}
T {pass gate, same
size as MPDA} 1700 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1070 0 0 {name=MDU W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 1070 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1720 1070 0 1 {name=l86 lab=vdd}
T {crossing keeper} 2140 640 0 0 0.25 0.25 {}
T {holds the crossing
near mid-swing} 2300 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 870 0 0 {name=MPDK W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 840 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2180 870 0 1 {name=l88 lab=vdd}
T {weak cross-coupled
pair} 2300 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 990 0 0 {name=MNDK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 1020 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2180 990 0 1 {name=l90 lab=vss}
T {holds the crossing
near mid-swing} 2700 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 870 0 0 {name=MPDL W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2580 840 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2580 870 0 1 {name=l92 lab=vdd}
T {weak cross-coupled
pair} 2700 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 990 0 0 {name=MNDL W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2580 1020 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2580 990 0 1 {name=l94 lab=vss}
T {2:1} 3050 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 700 0 0 {name=MPDB W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 670 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2960 700 0 1 {name=l96 lab=vdd}
T {drives the switch gates
of both pumps} 3050 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 820 0 0 {name=MNDB W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 850 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 2960 820 0 1 {name=l98 lab=vss}
T {2:1} 3050 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 1040 0 0 {name=MPDC W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 1010 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2960 1040 0 1 {name=l100 lab=vdd}
T {drives the switch gates
of both pumps} 3050 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1160 0 0 {name=MNDC W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 1190 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 2960 1160 0 1 {name=l102 lab=vss}
T {reset, its loop through qu and ui sets the pulse width} -200 1330 0 0 0.35 0.35 {}
T {ur and dr are taps of their own, so the nand's load on ui and di does not depend on the other input} -200 1380 0 0 0.2 0.2 {}
N -100 1560 -20 1560 {}
N -20 1500 -20 1620 {}
N 20 1530 20 1590 {}
N 20 1560 580 1560 {}
N 320 1560 320 1590 {}
N -100 1860 -20 1860 {}
N -20 1800 -20 1920 {}
N 20 1830 20 1890 {}
N 20 1860 480 1860 {}
N 320 1860 320 1890 {}
N 480 1860 480 1710 {}
N 480 1710 580 1710 {}
N 580 1500 580 1620 {}
N 620 1530 620 1590 {}
N 620 1650 620 1680 {}
N 1020 1530 1020 1560 {}
N 620 1560 1280 1560 {}
N 1280 1500 1280 1620 {}
N 1320 1530 1320 1590 {}
N 1320 1560 1700 1560 {}
N 1700 1560 1700 1590 {}
N 1700 1650 1700 1680 {}
N 1700 1680 2180 1680 {}
N 2180 1620 2180 1680 {}
N 1880 1680 1880 1710 {}
N 2180 1500 2180 1620 {}
N 2220 1530 2220 1590 {}
N 2220 1560 2680 1560 {}
N 2500 1560 2500 1590 {}
N 2680 1500 2680 1620 {}
N 2720 1530 2720 1590 {}
N 2720 1560 3260 1560 {}
N 3000 1560 3000 1590 {}
C {lab_pin.sym} -100 1560 0 0 {name=l103 lab=qu}
C {lab_pin.sym} -100 1860 0 0 {name=l104 lab=qd}
C {lab_wire.sym} 440 1560 0 0 {name=l105 lab=ur}
C {lab_wire.sym} 160 1860 0 0 {name=l106 lab=dr}
C {lab_wire.sym} 620 1665 0 1 {name=l107 lab=rm}
C {lab_wire.sym} 800 1560 0 0 {name=l108 lab=both}
C {lab_wire.sym} 1560 1560 0 0 {name=l109 lab=slow_in}
C {lab_wire.sym} 1800 1680 0 0 {name=l110 lab=slow}
C {lab_wire.sym} 2420 1560 0 0 {name=l111 lab=rstb}
C {lab_pin.sym} 3260 1560 0 1 {name=l112 lab=rst}
T {2:1} 110 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPUR W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1470 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l114 lab=vdd}
T {drives the nand only} 110 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1620 0 0 {name=MNUR W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1650 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 1620 0 1 {name=l116 lab=vss}
T {2:1} 110 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPDR W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1770 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l118 lab=vdd}
T {drives the nand only} 110 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MNDR W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1950 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 20 1920 0 1 {name=l120 lab=vss}
T {nand of ur and dr} 710 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MR1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1470 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 620 1500 0 1 {name=l122 lab=vdd}
T {nand of ur and dr} 1130 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=MR2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 1500 0 0 {name=l123 lab=dr}
C {lab_pin.sym} 1020 1470 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 1020 1500 0 1 {name=l125 lab=vdd}
T {stacked, wider
than the pmos} 710 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1620 0 0 {name=MR3 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1620 0 1 {name=l126 lab=vss}
T {stacked, wider
than the pmos} 710 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1710 0 0 {name=MR4 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1740 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 620 1710 0 1 {name=l128 lab=vss}
T {drives the delay resistor} 1410 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1500 0 0 {name=MPR5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1470 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1320 1500 0 1 {name=l130 lab=vdd}
T {drives the delay resistor} 1410 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1620 0 0 {name=MNR5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1650 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1320 1620 0 1 {name=l132 lab=vss}
T {with CD and the weak
driver, up and dn stay
high until both pumps'
currents settle} 1600 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 1620 0 0 {name=RD W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1620 0 0 {name=l133 lab=vss}
T {reset of 345 to 626 ps
over the corners} 1990 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1740 0 0 {name=CD model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1880 1770 3 0 {name=l134 lab=vss}
T {squares the slow edge} 2310 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1500 0 0 {name=MPR6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 1470 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2220 1500 0 1 {name=l136 lab=vdd}
T {squares the slow edge} 2310 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1620 0 0 {name=MNR6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 1650 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 2220 1620 0 1 {name=l138 lab=vss}
T {2:1} 2810 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1500 0 0 {name=MPRB W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 1470 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2720 1500 0 1 {name=l140 lab=vdd}
T {drives both reset devices} 2810 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1620 0 0 {name=MNRB W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 1650 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 2720 1620 0 1 {name=l142 lab=vss}
T {wire load} 3050 1612 0 0 0.2 0.2 {}
C {capa.sym} 3000 1620 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 3000 1650 3 0 {name=l143 lab=vss}
T {wire load} 2550 1612 0 0 0.2 0.2 {}
C {capa.sym} 2500 1620 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2500 1650 3 0 {name=l144 lab=vss}
T {wire load} 370 1612 0 0 0.2 0.2 {}
C {capa.sym} 320 1620 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 1650 3 0 {name=l145 lab=vss}
T {wire load} 370 1912 0 0 0.2 0.2 {}
C {capa.sym} 320 1920 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 1950 3 0 {name=l146 lab=vss}
