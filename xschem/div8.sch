v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -40 0 0 {name=p1 lab=in}
C {opin.sym} 2100 1420 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -440 0 1 {name=p3 lab=vdd}
C {iopin.sym} -300 -400 0 1 {name=p4 lab=vss}
T {first stage, 1.25 GHz} -60 -340 0 0 0.35 0.35 {}
T {x pull-up stack, sized for 2.75 GHz at ss} 120 -168 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M11 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {x pull-up stack, clocked half} 120 -48 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M12 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {x pull-down, one device against two} 120 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {precharges y within half a cycle} 520 -48 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=M14 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {y evaluate stack, wide for speed} 520 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=M15 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {y evaluate stack, clocked foot} 520 192 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M16 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives qb, its feedback and the buffer} 920 -48 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -40 0 0 {name=M17 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {qb discharge stack, clocked} 920 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=M18 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {qb discharge stack} 920 192 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M19 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer} 1160 -200 0 0 0.3 0.3 {}
T {2:1 for even edges} 1320 -48 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -40 0 0 {name=MPB1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeps the next stage off dynamic qb1} 1320 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 80 0 0 {name=MNB1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {second stage, 625 MHz} -60 360 0 0 0.35 0.35 {}
T {x pull-up stack, half rate so smaller} 120 532 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {x pull-up stack, clocked half} 120 652 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {x pull-down, minimum width} 120 772 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {precharges y} 520 652 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 660 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {y evaluate stack} 520 772 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {y evaluate stack, clocked foot} 520 892 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives qb and its feedback} 920 652 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 660 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {qb discharge stack, clocked} 920 772 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 780 0 0 {name=M28 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {qb discharge stack} 920 892 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer} 1160 500 0 0 0.3 0.3 {}
T {near 2:1} 1320 652 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 660 0 0 {name=MPB2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeps the next stage off dynamic qb2} 1320 772 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MNB2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {third stage and output, 156.25 MHz} -60 1060 0 0 0.35 0.35 {}
T {x pull-up stack, half rate so smaller} 120 1232 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1240 0 0 {name=M31 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {x pull-up stack, clocked half} 120 1352 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1360 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {x pull-down, minimum width} 120 1472 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1480 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {precharges y} 520 1352 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1360 0 0 {name=M34 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {y evaluate stack} 520 1472 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1480 0 0 {name=M35 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {y evaluate stack, clocked foot} 520 1592 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives qb, its feedback and the wider buffer} 920 1352 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1360 0 0 {name=M37 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {qb discharge stack, clocked} 920 1472 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1480 0 0 {name=M38 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {qb discharge stack} 920 1592 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer} 1160 1200 0 0 0.3 0.3 {}
T {tapers up to the output driver} 1320 1352 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1360 0 0 {name=MPB3 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fast fall of q3, which sets fb's rise} 1320 1472 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1480 0 0 {name=MNB3 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output driver} 1660 1200 0 0 0.3 0.3 {}
T {2:1, rise matched to refo} 1820 1352 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1360 0 0 {name=MPO W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pfd input, 10 fF of wire and 10 fF of logic} 1820 1472 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1480 0 0 {name=MNO W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {wire load} 1575 75 0 0 0.2 0.2 {}
C {capa.sym} 1560 50 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
T {wire load} 1575 775 0 0 0.2 0.2 {}
C {capa.sym} 1560 750 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
T {wire load} 1575 1475 0 0 0.2 0.2 {}
C {capa.sym} 1560 1450 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
N 20 -130 20 -70 {lab=a1}
C {lab_wire.sym} 20 -100 0 0 {name=l1 lab=a1}
N 20 -10 20 50 {lab=x1}
N 20 -190 20 -210 {lab=vdd}
N 20 -160 40 -160 {lab=vdd}
N 20 -40 40 -40 {lab=vdd}
N 40 -40 40 -210 {lab=vdd}
N 20 -210 40 -210 {lab=vdd}
C {lab_pin.sym} 20 -210 0 0 {name=l2 lab=vdd}
N 20 110 20 130 {lab=vss}
N 20 80 40 80 {lab=vss}
N 40 80 40 130 {lab=vss}
N 20 130 40 130 {lab=vss}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -20 -40 0 0 {name=l4 lab=in}
N 20 20 360 20 {lab=x1}
N 360 20 360 80 {lab=x1}
N 360 80 380 80 {lab=x1}
C {lab_wire.sym} 100 20 0 0 {name=l5 lab=x1}
N 420 -10 420 50 {lab=y1}
N 420 110 420 170 {lab=b1}
C {lab_wire.sym} 420 140 0 0 {name=l6 lab=b1}
N 420 -70 420 -90 {lab=vdd}
N 420 -40 440 -40 {lab=vdd}
N 440 -40 440 -90 {lab=vdd}
N 420 -90 440 -90 {lab=vdd}
C {lab_pin.sym} 420 -90 0 0 {name=l7 lab=vdd}
N 420 80 440 80 {lab=vss}
N 440 80 440 250 {lab=vss}
N 420 200 440 200 {lab=vss}
N 420 230 420 250 {lab=vss}
N 420 250 440 250 {lab=vss}
C {lab_pin.sym} 420 250 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 380 -40 0 0 {name=l9 lab=in}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=in}
N 420 20 740 20 {lab=y1}
C {lab_wire.sym} 500 20 0 0 {name=l11 lab=y1}
N 740 -40 740 200 {lab=y1}
N 740 -40 780 -40 {lab=y1}
N 740 200 780 200 {lab=y1}
N 820 -10 820 50 {lab=qb1}
N 820 110 820 170 {lab=c1}
C {lab_wire.sym} 820 140 0 0 {name=l12 lab=c1}
N 820 -70 820 -90 {lab=vdd}
N 820 -40 840 -40 {lab=vdd}
N 840 -40 840 -90 {lab=vdd}
N 820 -90 840 -90 {lab=vdd}
C {lab_pin.sym} 820 -90 0 0 {name=l13 lab=vdd}
N 820 80 840 80 {lab=vss}
N 840 80 840 250 {lab=vss}
N 820 200 840 200 {lab=vss}
N 820 230 820 250 {lab=vss}
N 820 250 840 250 {lab=vss}
C {lab_pin.sym} 820 250 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 780 80 0 0 {name=l15 lab=in}
N 820 20 1180 20 {lab=qb1}
C {lab_wire.sym} 900 20 0 0 {name=l16 lab=qb1}
N 1140 20 1140 -280 {lab=qb1}
N 1140 -280 -60 -280 {lab=qb1}
N -60 -280 -60 80 {lab=qb1}
N -60 -160 -20 -160 {lab=qb1}
N -60 80 -20 80 {lab=qb1}
N 1180 -40 1180 80 {lab=qb1}
N 1220 -10 1220 50 {lab=ck2}
N 1220 -70 1220 -90 {lab=vdd}
N 1220 -40 1240 -40 {lab=vdd}
N 1240 -40 1240 -90 {lab=vdd}
N 1220 -90 1240 -90 {lab=vdd}
C {lab_pin.sym} 1220 -90 0 0 {name=l17 lab=vdd}
N 1220 110 1220 130 {lab=vss}
N 1220 80 1240 80 {lab=vss}
N 1240 80 1240 130 {lab=vss}
N 1220 130 1240 130 {lab=vss}
C {lab_pin.sym} 1220 130 0 0 {name=l18 lab=vss}
N 1220 20 1640 20 {lab=ck2}
C {lab_pin.sym} 1560 80 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1640 20 0 1 {name=l20 lab=ck2}
N 20 570 20 630 {lab=a2}
C {lab_wire.sym} 20 600 0 0 {name=l21 lab=a2}
N 20 690 20 750 {lab=x2}
N 20 510 20 490 {lab=vdd}
N 20 540 40 540 {lab=vdd}
N 20 660 40 660 {lab=vdd}
N 40 660 40 490 {lab=vdd}
N 20 490 40 490 {lab=vdd}
C {lab_pin.sym} 20 490 0 0 {name=l22 lab=vdd}
N 20 810 20 830 {lab=vss}
N 20 780 40 780 {lab=vss}
N 40 780 40 830 {lab=vss}
N 20 830 40 830 {lab=vss}
C {lab_pin.sym} 20 830 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -20 660 0 0 {name=l24 lab=ck2}
N 20 720 360 720 {lab=x2}
N 360 720 360 780 {lab=x2}
N 360 780 380 780 {lab=x2}
C {lab_wire.sym} 100 720 0 0 {name=l25 lab=x2}
N 420 690 420 750 {lab=y2}
N 420 810 420 870 {lab=b2}
C {lab_wire.sym} 420 840 0 0 {name=l26 lab=b2}
N 420 630 420 610 {lab=vdd}
N 420 660 440 660 {lab=vdd}
N 440 660 440 610 {lab=vdd}
N 420 610 440 610 {lab=vdd}
C {lab_pin.sym} 420 610 0 0 {name=l27 lab=vdd}
N 420 780 440 780 {lab=vss}
N 440 780 440 950 {lab=vss}
N 420 900 440 900 {lab=vss}
N 420 930 420 950 {lab=vss}
N 420 950 440 950 {lab=vss}
C {lab_pin.sym} 420 950 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 380 660 0 0 {name=l29 lab=ck2}
C {lab_pin.sym} 380 900 0 0 {name=l30 lab=ck2}
N 420 720 740 720 {lab=y2}
C {lab_wire.sym} 500 720 0 0 {name=l31 lab=y2}
N 740 660 740 900 {lab=y2}
N 740 660 780 660 {lab=y2}
N 740 900 780 900 {lab=y2}
N 820 690 820 750 {lab=qb2}
N 820 810 820 870 {lab=c2}
C {lab_wire.sym} 820 840 0 0 {name=l32 lab=c2}
N 820 630 820 610 {lab=vdd}
N 820 660 840 660 {lab=vdd}
N 840 660 840 610 {lab=vdd}
N 820 610 840 610 {lab=vdd}
C {lab_pin.sym} 820 610 0 0 {name=l33 lab=vdd}
N 820 780 840 780 {lab=vss}
N 840 780 840 950 {lab=vss}
N 820 900 840 900 {lab=vss}
N 820 930 820 950 {lab=vss}
N 820 950 840 950 {lab=vss}
C {lab_pin.sym} 820 950 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 780 780 0 0 {name=l35 lab=ck2}
N 820 720 1180 720 {lab=qb2}
C {lab_wire.sym} 900 720 0 0 {name=l36 lab=qb2}
N 1140 720 1140 420 {lab=qb2}
N 1140 420 -60 420 {lab=qb2}
N -60 420 -60 780 {lab=qb2}
N -60 540 -20 540 {lab=qb2}
N -60 780 -20 780 {lab=qb2}
N 1180 660 1180 780 {lab=qb2}
N 1220 690 1220 750 {lab=ck3}
N 1220 630 1220 610 {lab=vdd}
N 1220 660 1240 660 {lab=vdd}
N 1240 660 1240 610 {lab=vdd}
N 1220 610 1240 610 {lab=vdd}
C {lab_pin.sym} 1220 610 0 0 {name=l37 lab=vdd}
N 1220 810 1220 830 {lab=vss}
N 1220 780 1240 780 {lab=vss}
N 1240 780 1240 830 {lab=vss}
N 1220 830 1240 830 {lab=vss}
C {lab_pin.sym} 1220 830 0 0 {name=l38 lab=vss}
N 1220 720 1640 720 {lab=ck3}
C {lab_pin.sym} 1560 780 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1640 720 0 1 {name=l40 lab=ck3}
N 20 1270 20 1330 {lab=a3}
C {lab_wire.sym} 20 1300 0 0 {name=l41 lab=a3}
N 20 1390 20 1450 {lab=x3}
N 20 1210 20 1190 {lab=vdd}
N 20 1240 40 1240 {lab=vdd}
N 20 1360 40 1360 {lab=vdd}
N 40 1360 40 1190 {lab=vdd}
N 20 1190 40 1190 {lab=vdd}
C {lab_pin.sym} 20 1190 0 0 {name=l42 lab=vdd}
N 20 1510 20 1530 {lab=vss}
N 20 1480 40 1480 {lab=vss}
N 40 1480 40 1530 {lab=vss}
N 20 1530 40 1530 {lab=vss}
C {lab_pin.sym} 20 1530 0 0 {name=l43 lab=vss}
C {lab_pin.sym} -20 1360 0 0 {name=l44 lab=ck3}
N 20 1420 360 1420 {lab=x3}
N 360 1420 360 1480 {lab=x3}
N 360 1480 380 1480 {lab=x3}
C {lab_wire.sym} 100 1420 0 0 {name=l45 lab=x3}
N 420 1390 420 1450 {lab=y3}
N 420 1510 420 1570 {lab=b3}
C {lab_wire.sym} 420 1540 0 0 {name=l46 lab=b3}
N 420 1330 420 1310 {lab=vdd}
N 420 1360 440 1360 {lab=vdd}
N 440 1360 440 1310 {lab=vdd}
N 420 1310 440 1310 {lab=vdd}
C {lab_pin.sym} 420 1310 0 0 {name=l47 lab=vdd}
N 420 1480 440 1480 {lab=vss}
N 440 1480 440 1650 {lab=vss}
N 420 1600 440 1600 {lab=vss}
N 420 1630 420 1650 {lab=vss}
N 420 1650 440 1650 {lab=vss}
C {lab_pin.sym} 420 1650 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 380 1360 0 0 {name=l49 lab=ck3}
C {lab_pin.sym} 380 1600 0 0 {name=l50 lab=ck3}
N 420 1420 740 1420 {lab=y3}
C {lab_wire.sym} 500 1420 0 0 {name=l51 lab=y3}
N 740 1360 740 1600 {lab=y3}
N 740 1360 780 1360 {lab=y3}
N 740 1600 780 1600 {lab=y3}
N 820 1390 820 1450 {lab=qb3}
N 820 1510 820 1570 {lab=c3}
C {lab_wire.sym} 820 1540 0 0 {name=l52 lab=c3}
N 820 1330 820 1310 {lab=vdd}
N 820 1360 840 1360 {lab=vdd}
N 840 1360 840 1310 {lab=vdd}
N 820 1310 840 1310 {lab=vdd}
C {lab_pin.sym} 820 1310 0 0 {name=l53 lab=vdd}
N 820 1480 840 1480 {lab=vss}
N 840 1480 840 1650 {lab=vss}
N 820 1600 840 1600 {lab=vss}
N 820 1630 820 1650 {lab=vss}
N 820 1650 840 1650 {lab=vss}
C {lab_pin.sym} 820 1650 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 780 1480 0 0 {name=l55 lab=ck3}
N 820 1420 1180 1420 {lab=qb3}
C {lab_wire.sym} 900 1420 0 0 {name=l56 lab=qb3}
N 1140 1420 1140 1120 {lab=qb3}
N 1140 1120 -60 1120 {lab=qb3}
N -60 1120 -60 1480 {lab=qb3}
N -60 1240 -20 1240 {lab=qb3}
N -60 1480 -20 1480 {lab=qb3}
N 1180 1360 1180 1480 {lab=qb3}
N 1220 1390 1220 1450 {lab=q3}
N 1220 1330 1220 1310 {lab=vdd}
N 1220 1360 1240 1360 {lab=vdd}
N 1240 1360 1240 1310 {lab=vdd}
N 1220 1310 1240 1310 {lab=vdd}
C {lab_pin.sym} 1220 1310 0 0 {name=l57 lab=vdd}
N 1220 1510 1220 1530 {lab=vss}
N 1220 1480 1240 1480 {lab=vss}
N 1240 1480 1240 1530 {lab=vss}
N 1220 1530 1240 1530 {lab=vss}
C {lab_pin.sym} 1220 1530 0 0 {name=l58 lab=vss}
N 1220 1420 1680 1420 {lab=q3}
C {lab_wire.sym} 1640 1420 0 0 {name=l59 lab=q3}
C {lab_pin.sym} 1560 1480 0 0 {name=l60 lab=vss}
N 1680 1360 1680 1480 {lab=q3}
N 1720 1390 1720 1450 {lab=out}
N 1720 1330 1720 1310 {lab=vdd}
N 1720 1360 1740 1360 {lab=vdd}
N 1740 1360 1740 1310 {lab=vdd}
N 1720 1310 1740 1310 {lab=vdd}
C {lab_pin.sym} 1720 1310 0 0 {name=l61 lab=vdd}
N 1720 1510 1720 1530 {lab=vss}
N 1720 1480 1740 1480 {lab=vss}
N 1740 1480 1740 1530 {lab=vss}
N 1720 1530 1740 1530 {lab=vss}
C {lab_pin.sym} 1720 1530 0 0 {name=l62 lab=vss}
N 1720 1420 2100 1420 {lab=out}
