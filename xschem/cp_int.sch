v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=up}
C {ipin.sym} 0 40 0 0 {name=p2 lab=upb}
C {ipin.sym} 0 80 0 0 {name=p3 lab=dn}
C {ipin.sym} 0 120 0 0 {name=p4 lab=dnb}
C {ipin.sym} 0 160 0 0 {name=p5 lab=hold}
C {opin.sym} 0 200 0 0 {name=p6 lab=out}
C {ipin.sym} 0 240 0 0 {name=p7 lab=iref}
C {iopin.sym} 0 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 320 0 0 {name=p9 lab=vss}
T {reference and 160 uA mirrors, 5 uA units} 240 -110 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 W=6 L=2 nf=2 mult=5 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 0 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 320 -30 0 1 {name=l2 lab=iref}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vss}
T {diode for the 25 uA iref, L=2 for matching} 230 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=M2 W=6 L=2 nf=2 mult=5 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 0 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 580 -30 0 1 {name=l6 lab=bias_p}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vss}
T {25 uA into the p diode} 490 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 0 0 0 {name=M3 W=12 L=2 nf=2 mult=5 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 0 0 0 {name=l9 lab=bias_p}
C {lab_pin.sym} 840 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 840 30 0 1 {name=l11 lab=bias_p}
C {lab_pin.sym} 840 0 0 1 {name=l12 lab=vdd}
T {p diode, 5 units like the n diode} 750 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M4 W=12 L=2 nf=2 mult=32 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 0 0 0 {name=l13 lab=bias_p}
C {lab_pin.sym} 1100 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=source}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
T {32 units give 160 uA} 1010 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 0 0 0 {name=M5 W=6 L=2 nf=2 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 0 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 1360 -30 0 1 {name=l18 lab=sink}
C {lab_pin.sym} 1360 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1360 0 0 1 {name=l20 lab=vss}
T {32 units give 160 uA} 1270 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l21 lab=bias_p}
C {lab_pin.sym} 1600 30 0 0 {name=l22 lab=vdd}
T {200 fF against kickback from the source} 1530 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 0 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1860 -30 0 0 {name=l23 lab=iref}
C {lab_pin.sym} 1860 30 0 0 {name=l24 lab=vss}
T {200 fF against kickback from the sink} 1790 50 0 0 0.2 0.2 {}
T {steering switches} 240 190 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M6 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 300 0 0 {name=l25 lab=up_on_b}
C {lab_pin.sym} 320 270 0 1 {name=l26 lab=source}
C {lab_pin.sym} 320 330 0 1 {name=l27 lab=out}
C {lab_pin.sym} 320 300 0 1 {name=l28 lab=vdd}
T {minimum L for speed, about 60 mV at 160 uA and 1.35 V} 230 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 300 0 0 {name=M7 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 300 0 0 {name=l29 lab=up_off_b}
C {lab_pin.sym} 580 270 0 1 {name=l30 lab=source}
C {lab_pin.sym} 580 330 0 1 {name=l31 lab=dump}
C {lab_pin.sym} 580 300 0 1 {name=l32 lab=vdd}
T {same as the out switch, so source sits still} 490 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 300 0 0 {name=M8 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 300 0 0 {name=l33 lab=dn_on}
C {lab_pin.sym} 840 270 0 1 {name=l34 lab=out}
C {lab_pin.sym} 840 330 0 1 {name=l35 lab=sink}
C {lab_pin.sym} 840 300 0 1 {name=l36 lab=vss}
T {minimum L for speed, about 30 mV at 160 uA and 0.35 V} 750 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 300 0 0 {name=M9 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 300 0 0 {name=l37 lab=dn_off}
C {lab_pin.sym} 1100 270 0 1 {name=l38 lab=dump}
C {lab_pin.sym} 1100 330 0 1 {name=l39 lab=sink}
C {lab_pin.sym} 1100 300 0 1 {name=l40 lab=vss}
T {same as the out switch, so sink sits still} 1010 350 0 0 0.2 0.2 {}
C {capa.sym} 1340 300 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1340 270 0 0 {name=l41 lab=source}
C {lab_pin.sym} 1340 330 0 0 {name=l42 lab=vss}
T {wire load} 1300 350 0 0 0.2 0.2 {}
C {capa.sym} 1600 300 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 270 0 0 {name=l43 lab=sink}
C {lab_pin.sym} 1600 330 0 0 {name=l44 lab=vss}
T {wire load} 1560 350 0 0 0.2 0.2 {}
C {capa.sym} 1860 300 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1860 270 0 0 {name=l45 lab=out}
C {lab_pin.sym} 1860 330 0 0 {name=l46 lab=vss}
T {wire load} 1820 350 0 0 0.2 0.2 {}
T {input buffers} 240 490 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M10 W=3.75 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 600 0 0 {name=l47 lab=upb}
C {lab_pin.sym} 320 570 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 320 630 0 1 {name=l49 lab=up_in}
C {lab_pin.sym} 320 600 0 1 {name=l50 lab=vdd}
T {small load on the pfd} 230 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 600 0 0 {name=M11 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 600 0 0 {name=l51 lab=upb}
C {lab_pin.sym} 580 570 0 1 {name=l52 lab=up_in}
C {lab_pin.sym} 580 630 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 580 600 0 1 {name=l54 lab=vss}
T {small load on the pfd} 490 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 600 0 0 {name=M12 W=3.75 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 600 0 0 {name=l55 lab=up}
C {lab_pin.sym} 840 570 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 840 630 0 1 {name=l57 lab=upb_in}
C {lab_pin.sym} 840 600 0 1 {name=l58 lab=vdd}
T {small load on the pfd} 750 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 600 0 0 {name=M13 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 600 0 0 {name=l59 lab=up}
C {lab_pin.sym} 1100 570 0 1 {name=l60 lab=upb_in}
C {lab_pin.sym} 1100 630 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1100 600 0 1 {name=l62 lab=vss}
T {small load on the pfd} 1010 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 600 0 0 {name=M14 W=3.75 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 600 0 0 {name=l63 lab=dnb}
C {lab_pin.sym} 1360 570 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1360 630 0 1 {name=l65 lab=dn_in}
C {lab_pin.sym} 1360 600 0 1 {name=l66 lab=vdd}
T {small load on the pfd} 1270 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M15 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 600 0 0 {name=l67 lab=dnb}
C {lab_pin.sym} 1620 570 0 1 {name=l68 lab=dn_in}
C {lab_pin.sym} 1620 630 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l70 lab=vss}
T {small load on the pfd} 1530 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 600 0 0 {name=M16 W=3.75 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 600 0 0 {name=l71 lab=dn}
C {lab_pin.sym} 1880 570 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1880 630 0 1 {name=l73 lab=dnb_in}
C {lab_pin.sym} 1880 600 0 1 {name=l74 lab=vdd}
T {small load on the pfd} 1790 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 600 0 0 {name=M17 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 600 0 0 {name=l75 lab=dn}
C {lab_pin.sym} 2140 570 0 1 {name=l76 lab=dnb_in}
C {lab_pin.sym} 2140 630 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2140 600 0 1 {name=l78 lab=vss}
T {small load on the pfd} 2050 650 0 0 0.2 0.2 {}
T {switch drivers, up} 240 790 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 900 0 0 {name=l79 lab=hold}
C {lab_pin.sym} 320 870 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 320 930 0 1 {name=l81 lab=run}
C {lab_pin.sym} 320 900 0 1 {name=l82 lab=vdd}
T {static level, minimum size} 230 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 900 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 900 0 0 {name=l83 lab=hold}
C {lab_pin.sym} 580 870 0 1 {name=l84 lab=run}
C {lab_pin.sym} 580 930 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 580 900 0 1 {name=l86 lab=vss}
T {static level, minimum size} 490 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 900 0 0 {name=M20 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 900 0 0 {name=l87 lab=up_in}
C {lab_pin.sym} 840 870 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 840 930 0 1 {name=l89 lab=up_on_b}
C {lab_pin.sym} 840 900 0 1 {name=l90 lab=vdd}
T {ends the up pulse, sized with the dn drivers for equal charge} 750 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 900 0 0 {name=M21 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 900 0 0 {name=l91 lab=run}
C {lab_pin.sym} 1100 870 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 1100 930 0 1 {name=l93 lab=up_on_b}
C {lab_pin.sym} 1100 900 0 1 {name=l94 lab=vdd}
T {static input, same size} 1010 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 900 0 0 {name=M22 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 900 0 0 {name=l95 lab=up_in}
C {lab_pin.sym} 1360 870 0 1 {name=l96 lab=up_on_b}
C {lab_pin.sym} 1360 930 0 1 {name=l97 lab=up_on_b_n}
C {lab_pin.sym} 1360 900 0 1 {name=l98 lab=vss}
T {starts the up pulse, stacked} 1270 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M23 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 900 0 0 {name=l99 lab=run}
C {lab_pin.sym} 1620 870 0 1 {name=l100 lab=up_on_b_n}
C {lab_pin.sym} 1620 930 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1620 900 0 1 {name=l102 lab=vss}
T {static input at the rail} 1530 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 900 0 0 {name=M24 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 900 0 0 {name=l103 lab=hold}
C {lab_pin.sym} 1880 870 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 1880 930 0 1 {name=l105 lab=up_off_b_p}
C {lab_pin.sym} 1880 900 0 1 {name=l106 lab=vdd}
T {static input at the rail} 1790 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 900 0 0 {name=M25 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 900 0 0 {name=l107 lab=upb_in}
C {lab_pin.sym} 2140 870 0 1 {name=l108 lab=up_off_b_p}
C {lab_pin.sym} 2140 930 0 1 {name=l109 lab=up_off_b}
C {lab_pin.sym} 2140 900 0 1 {name=l110 lab=vdd}
T {stacked, slower than the out switch} 2050 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 900 0 0 {name=M26 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2360 900 0 0 {name=l111 lab=upb_in}
C {lab_pin.sym} 2400 870 0 1 {name=l112 lab=up_off_b}
C {lab_pin.sym} 2400 930 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 2400 900 0 1 {name=l114 lab=vss}
T {reopens dump ahead of out} 2310 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 900 0 0 {name=M27 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 900 0 0 {name=l115 lab=hold}
C {lab_pin.sym} 2660 870 0 1 {name=l116 lab=up_off_b}
C {lab_pin.sym} 2660 930 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2660 900 0 1 {name=l118 lab=vss}
T {static input, same size} 2570 950 0 0 0.2 0.2 {}
T {switch drivers, down} 240 1090 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=M28 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1200 0 0 {name=l119 lab=hold}
C {lab_pin.sym} 320 1170 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 320 1230 0 1 {name=l121 lab=dn_on_p}
C {lab_pin.sym} 320 1200 0 1 {name=l122 lab=vdd}
T {static input at the rail} 230 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1200 0 0 {name=M29 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1200 0 0 {name=l123 lab=dnb_in}
C {lab_pin.sym} 580 1170 0 1 {name=l124 lab=dn_on_p}
C {lab_pin.sym} 580 1230 0 1 {name=l125 lab=dn_on}
C {lab_pin.sym} 580 1200 0 1 {name=l126 lab=vdd}
T {starts the dn pulse, stacked} 490 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1200 0 0 {name=M30 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 1200 0 0 {name=l127 lab=dnb_in}
C {lab_pin.sym} 840 1170 0 1 {name=l128 lab=dn_on}
C {lab_pin.sym} 840 1230 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 840 1200 0 1 {name=l130 lab=vss}
T {ends the dn pulse} 750 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1200 0 0 {name=M31 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1200 0 0 {name=l131 lab=hold}
C {lab_pin.sym} 1100 1170 0 1 {name=l132 lab=dn_on}
C {lab_pin.sym} 1100 1230 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1100 1200 0 1 {name=l134 lab=vss}
T {static input, same size} 1010 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1200 0 0 {name=M32 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1200 0 0 {name=l135 lab=dn_in}
C {lab_pin.sym} 1360 1170 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 1360 1230 0 1 {name=l137 lab=dn_off}
C {lab_pin.sym} 1360 1200 0 1 {name=l138 lab=vdd}
T {reopens dump ahead of out} 1270 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M33 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1200 0 0 {name=l139 lab=run}
C {lab_pin.sym} 1620 1170 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 1620 1230 0 1 {name=l141 lab=dn_off}
C {lab_pin.sym} 1620 1200 0 1 {name=l142 lab=vdd}
T {static input, same size} 1530 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1200 0 0 {name=M34 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 1200 0 0 {name=l143 lab=dn_in}
C {lab_pin.sym} 1880 1170 0 1 {name=l144 lab=dn_off}
C {lab_pin.sym} 1880 1230 0 1 {name=l145 lab=dn_off_n}
C {lab_pin.sym} 1880 1200 0 1 {name=l146 lab=vss}
T {stacked, slower than the out switch} 1790 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1200 0 0 {name=M35 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 1200 0 0 {name=l147 lab=run}
C {lab_pin.sym} 2140 1170 0 1 {name=l148 lab=dn_off_n}
C {lab_pin.sym} 2140 1230 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 2140 1200 0 1 {name=l150 lab=vss}
T {static input at the rail} 2050 1250 0 0 0.2 0.2 {}
C {capa.sym} 2380 1200 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2380 1170 0 0 {name=l151 lab=up_on_b}
C {lab_pin.sym} 2380 1230 0 0 {name=l152 lab=vss}
T {wire load} 2340 1250 0 0 0.2 0.2 {}
C {capa.sym} 2640 1200 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2640 1170 0 0 {name=l153 lab=up_off_b}
C {lab_pin.sym} 2640 1230 0 0 {name=l154 lab=vss}
T {wire load} 2600 1250 0 0 0.2 0.2 {}
C {capa.sym} 2900 1200 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2900 1170 0 0 {name=l155 lab=dn_on}
C {lab_pin.sym} 2900 1230 0 0 {name=l156 lab=vss}
T {wire load} 2860 1250 0 0 0.2 0.2 {}
C {capa.sym} 3160 1200 0 0 {name=Cw7 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 3160 1170 0 0 {name=l157 lab=dn_off}
C {lab_pin.sym} 3160 1230 0 0 {name=l158 lab=vss}
T {wire load} 3120 1250 0 0 0.2 0.2 {}
T {dump amplifier, n-input half} 240 1390 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=M36 W=6 L=2 nf=2 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1500 0 0 {name=l159 lab=iref}
C {lab_pin.sym} 320 1470 0 1 {name=l160 lab=tail_n}
C {lab_pin.sym} 320 1530 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 320 1500 0 1 {name=l162 lab=vss}
T {160 uA tail, 32 units from iref} 230 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1500 0 0 {name=M37 W=40 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1500 0 0 {name=l163 lab=out}
C {lab_pin.sym} 580 1470 0 1 {name=l164 lab=amp_a}
C {lab_pin.sym} 580 1530 0 1 {name=l165 lab=tail_n}
C {lab_pin.sym} 580 1500 0 1 {name=l166 lab=vss}
T {lvt pair follows out up to 1.35 V at 1.71 V} 490 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 1500 0 0 {name=M38 W=40 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 1500 0 0 {name=l167 lab=dump}
C {lab_pin.sym} 840 1470 0 1 {name=l168 lab=dump}
C {lab_pin.sym} 840 1530 0 1 {name=l169 lab=tail_n}
C {lab_pin.sym} 840 1500 0 1 {name=l170 lab=vss}
T {wide for gm, dump within about 10 mV of out over the window} 750 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1500 0 0 {name=M39 W=80 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1500 0 0 {name=l171 lab=amp_a}
C {lab_pin.sym} 1100 1470 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 1100 1530 0 1 {name=l173 lab=amp_a}
C {lab_pin.sym} 1100 1500 0 1 {name=l174 lab=vdd}
T {wide lvt load, low Vsg for less offset at 1.35 V} 1010 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 1500 0 0 {name=M40 W=80 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1500 0 0 {name=l175 lab=amp_a}
C {lab_pin.sym} 1360 1470 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} 1360 1530 0 1 {name=l177 lab=dump}
C {lab_pin.sym} 1360 1500 0 1 {name=l178 lab=vdd}
T {matched to the load diode} 1270 1550 0 0 0.2 0.2 {}
T {dump amplifier, p-input half} 240 1690 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1800 0 0 {name=M41 W=12 L=2 nf=2 mult=32 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1800 0 0 {name=l179 lab=bias_p}
C {lab_pin.sym} 320 1770 0 1 {name=l180 lab=vdd}
C {lab_pin.sym} 320 1830 0 1 {name=l181 lab=tail_p}
C {lab_pin.sym} 320 1800 0 1 {name=l182 lab=vdd}
T {160 uA tail from bias_p} 230 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1800 0 0 {name=M42 W=80 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1800 0 0 {name=l183 lab=out}
C {lab_pin.sym} 580 1770 0 1 {name=l184 lab=tail_p}
C {lab_pin.sym} 580 1830 0 1 {name=l185 lab=amp_b}
C {lab_pin.sym} 580 1800 0 1 {name=l186 lab=vdd}
T {lvt pair follows out down to 0.35 V} 490 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 1800 0 0 {name=M43 W=80 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 1800 0 0 {name=l187 lab=dump}
C {lab_pin.sym} 840 1770 0 1 {name=l188 lab=tail_p}
C {lab_pin.sym} 840 1830 0 1 {name=l189 lab=dump}
C {lab_pin.sym} 840 1800 0 1 {name=l190 lab=vdd}
T {wide for gm, dump within about 10 mV of out over the window} 750 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 1800 0 0 {name=M44 W=60 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1800 0 0 {name=l191 lab=amp_b}
C {lab_pin.sym} 1100 1770 0 1 {name=l192 lab=amp_b}
C {lab_pin.sym} 1100 1830 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 1100 1800 0 1 {name=l194 lab=vss}
T {wide lvt load, low Vgs for less offset at 0.35 V} 1010 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 1800 0 0 {name=M45 W=60 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1800 0 0 {name=l195 lab=amp_b}
C {lab_pin.sym} 1360 1770 0 1 {name=l196 lab=dump}
C {lab_pin.sym} 1360 1830 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 1360 1800 0 1 {name=l198 lab=vss}
T {matched to the load diode} 1270 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1800 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 0 {name=l199 lab=dump}
C {lab_pin.sym} 1600 1830 0 0 {name=l200 lab=vss}
T {1 pF holds dump while the switches move} 1530 1850 0 0 0.2 0.2 {}
C {capa.sym} 1860 1800 0 0 {name=Cw8 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1860 1770 0 0 {name=l201 lab=dump}
C {lab_pin.sym} 1860 1830 0 0 {name=l202 lab=vss}
T {wire load} 1820 1850 0 0 0.2 0.2 {}
