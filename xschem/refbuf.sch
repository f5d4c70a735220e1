v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -240 0 0 0 {name=p1 lab=ref}
C {opin.sym} 2320 -200 0 0 {name=p2 lab=refo}
C {opin.sym} 2320 240 0 0 {name=p3 lab=clk}
C {iopin.sym} -240 -320 0 1 {name=p4 lab=vdd}
C {iopin.sym} -240 420 0 1 {name=p5 lab=vss}
T {input buffer} -240 -420 0 0 0.35 0.35 {}
T {2:1, threshold near vdd/2,
drives both branches} -200 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPI1 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -120 0 0 {name=l2 lab=vdd}
N 20 -120 20 -90 {lab=vdd}
T {refo stage is four times
the old one} -200 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNI1 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l4 lab=vss}
N 20 90 20 120 {lab=vss}
N -240 0 -20 0 {lab=ref}
N -20 -60 -20 60 {lab=ref}
N 20 -30 20 30 {lab=refb}
N 20 0 320 0 {lab=refb}
C {lab_wire.sym} 120 0 0 0 {name=l5 lab=refb}
N 320 -200 320 240 {lab=refb}
N 320 -200 380 -200 {lab=refb}
N 380 -260 380 -140 {lab=refb}
N 320 240 380 240 {lab=refb}
N 380 180 380 300 {lab=refb}
T {rise 57 ps at tt, within 2.4 ps
of fb at every corner} 555 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -260 0 0 {name=MPO W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -260 0 1 {name=l6 lab=vdd}
N 420 -320 420 -290 {lab=vdd}
N -240 -320 420 -320 {lab=vdd}
T {2:1, pfd input and 10 fF of wire} 555 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -140 0 0 {name=MNO W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -140 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 -80 0 0 {name=l8 lab=vss}
N 420 -110 420 -80 {lab=vss}
N 420 -230 420 -170 {lab=refo}
N 420 -200 2320 -200 {lab=refo}
T {near 2:1} 555 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 180 0 0 {name=MPC1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 180 0 1 {name=l9 lab=vdd}
T {own branch keeps the
divider off refo} 555 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNC1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 300 0 1 {name=l10 lab=vss}
N 420 210 420 270 {lab=ck}
N 420 240 780 240 {lab=ck}
C {lab_wire.sym} 620 240 0 0 {name=l11 lab=ck}
C {lab_pin.sym} 420 60 0 0 {name=l12 lab=vdd}
N 420 60 2020 60 {lab=vdd}
N 420 60 420 150 {lab=vdd}
N 420 330 420 420 {lab=vss}
N -240 420 2020 420 {lab=vss}
T {divide-by-2 for clk, 78.125 MHz} 800 -20 0 0 0.35 0.35 {}
T {x pull-up stack, half
rate so smaller} 955 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 120 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 120 0 0 {name=l13 lab=qb1}
C {lab_pin.sym} 820 120 0 1 {name=l14 lab=vdd}
N 820 60 820 90 {lab=vdd}
N 820 150 820 210 {lab=a1}
C {lab_wire.sym} 820 180 0 0 {name=l15 lab=a1}
T {x pull-up stack, clocked half} 955 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 240 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 240 0 1 {name=l16 lab=vdd}
T {x pull-down, minimum width} 955 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 360 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 360 0 0 {name=l17 lab=qb1}
C {lab_pin.sym} 820 360 0 1 {name=l18 lab=vss}
N 820 390 820 420 {lab=vss}
N 820 270 820 330 {lab=x1}
N 820 300 1140 300 {lab=x1}
C {lab_wire.sym} 1000 300 0 0 {name=l19 lab=x1}
N 1140 300 1140 240 {lab=x1}
N 1140 240 1180 240 {lab=x1}
T {precharges y} 1355 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 120 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 120 0 0 {name=l20 lab=ck}
C {lab_pin.sym} 1220 120 0 1 {name=l21 lab=vdd}
N 1220 60 1220 90 {lab=vdd}
T {y evaluate stack} 1355 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 240 0 1 {name=l22 lab=vss}
T {y evaluate stack, clocked foot} 1355 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 360 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 360 0 0 {name=l23 lab=ck}
C {lab_pin.sym} 1220 360 0 1 {name=l24 lab=vss}
N 1220 390 1220 420 {lab=vss}
N 1220 270 1220 330 {lab=b1}
C {lab_wire.sym} 1220 300 0 0 {name=l25 lab=b1}
N 1220 150 1220 210 {lab=y1}
N 1220 180 1540 180 {lab=y1}
C {lab_wire.sym} 1400 180 0 0 {name=l26 lab=y1}
N 1540 120 1540 360 {lab=y1}
N 1540 120 1580 120 {lab=y1}
N 1540 360 1580 360 {lab=y1}
T {drives qb and its feedback} 1755 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 120 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 120 0 1 {name=l27 lab=vdd}
N 1620 60 1620 90 {lab=vdd}
T {qb discharge stack, clocked} 1755 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 240 0 0 {name=l28 lab=ck}
C {lab_pin.sym} 1620 240 0 1 {name=l29 lab=vss}
T {qb discharge stack} 1755 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 360 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 360 0 1 {name=l30 lab=vss}
N 1620 390 1620 420 {lab=vss}
N 1620 270 1620 330 {lab=c1}
C {lab_wire.sym} 1620 300 0 0 {name=l31 lab=c1}
N 1620 150 1620 210 {lab=qb1}
N 1620 180 1980 180 {lab=qb1}
C {lab_wire.sym} 1800 180 0 0 {name=l32 lab=qb1}
T {2:1} 2155 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 180 0 0 {name=MPC2 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 180 0 1 {name=l33 lab=vdd}
N 2020 60 2020 150 {lab=vdd}
T {drives 20 fF of logic clock} 2155 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MNC2 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 300 0 1 {name=l34 lab=vss}
N 2020 330 2020 420 {lab=vss}
N 1980 180 1980 300 {lab=qb1}
N 2020 210 2020 270 {lab=clk}
N 2020 240 2320 240 {lab=clk}
T {wire load} 188 25 0 1 0.2 0.2 {}
C {capa.sym} 200 30 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 60 0 1 {name=l35 lab=vss}
T {wire load} 708 265 0 1 0.2 0.2 {}
C {capa.sym} 720 270 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
N 720 300 720 420 {lab=vss}
