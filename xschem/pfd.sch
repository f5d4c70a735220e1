v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 40 0 0 {name=p2 lab=fb}
C {opin.sym} 0 80 0 0 {name=p3 lab=up}
C {opin.sym} 0 120 0 0 {name=p4 lab=upb}
C {opin.sym} 0 160 0 0 {name=p5 lab=dn}
C {opin.sym} 0 200 0 0 {name=p6 lab=dnb}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 280 0 0 {name=p8 lab=vss}
T {up flip-flop, set by ref} 200 20 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 180 0 0 {name=MU1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 180 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 280 150 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 280 210 0 1 {name=l3 lab=yu}
C {lab_pin.sym} 280 180 0 1 {name=l4 lab=vdd}
T {precharges y while the input is low} 170 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 180 0 0 {name=MU2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 180 0 0 {name=l5 lab=rst}
C {lab_pin.sym} 700 150 0 1 {name=l6 lab=yu}
C {lab_pin.sym} 700 210 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 700 180 0 1 {name=l8 lab=vss}
T {discharges y on reset, outruns the precharge} 590 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 180 0 0 {name=MU3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 180 0 0 {name=l9 lab=yu}
C {lab_pin.sym} 1120 150 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 1120 210 0 1 {name=l11 lab=qu}
C {lab_pin.sym} 1120 180 0 1 {name=l12 lab=vdd}
T {pulls q high once y falls} 1010 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 180 0 0 {name=MU4 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 180 0 0 {name=l13 lab=ref}
C {lab_pin.sym} 1540 150 0 1 {name=l14 lab=qu}
C {lab_pin.sym} 1540 210 0 1 {name=l15 lab=bu}
C {lab_pin.sym} 1540 180 0 1 {name=l16 lab=vss}
T {sets q low on the rising edge, stacked} 1430 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 180 0 0 {name=MU5 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 180 0 0 {name=l17 lab=yu}
C {lab_pin.sym} 1960 150 0 1 {name=l18 lab=bu}
C {lab_pin.sym} 1960 210 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1960 180 0 1 {name=l20 lab=vss}
T {stacked with the clocked device} 1850 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 180 0 0 {name=MU6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2340 180 0 0 {name=l21 lab=rstb}
C {lab_pin.sym} 2380 150 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 2380 210 0 1 {name=l23 lab=qu}
C {lab_pin.sym} 2380 180 0 1 {name=l24 lab=vdd}
T {pulls q high as soon as the nand fires} 2270 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 440 0 0 {name=MPU0 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 440 0 0 {name=l25 lab=qu}
C {lab_pin.sym} 280 410 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 280 470 0 1 {name=l27 lab=ui}
C {lab_pin.sym} 280 440 0 1 {name=l28 lab=vdd}
T {2:1} 170 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 440 0 0 {name=MNU0 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 440 0 0 {name=l29 lab=qu}
C {lab_pin.sym} 700 410 0 1 {name=l30 lab=ui}
C {lab_pin.sym} 700 470 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 700 440 0 1 {name=l32 lab=vss}
T {keeps the output load off q} 590 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 440 0 0 {name=MPUA W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 440 0 0 {name=l33 lab=ui}
C {lab_pin.sym} 1120 410 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1120 470 0 1 {name=l35 lab=ua}
C {lab_pin.sym} 1120 440 0 1 {name=l36 lab=vdd}
T {2:1} 1010 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 440 0 0 {name=MNUA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 440 0 0 {name=l37 lab=ui}
C {lab_pin.sym} 1540 410 0 1 {name=l38 lab=ua}
C {lab_pin.sym} 1540 470 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1540 440 0 1 {name=l40 lab=vss}
T {first of two inversions to the true output} 1430 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 440 0 0 {name=MUT W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 440 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1960 410 0 1 {name=l42 lab=ut}
C {lab_pin.sym} 1960 470 0 1 {name=l43 lab=ui}
C {lab_pin.sym} 1960 440 0 1 {name=l44 lab=vss}
T {pass gate with the delay of MNUA} 1850 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 440 0 0 {name=MUU W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2340 440 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 2380 410 0 1 {name=l46 lab=ui}
C {lab_pin.sym} 2380 470 0 1 {name=l47 lab=ut}
C {lab_pin.sym} 2380 440 0 1 {name=l48 lab=vdd}
T {pass gate partner} 2270 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 700 0 0 {name=MPUK W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 700 0 0 {name=l49 lab=ua}
C {lab_pin.sym} 280 670 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 280 730 0 1 {name=l51 lab=ut}
C {lab_pin.sym} 280 700 0 1 {name=l52 lab=vdd}
T {weak keeper} 170 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 700 0 0 {name=MNUK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 700 0 0 {name=l53 lab=ua}
C {lab_pin.sym} 700 670 0 1 {name=l54 lab=ut}
C {lab_pin.sym} 700 730 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 700 700 0 1 {name=l56 lab=vss}
T {weak, pulls the crossing to mid-swing} 590 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=MPUL W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 700 0 0 {name=l57 lab=ut}
C {lab_pin.sym} 1120 670 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1120 730 0 1 {name=l59 lab=ua}
C {lab_pin.sym} 1120 700 0 1 {name=l60 lab=vdd}
T {weak keeper} 1010 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 700 0 0 {name=MNUL W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 700 0 0 {name=l61 lab=ut}
C {lab_pin.sym} 1540 670 0 1 {name=l62 lab=ua}
C {lab_pin.sym} 1540 730 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1540 700 0 1 {name=l64 lab=vss}
T {weak, pulls the crossing to mid-swing} 1430 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 700 0 0 {name=MPUB W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 700 0 0 {name=l65 lab=ua}
C {lab_pin.sym} 1960 670 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1960 730 0 1 {name=l67 lab=up}
C {lab_pin.sym} 1960 700 0 1 {name=l68 lab=vdd}
T {drives both pumps, 2:1} 1850 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 700 0 0 {name=MNUB W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2340 700 0 0 {name=l69 lab=ua}
C {lab_pin.sym} 2380 670 0 1 {name=l70 lab=up}
C {lab_pin.sym} 2380 730 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2380 700 0 1 {name=l72 lab=vss}
T {drives both pumps' switch gates} 2270 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 960 0 0 {name=MPUC W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 960 0 0 {name=l73 lab=ut}
C {lab_pin.sym} 280 930 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 280 990 0 1 {name=l75 lab=upb}
C {lab_pin.sym} 280 960 0 1 {name=l76 lab=vdd}
T {drives both pumps, 2:1} 170 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 960 0 0 {name=MNUC W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 960 0 0 {name=l77 lab=ut}
C {lab_pin.sym} 700 930 0 1 {name=l78 lab=upb}
C {lab_pin.sym} 700 990 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 700 960 0 1 {name=l80 lab=vss}
T {drives both pumps' switch gates} 590 1010 0 0 0.2 0.2 {}
T {down flip-flop, set by fb} 200 1220 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1300 0 0 {name=MD1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 1300 0 0 {name=l81 lab=fb}
C {lab_pin.sym} 280 1270 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 280 1330 0 1 {name=l83 lab=yd}
C {lab_pin.sym} 280 1300 0 1 {name=l84 lab=vdd}
T {precharges y while the input is low} 170 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1300 0 0 {name=MD2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 1300 0 0 {name=l85 lab=rst}
C {lab_pin.sym} 700 1270 0 1 {name=l86 lab=yd}
C {lab_pin.sym} 700 1330 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 700 1300 0 1 {name=l88 lab=vss}
T {discharges y on reset, outruns the precharge} 590 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1300 0 0 {name=MD3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 1300 0 0 {name=l89 lab=yd}
C {lab_pin.sym} 1120 1270 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1120 1330 0 1 {name=l91 lab=qd}
C {lab_pin.sym} 1120 1300 0 1 {name=l92 lab=vdd}
T {pulls q high once y falls} 1010 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1300 0 0 {name=MD4 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 1300 0 0 {name=l93 lab=fb}
C {lab_pin.sym} 1540 1270 0 1 {name=l94 lab=qd}
C {lab_pin.sym} 1540 1330 0 1 {name=l95 lab=bd}
C {lab_pin.sym} 1540 1300 0 1 {name=l96 lab=vss}
T {sets q low on the rising edge, stacked} 1430 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 1300 0 0 {name=MD5 W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 1300 0 0 {name=l97 lab=yd}
C {lab_pin.sym} 1960 1270 0 1 {name=l98 lab=bd}
C {lab_pin.sym} 1960 1330 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1960 1300 0 1 {name=l100 lab=vss}
T {stacked with the clocked device} 1850 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 1300 0 0 {name=MD6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2340 1300 0 0 {name=l101 lab=rstb}
C {lab_pin.sym} 2380 1270 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 2380 1330 0 1 {name=l103 lab=qd}
C {lab_pin.sym} 2380 1300 0 1 {name=l104 lab=vdd}
T {pulls q high as soon as the nand fires} 2270 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1560 0 0 {name=MPD0 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 1560 0 0 {name=l105 lab=qd}
C {lab_pin.sym} 280 1530 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 280 1590 0 1 {name=l107 lab=di}
C {lab_pin.sym} 280 1560 0 1 {name=l108 lab=vdd}
T {2:1} 170 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1560 0 0 {name=MND0 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 1560 0 0 {name=l109 lab=qd}
C {lab_pin.sym} 700 1530 0 1 {name=l110 lab=di}
C {lab_pin.sym} 700 1590 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 700 1560 0 1 {name=l112 lab=vss}
T {keeps the output load off q} 590 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1560 0 0 {name=MPDA W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 1560 0 0 {name=l113 lab=di}
C {lab_pin.sym} 1120 1530 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1120 1590 0 1 {name=l115 lab=da}
C {lab_pin.sym} 1120 1560 0 1 {name=l116 lab=vdd}
T {2:1} 1010 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1560 0 0 {name=MNDA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 1560 0 0 {name=l117 lab=di}
C {lab_pin.sym} 1540 1530 0 1 {name=l118 lab=da}
C {lab_pin.sym} 1540 1590 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1540 1560 0 1 {name=l120 lab=vss}
T {first of two inversions to the true output} 1430 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 1560 0 0 {name=MDT W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 1560 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1960 1530 0 1 {name=l122 lab=dt}
C {lab_pin.sym} 1960 1590 0 1 {name=l123 lab=di}
C {lab_pin.sym} 1960 1560 0 1 {name=l124 lab=vss}
T {pass gate with the delay of MNDA} 1850 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 1560 0 0 {name=MDU W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2340 1560 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 2380 1530 0 1 {name=l126 lab=di}
C {lab_pin.sym} 2380 1590 0 1 {name=l127 lab=dt}
C {lab_pin.sym} 2380 1560 0 1 {name=l128 lab=vdd}
T {pass gate partner} 2270 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1820 0 0 {name=MPDK W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 1820 0 0 {name=l129 lab=da}
C {lab_pin.sym} 280 1790 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 280 1850 0 1 {name=l131 lab=dt}
C {lab_pin.sym} 280 1820 0 1 {name=l132 lab=vdd}
T {weak keeper} 170 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1820 0 0 {name=MNDK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 1820 0 0 {name=l133 lab=da}
C {lab_pin.sym} 700 1790 0 1 {name=l134 lab=dt}
C {lab_pin.sym} 700 1850 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 700 1820 0 1 {name=l136 lab=vss}
T {weak, pulls the crossing to mid-swing} 590 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1820 0 0 {name=MPDL W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 1820 0 0 {name=l137 lab=dt}
C {lab_pin.sym} 1120 1790 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 1120 1850 0 1 {name=l139 lab=da}
C {lab_pin.sym} 1120 1820 0 1 {name=l140 lab=vdd}
T {weak keeper} 1010 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1820 0 0 {name=MNDL W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 1820 0 0 {name=l141 lab=dt}
C {lab_pin.sym} 1540 1790 0 1 {name=l142 lab=da}
C {lab_pin.sym} 1540 1850 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1540 1820 0 1 {name=l144 lab=vss}
T {weak, pulls the crossing to mid-swing} 1430 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 1820 0 0 {name=MPDB W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 1820 0 0 {name=l145 lab=da}
C {lab_pin.sym} 1960 1790 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 1960 1850 0 1 {name=l147 lab=dn}
C {lab_pin.sym} 1960 1820 0 1 {name=l148 lab=vdd}
T {drives both pumps, 2:1} 1850 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 1820 0 0 {name=MNDB W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2340 1820 0 0 {name=l149 lab=da}
C {lab_pin.sym} 2380 1790 0 1 {name=l150 lab=dn}
C {lab_pin.sym} 2380 1850 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2380 1820 0 1 {name=l152 lab=vss}
T {drives both pumps' switch gates} 2270 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 2080 0 0 {name=MPDC W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 2080 0 0 {name=l153 lab=dt}
C {lab_pin.sym} 280 2050 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 280 2110 0 1 {name=l155 lab=dnb}
C {lab_pin.sym} 280 2080 0 1 {name=l156 lab=vdd}
T {drives both pumps, 2:1} 170 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 2080 0 0 {name=MNDC W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 2080 0 0 {name=l157 lab=dt}
C {lab_pin.sym} 700 2050 0 1 {name=l158 lab=dnb}
C {lab_pin.sym} 700 2110 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 700 2080 0 1 {name=l160 lab=vss}
T {drives both pumps' switch gates} 590 2130 0 0 0.2 0.2 {}
T {reset} 200 2420 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 2420 0 0 {name=MR1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 2420 0 0 {name=l161 lab=ui}
C {lab_pin.sym} 280 2390 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 280 2450 0 1 {name=l163 lab=rstb}
C {lab_pin.sym} 280 2420 0 1 {name=l164 lab=vdd}
T {nand of both outputs} 170 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 2420 0 0 {name=MR2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 2420 0 0 {name=l165 lab=di}
C {lab_pin.sym} 700 2390 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 700 2450 0 1 {name=l167 lab=rstb}
C {lab_pin.sym} 700 2420 0 1 {name=l168 lab=vdd}
T {nand of both outputs} 590 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2420 0 0 {name=MR3 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 2420 0 0 {name=l169 lab=ui}
C {lab_pin.sym} 1120 2390 0 1 {name=l170 lab=rstb}
C {lab_pin.sym} 1120 2450 0 1 {name=l171 lab=rm}
C {lab_pin.sym} 1120 2420 0 1 {name=l172 lab=vss}
T {stacked, twice the inverter width} 1010 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2420 0 0 {name=MR4 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 2420 0 0 {name=l173 lab=di}
C {lab_pin.sym} 1540 2390 0 1 {name=l174 lab=rm}
C {lab_pin.sym} 1540 2450 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1540 2420 0 1 {name=l176 lab=vss}
T {stacked, twice the inverter width} 1430 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 2420 0 0 {name=MPRB W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 2420 0 0 {name=l177 lab=rstb}
C {lab_pin.sym} 1960 2390 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 1960 2450 0 1 {name=l179 lab=rst}
C {lab_pin.sym} 1960 2420 0 1 {name=l180 lab=vdd}
T {drives both reset devices} 1850 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 2420 0 0 {name=MNRB W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2340 2420 0 0 {name=l181 lab=rstb}
C {lab_pin.sym} 2380 2390 0 1 {name=l182 lab=rst}
C {lab_pin.sym} 2380 2450 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2380 2420 0 1 {name=l184 lab=vss}
T {drives both reset devices} 2270 2470 0 0 0.2 0.2 {}
C {capa.sym} 260 2680 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 260 2650 0 0 {name=l185 lab=rst}
C {lab_pin.sym} 260 2710 0 0 {name=l186 lab=vss}
T {wire load} 290 2670 0 0 0.2 0.2 {}
C {capa.sym} 680 2680 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 680 2650 0 0 {name=l187 lab=qu}
C {lab_pin.sym} 680 2710 0 0 {name=l188 lab=vss}
T {wire load} 710 2670 0 0 0.2 0.2 {}
C {capa.sym} 1100 2680 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1100 2650 0 0 {name=l189 lab=qd}
C {lab_pin.sym} 1100 2710 0 0 {name=l190 lab=vss}
T {wire load} 1130 2670 0 0 0.2 0.2 {}
