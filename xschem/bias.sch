v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 820 0 0 {name=p1 lab=pd}
C {opin.sym} 2700 660 0 0 {name=p2 lab=ivco}
C {opin.sym} 2700 860 0 0 {name=p3 lab=idiv}
C {opin.sym} 2700 1320 0 0 {name=p4 lab=iref_p}
C {opin.sym} 2700 1420 0 0 {name=p5 lab=iref_i}
C {iopin.sym} -200 -560 0 1 {name=p6 lab=vdd}
C {iopin.sym} -200 -520 0 1 {name=p7 lab=vss}
T {current reference} 0 -480 0 0 0.35 0.35 {}
T {ptat leg, half the mirror unit} 1750 -310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -340 0 0 {name=MR1 W=40 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MR1} 1130 -310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -340 0 0 {name=MR2 W=40 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {unit emitter} 1722 88 0 0 0.18 0.18 {}
C {sky130_fd_pr/pnp_05v5.sym} 1700 60 0 0 {name=QR1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {eight units, dVbe = VT ln 8} -260 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pnp_05v5.sym} -280 60 0 0 {name=QR2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} -100 60 0 0 {name=QR3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 80 60 0 0 {name=QR4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 260 60 0 0 {name=QR5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 440 60 0 0 {name=QR6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 620 60 0 0 {name=QR7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 800 60 0 0 {name=QR8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 980 60 0 0 {name=QR9 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {R0, dVbe/R0 weighted against Vbe/R1
so the sum holds flat over temperature} 1080 -130 0 1 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -10 0 0 {name=RR1 W=1.41 L=19 model=res_high_po spiceprefix=X mult=1}
T {lvt pair, inputs near
Vbe down to 0.56 V} 1210 -100 0 1 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -60 0 0 {name=MR3 W=10 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MR3} 1530 -100 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -60 0 1 {name=MR4 W=10 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {the leg's own size, so
the load sits at the gate
voltage and adds no offset} 1250 -170 0 1 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -200 0 1 {name=MR5 W=40 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MR5} 1490 -172 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -200 0 0 {name=MR6 W=40 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail 25 uA from the sense diode,
slews the mirror gates in about 1 us} 1400 90 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 60 0 0 {name=MR7 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {about 0.8 pF,
dominant pole} 1630 -300 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 -370 2 0 {name=CR1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {ctat leg, as MR1} 2450 -310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -340 0 0 {name=MR8 W=40 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {Vbe/R1, about 12 uA at tt} 2440 64 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2420 40 0 0 {name=RR2 W=0.69 L=130 model=res_high_po spiceprefix=X mult=1}
T {as MR3} 2290 -100 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2260 -60 0 1 {name=MR9 W=10 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MR3} 1930 -30 0 1 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -60 0 0 {name=MR10 W=10 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MR5} 2250 -172 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 -200 0 0 {name=MR11 W=40 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MR5} 2010 -172 0 1 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 -200 0 1 {name=MR12 W=40 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MR7} 2160 90 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2110 60 0 0 {name=MR13 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as CR1} 1890 -300 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 -370 2 0 {name=CR2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1060 -400 2460 -400 {lab=vdd}
C {lab_pin.sym} 1060 -400 0 0 {name=l1 lab=vdd}
N -360 140 2460 140 {lab=vss}
C {lab_pin.sym} -360 140 0 0 {name=l2 lab=vss}
N -260 30 -260 20 {lab=qe}
N -300 60 -300 140 {lab=vss}
N -260 90 -260 140 {lab=vss}
N -80 30 -80 20 {lab=qe}
N -120 60 -120 140 {lab=vss}
N -80 90 -80 140 {lab=vss}
N 100 30 100 20 {lab=qe}
N 60 60 60 140 {lab=vss}
N 100 90 100 140 {lab=vss}
N 280 30 280 20 {lab=qe}
N 240 60 240 140 {lab=vss}
N 280 90 280 140 {lab=vss}
N 460 30 460 20 {lab=qe}
N 420 60 420 140 {lab=vss}
N 460 90 460 140 {lab=vss}
N 640 30 640 20 {lab=qe}
N 600 60 600 140 {lab=vss}
N 640 90 640 140 {lab=vss}
N 820 30 820 20 {lab=qe}
N 780 60 780 140 {lab=vss}
N 820 90 820 140 {lab=vss}
N 1000 30 1000 20 {lab=qe}
N 960 60 960 140 {lab=vss}
N 1000 90 1000 140 {lab=vss}
N -260 20 1100 20 {lab=qe}
C {lab_wire.sym} 1060 20 0 0 {name=l3 lab=qe}
N 1680 60 1680 140 {lab=vss}
N 1720 90 1720 140 {lab=vss}
N 1720 -370 1720 -400 {lab=vdd}
N 1720 -340 1740 -340 {lab=vdd}
N 1740 -340 1740 -390 {lab=vdd}
N 1740 -390 1720 -390 {lab=vdd}
N 1720 -310 1720 30 {lab=qa}
N 1100 -370 1100 -400 {lab=vdd}
N 1100 -340 1120 -340 {lab=vdd}
N 1120 -340 1120 -390 {lab=vdd}
N 1120 -390 1100 -390 {lab=vdd}
C {lab_pin.sym} 1060 -340 0 0 {name=l4 lab=ptat_gate}
N 1100 -310 1100 -40 {lab=qb}
C {lab_pin.sym} 1080 -10 0 0 {name=l5 lab=vss}
N 1100 -60 1220 -60 {lab=qb}
C {lab_wire.sym} 1160 -60 0 0 {name=l6 lab=qb}
N 1260 -170 1260 -90 {lab=pd1}
N 1480 -170 1480 -90 {lab=ptat_gate}
N 1260 -230 1260 -400 {lab=vdd}
N 1480 -230 1480 -400 {lab=vdd}
N 1260 -200 1240 -200 {lab=vdd}
N 1240 -200 1240 -250 {lab=vdd}
N 1240 -250 1260 -250 {lab=vdd}
N 1480 -200 1500 -200 {lab=vdd}
N 1500 -200 1500 -250 {lab=vdd}
N 1500 -250 1480 -250 {lab=vdd}
N 1300 -200 1440 -200 {lab=pd1}
N 1370 -200 1370 -130 {lab=pd1}
N 1370 -130 1260 -130 {lab=pd1}
C {lab_wire.sym} 1330 -130 0 0 {name=l7 lab=pd1}
N 1480 -130 1620 -130 {lab=ptat_gate}
C {lab_wire.sym} 1560 -130 0 0 {name=l8 lab=ptat_gate}
N 1620 -130 1620 -340 {lab=ptat_gate}
N 1620 -340 1680 -340 {lab=ptat_gate}
N 1260 -30 1260 0 {lab=ptail}
N 1480 -30 1480 0 {lab=ptail}
N 1260 0 1480 0 {lab=ptail}
N 1370 0 1370 30 {lab=ptail}
C {lab_wire.sym} 1370 20 0 0 {name=l9 lab=ptail}
C {lab_pin.sym} 1330 60 0 0 {name=l10 lab=vn}
N 1370 90 1370 140 {lab=vss}
N 1370 60 1390 60 {lab=vss}
N 1390 60 1390 110 {lab=vss}
N 1390 110 1370 110 {lab=vss}
N 1260 -60 1280 -60 {lab=vss}
N 1280 -60 1280 -20 {lab=vss}
C {lab_pin.sym} 1280 -20 0 1 {name=l11 lab=vss}
N 1480 -60 1460 -60 {lab=vss}
N 1460 -60 1460 -20 {lab=vss}
C {lab_pin.sym} 1460 -20 0 0 {name=l12 lab=vss}
N 1520 -60 1540 -60 {lab=qa}
N 1540 -60 1540 20 {lab=qa}
N 1540 20 1720 20 {lab=qa}
N 1720 20 1940 20 {lab=qa}
C {lab_wire.sym} 1800 20 0 0 {name=l13 lab=qa}
N 1940 20 1940 -60 {lab=qa}
N 1940 -60 1980 -60 {lab=qa}
N 2020 -170 2020 -90 {lab=ctat_gate}
N 2240 -170 2240 -90 {lab=cd1}
N 2020 -230 2020 -400 {lab=vdd}
N 2240 -230 2240 -400 {lab=vdd}
N 2020 -200 2000 -200 {lab=vdd}
N 2000 -200 2000 -250 {lab=vdd}
N 2000 -250 2020 -250 {lab=vdd}
N 2240 -200 2260 -200 {lab=vdd}
N 2260 -200 2260 -250 {lab=vdd}
N 2260 -250 2240 -250 {lab=vdd}
N 2060 -200 2200 -200 {lab=cd1}
N 2130 -200 2130 -130 {lab=cd1}
N 2130 -130 2240 -130 {lab=cd1}
C {lab_wire.sym} 2200 -130 0 0 {name=l14 lab=cd1}
N 2020 -30 2020 0 {lab=ctail}
N 2240 -30 2240 0 {lab=ctail}
N 2020 0 2240 0 {lab=ctail}
N 2130 0 2130 30 {lab=ctail}
C {lab_wire.sym} 2130 20 0 0 {name=l15 lab=ctail}
C {lab_pin.sym} 2090 60 0 0 {name=l16 lab=vn}
N 2130 90 2130 140 {lab=vss}
N 2130 60 2150 60 {lab=vss}
N 2150 60 2150 110 {lab=vss}
N 2150 110 2130 110 {lab=vss}
N 2020 -60 2040 -60 {lab=vss}
N 2040 -60 2040 -20 {lab=vss}
C {lab_pin.sym} 2040 -20 0 1 {name=l17 lab=vss}
N 2240 -60 2220 -60 {lab=vss}
N 2220 -60 2220 -20 {lab=vss}
C {lab_pin.sym} 2220 -20 0 0 {name=l18 lab=vss}
N 2020 -130 1880 -130 {lab=ctat_gate}
C {lab_wire.sym} 1960 -130 0 0 {name=l19 lab=ctat_gate}
N 1880 -130 1880 -340 {lab=ctat_gate}
C {lab_pin.sym} 2380 -340 0 0 {name=l20 lab=ctat_gate}
N 2420 -370 2420 -400 {lab=vdd}
N 2420 -340 2440 -340 {lab=vdd}
N 2440 -340 2440 -390 {lab=vdd}
N 2440 -390 2420 -390 {lab=vdd}
N 2420 -310 2420 10 {lab=qc}
C {lab_wire.sym} 2420 -200 0 0 {name=l21 lab=qc}
N 2280 -60 2420 -60 {lab=qc}
N 2420 70 2420 140 {lab=vss}
C {lab_pin.sym} 2400 40 0 0 {name=l22 lab=vss}
T {sense and start-up} 60 440 0 0 0.35 0.35 {}
T {quarter leg of each, the reference sum,
narrow to leak little in power down} 130 612 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 580 0 0 {name=MR14 W=10 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MR14} 370 612 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 580 0 0 {name=MR15 W=10 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sense diode, 6 uA,
biases the tails} 230 840 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MR19 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak pull-up, under 1 uA} 530 612 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 580 0 0 {name=MR16 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds kick low
once the sum flows} 530 840 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MR17 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pulls the ptat gate down
from the zero state} 730 840 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MR18 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MR18 for the
ctat gate} 930 840 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MR20 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirrored outputs} 2060 440 0 0 0.35 0.35 {}
T {four ptat legs, half of 100 uA,
holds to 1.4 V} 2130 612 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 580 0 0 {name=M5 W=40 L=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {four ctat legs, the other half} 2370 612 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 580 0 0 {name=M6 W=40 L=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as M5} 2130 812 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 780 0 0 {name=M1 W=40 L=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as M6} 2370 812 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 780 0 0 {name=M2 W=40 L=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {power down} 1140 440 0 0 0.35 0.35 {}
T {minimum inverter} 1230 752 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum inverter} 1230 606 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 580 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pulls the mirror gates to vdd} 1430 665 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 580 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as M9} 1630 665 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 580 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pulls the tail gates to vss} 1430 852 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 820 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pulls the V/R gates to vdd} 1830 665 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 580 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {disables start-up in power down} 1630 852 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 820 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 60 500 2400 500 {lab=vdd}
C {lab_pin.sym} 60 500 0 0 {name=l23 lab=vdd}
N 60 900 2000 900 {lab=vss}
C {lab_pin.sym} 60 900 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 80 580 0 0 {name=l25 lab=ptat_gate}
N 120 550 120 500 {lab=vdd}
N 120 580 140 580 {lab=vdd}
N 140 580 140 530 {lab=vdd}
N 140 530 120 530 {lab=vdd}
C {lab_pin.sym} 320 580 0 0 {name=l26 lab=ctat_gate}
N 360 550 360 500 {lab=vdd}
N 360 580 380 580 {lab=vdd}
N 380 580 380 530 {lab=vdd}
N 380 530 360 530 {lab=vdd}
N 120 610 120 680 {lab=vn}
N 360 610 360 680 {lab=vn}
N 120 680 460 680 {lab=vn}
C {lab_wire.sym} 270 680 0 0 {name=l27 lab=vn}
N 220 680 220 770 {lab=vn}
N 180 800 180 740 {lab=vn}
N 180 740 220 740 {lab=vn}
N 220 830 220 900 {lab=vss}
N 220 800 240 800 {lab=vss}
N 240 800 240 850 {lab=vss}
N 240 850 220 850 {lab=vss}
N 460 680 460 800 {lab=vn}
N 460 800 480 800 {lab=vn}
C {lab_pin.sym} 480 580 0 0 {name=l28 lab=pd}
N 520 550 520 500 {lab=vdd}
N 520 580 540 580 {lab=vdd}
N 540 580 540 530 {lab=vdd}
N 540 530 520 530 {lab=vdd}
N 520 610 520 770 {lab=kick}
C {lab_wire.sym} 520 660 0 0 {name=l29 lab=kick}
N 520 830 520 900 {lab=vss}
N 520 800 540 800 {lab=vss}
N 540 800 540 850 {lab=vss}
N 540 850 520 850 {lab=vss}
N 520 720 840 720 {lab=kick}
N 640 720 640 800 {lab=kick}
N 640 800 680 800 {lab=kick}
N 840 720 840 800 {lab=kick}
N 840 800 880 800 {lab=kick}
N 720 770 720 740 {lab=ptat_gate}
C {lab_pin.sym} 720 740 0 1 {name=l30 lab=ptat_gate}
N 720 830 720 900 {lab=vss}
N 720 800 740 800 {lab=vss}
N 740 800 740 850 {lab=vss}
N 740 850 720 850 {lab=vss}
N 920 770 920 740 {lab=ctat_gate}
C {lab_pin.sym} 920 740 0 1 {name=l31 lab=ctat_gate}
N 920 830 920 900 {lab=vss}
N 920 800 940 800 {lab=vss}
N 940 800 940 850 {lab=vss}
N 940 850 920 850 {lab=vss}
N 1220 550 1220 500 {lab=vdd}
N 1220 580 1240 580 {lab=vdd}
N 1240 580 1240 530 {lab=vdd}
N 1240 530 1220 530 {lab=vdd}
N 1220 750 1220 900 {lab=vss}
N 1220 720 1240 720 {lab=vss}
N 1240 720 1240 770 {lab=vss}
N 1240 770 1220 770 {lab=vss}
N 1180 580 1180 720 {lab=pd}
N 1140 650 1180 650 {lab=pd}
C {lab_pin.sym} 1140 650 0 0 {name=l32 lab=pd}
N 1220 610 1220 690 {lab=pdb}
N 1220 650 1760 650 {lab=pdb}
C {lab_wire.sym} 1320 650 0 0 {name=l33 lab=pdb}
N 1360 580 1360 650 {lab=pdb}
N 1360 580 1380 580 {lab=pdb}
N 1560 580 1560 650 {lab=pdb}
N 1560 580 1580 580 {lab=pdb}
N 1760 580 1760 650 {lab=pdb}
N 1760 580 1780 580 {lab=pdb}
N 1420 550 1420 500 {lab=vdd}
N 1420 580 1440 580 {lab=vdd}
N 1440 580 1440 530 {lab=vdd}
N 1440 530 1420 530 {lab=vdd}
N 1420 610 1420 630 {lab=ptat_gate}
C {lab_pin.sym} 1420 630 0 1 {name=l34 lab=ptat_gate}
N 1620 550 1620 500 {lab=vdd}
N 1620 580 1640 580 {lab=vdd}
N 1640 580 1640 530 {lab=vdd}
N 1640 530 1620 530 {lab=vdd}
N 1620 610 1620 630 {lab=ctat_gate}
C {lab_pin.sym} 1620 630 0 1 {name=l35 lab=ctat_gate}
N 1820 550 1820 500 {lab=vdd}
N 1820 580 1840 580 {lab=vdd}
N 1840 580 1840 530 {lab=vdd}
N 1840 530 1820 530 {lab=vdd}
N 1820 610 1820 630 {lab=ga}
C {lab_pin.sym} 1820 630 0 1 {name=l36 lab=ga}
C {lab_pin.sym} 1380 820 0 0 {name=l37 lab=pd}
N 1420 790 1420 770 {lab=vn}
C {lab_pin.sym} 1420 770 0 1 {name=l38 lab=vn}
N 1420 850 1420 900 {lab=vss}
N 1420 820 1440 820 {lab=vss}
N 1440 820 1440 870 {lab=vss}
N 1440 870 1420 870 {lab=vss}
C {lab_pin.sym} 1580 820 0 0 {name=l39 lab=pd}
N 1620 790 1620 770 {lab=kick}
C {lab_pin.sym} 1620 770 0 1 {name=l40 lab=kick}
N 1620 850 1620 900 {lab=vss}
N 1620 820 1640 820 {lab=vss}
N 1640 820 1640 870 {lab=vss}
N 1640 870 1620 870 {lab=vss}
C {lab_pin.sym} 2080 580 0 0 {name=l41 lab=ptat_gate}
N 2120 550 2120 500 {lab=vdd}
N 2120 580 2140 580 {lab=vdd}
N 2140 580 2140 530 {lab=vdd}
N 2140 530 2120 530 {lab=vdd}
C {lab_pin.sym} 2320 580 0 0 {name=l42 lab=ctat_gate}
N 2360 550 2360 500 {lab=vdd}
N 2360 580 2380 580 {lab=vdd}
N 2380 580 2380 530 {lab=vdd}
N 2380 530 2360 530 {lab=vdd}
N 2120 610 2120 660 {lab=ivco}
N 2360 610 2360 660 {lab=ivco}
N 2120 660 2700 660 {lab=ivco}
C {lab_pin.sym} 2080 780 0 0 {name=l43 lab=ptat_gate}
N 2120 750 2120 730 {lab=vdd}
N 2120 780 2140 780 {lab=vdd}
N 2140 780 2140 730 {lab=vdd}
C {lab_pin.sym} 2320 780 0 0 {name=l44 lab=ctat_gate}
N 2360 750 2360 730 {lab=vdd}
N 2360 780 2380 780 {lab=vdd}
N 2380 780 2380 730 {lab=vdd}
N 2120 730 2380 730 {lab=vdd}
C {lab_pin.sym} 2120 730 0 0 {name=l45 lab=vdd}
N 2120 810 2120 860 {lab=idiv}
N 2360 810 2360 860 {lab=idiv}
N 2120 860 2700 860 {lab=idiv}
T {supply divider} 40 1020 0 0 0.35 0.35 {}
T {vdd/2, so Ip R scales with the supply
as the pump window does} 60 1250 0 1 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 100 1300 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {as R2} 60 1395 0 1 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 100 1420 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {divider off in power down,
under 0.2% error} 40 1580 0 1 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 1540 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10 pF, filter pole
near 300 kHz} 315 1440 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1390 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=8 spiceprefix=X}
T {V/R amplifier} 420 1020 0 0 0.35 0.35 {}
T {lvt pair, input at 0.9 V} 480 1475 0 1 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1420 0 0 {name=M17 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as M17} 800 1440 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 1420 0 1 {name=M18 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt load for headroom at 1.71 V} 780 1212 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1280 0 0 {name=M19 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as M19} 500 1212 0 1 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 1280 0 1 {name=M20 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail 25 uA from the sense diode} 660 1572 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 610 1540 0 0 {name=M21 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {20 pF, dominant pole
of the V/R loop} 640 1152 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1110 2 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=16 spiceprefix=X}
T {pass device and V/R resistor} 900 1020 0 0 0.35 0.35 {}
T {pass device, same unit as the outputs} 1050 1290 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1260 0 0 {name=M22 W=80 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ten units of the loop filter R, 36k} 1110 1372 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1020 1380 0 0 {name=R4 W=1.41 L=14.45 model=res_high_po spiceprefix=X mult=1}
T {as R4} 1110 1452 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1020 1460 0 0 {name=R5 W=1.41 L=14.45 model=res_high_po spiceprefix=X mult=1}
T {as R4} 1110 1532 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1020 1540 0 0 {name=R6 W=1.41 L=14.45 model=res_high_po spiceprefix=X mult=1}
T {as R4} 1110 1612 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1020 1620 0 0 {name=R7 W=1.41 L=14.45 model=res_high_po spiceprefix=X mult=1}
T {as R4} 1110 1692 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1020 1700 0 0 {name=R8 W=1.41 L=14.45 model=res_high_po spiceprefix=X mult=1}
T {as R4} 1110 1772 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1020 1780 0 0 {name=R9 W=1.41 L=14.45 model=res_high_po spiceprefix=X mult=1}
T {as R4} 1110 1852 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1020 1860 0 0 {name=R10 W=1.41 L=14.45 model=res_high_po spiceprefix=X mult=1}
T {as R4} 1110 1932 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1020 1940 0 0 {name=R11 W=1.41 L=14.45 model=res_high_po spiceprefix=X mult=1}
T {as R4} 1110 2012 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1020 2020 0 0 {name=R12 W=1.41 L=14.45 model=res_high_po spiceprefix=X mult=1}
T {as R4} 1110 2092 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1020 2100 0 0 {name=R13 W=1.41 L=14.45 model=res_high_po spiceprefix=X mult=1}
T {pump references} 1340 1020 0 0 0.35 0.35 {}
T {25 uA, matches M22} 1730 1292 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1260 0 0 {name=M23 W=80 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {25 uA, matches M22} 1430 1292 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1260 0 0 {name=M24 W=80 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {wire load} 2615 715 0 0 0.18 0.18 {}
C {capa.sym} 2600 690 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire load"}
T {wire load} 2615 915 0 0 0.18 0.18 {}
C {capa.sym} 2600 890 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="wire load"}
T {wire load} 2615 1375 0 0 0.18 0.18 {}
C {capa.sym} 2600 1350 0 0 {name=Cw3 m=1 value=20f footprint=1206 device="wire load"}
T {wire load} 2615 1475 0 0 0.18 0.18 {}
C {capa.sym} 2600 1450 0 0 {name=Cw4 m=1 value=20f footprint=1206 device="wire load"}
T {wire load} 1615 -76 0 0 0.18 0.18 {}
C {capa.sym} 1600 -100 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="wire load"}
T {wire load} 415 735 0 0 0.18 0.18 {}
C {capa.sym} 400 710 0 0 {name=Cw6 m=1 value=5f footprint=1206 device="wire load"}
T {wire load} 1935 -76 0 0 0.18 0.18 {}
C {capa.sym} 1920 -100 0 0 {name=Cw8 m=1 value=5f footprint=1206 device="wire load"}
T {wire load} 895 1195 0 0 0.18 0.18 {}
C {capa.sym} 880 1170 0 0 {name=Cw7 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 -70 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1920 -70 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 400 740 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 2600 720 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 2600 920 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 2600 1380 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 2600 1480 0 0 {name=l52 lab=vss}
N 100 1270 100 1200 {lab=vdd}
C {lab_pin.sym} 100 1200 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 80 1300 0 0 {name=l54 lab=vss}
N 100 1330 100 1390 {lab=vx}
C {lab_pin.sym} 80 1420 0 0 {name=l55 lab=vss}
N 100 1450 100 1510 {lab=vxb}
C {lab_wire.sym} 100 1480 0 0 {name=l56 lab=vxb}
C {lab_pin.sym} 60 1540 0 0 {name=l57 lab=pdb}
N 100 1570 100 1700 {lab=vss}
N 100 1540 120 1540 {lab=vss}
N 120 1540 120 1590 {lab=vss}
N 120 1590 100 1590 {lab=vss}
N 60 1700 800 1700 {lab=vss}
C {lab_pin.sym} 60 1700 0 0 {name=l58 lab=vss}
N 100 1360 440 1360 {lab=vx}
C {lab_wire.sym} 360 1360 0 0 {name=l59 lab=vx}
N 440 1360 440 1420 {lab=vx}
N 440 1420 480 1420 {lab=vx}
N 300 1420 300 1700 {lab=vss}
N 520 1250 520 1200 {lab=vdd}
N 740 1250 740 1200 {lab=vdd}
N 520 1200 740 1200 {lab=vdd}
C {lab_pin.sym} 520 1200 0 0 {name=l60 lab=vdd}
N 520 1280 500 1280 {lab=vdd}
N 500 1280 500 1230 {lab=vdd}
N 500 1230 520 1230 {lab=vdd}
N 740 1280 760 1280 {lab=vdd}
N 760 1280 760 1230 {lab=vdd}
N 760 1230 740 1230 {lab=vdd}
N 560 1280 700 1280 {lab=vd}
N 630 1280 630 1350 {lab=vd}
N 630 1350 740 1350 {lab=vd}
C {lab_wire.sym} 700 1350 0 0 {name=l61 lab=vd}
N 740 1310 740 1390 {lab=vd}
N 520 1310 520 1390 {lab=ga}
N 520 1340 400 1340 {lab=ga}
N 400 1340 400 1140 {lab=ga}
N 400 1140 1640 1140 {lab=ga}
C {lab_wire.sym} 480 1140 0 0 {name=l62 lab=ga}
C {lab_pin.sym} 620 1080 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=l64 lab=vss}
N 520 1420 540 1420 {lab=vss}
N 540 1420 540 1460 {lab=vss}
C {lab_pin.sym} 540 1460 0 1 {name=l65 lab=vss}
N 740 1420 720 1420 {lab=vss}
N 720 1420 720 1460 {lab=vss}
C {lab_pin.sym} 720 1460 0 0 {name=l66 lab=vss}
N 520 1450 520 1480 {lab=vtail}
N 740 1450 740 1480 {lab=vtail}
N 520 1480 740 1480 {lab=vtail}
N 630 1480 630 1510 {lab=vtail}
C {lab_wire.sym} 630 1500 0 0 {name=l67 lab=vtail}
C {lab_pin.sym} 590 1540 0 0 {name=l68 lab=vn}
N 630 1570 630 1700 {lab=vss}
N 630 1540 650 1540 {lab=vss}
N 650 1540 650 1590 {lab=vss}
N 650 1590 630 1590 {lab=vss}
N 1020 1320 860 1320 {lab=vr}
N 860 1320 860 1420 {lab=vr}
N 860 1420 780 1420 {lab=vr}
N 940 1140 940 1260 {lab=ga}
N 940 1260 980 1260 {lab=ga}
N 1020 1230 1020 1200 {lab=vdd}
N 1020 1260 1040 1260 {lab=vdd}
N 1040 1260 1040 1210 {lab=vdd}
N 1040 1210 1020 1210 {lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l69 lab=vdd}
N 1020 1290 1020 1350 {lab=vr}
C {lab_wire.sym} 1020 1340 0 1 {name=l70 lab=vr}
N 1020 1410 1020 1430 {lab=vr1}
C {lab_wire.sym} 1020 1420 0 1 {name=l71 lab=vr1}
N 1020 1490 1020 1510 {lab=vr2}
C {lab_wire.sym} 1020 1500 0 1 {name=l72 lab=vr2}
N 1020 1570 1020 1590 {lab=vr3}
C {lab_wire.sym} 1020 1580 0 1 {name=l73 lab=vr3}
N 1020 1650 1020 1670 {lab=vr4}
C {lab_wire.sym} 1020 1660 0 1 {name=l74 lab=vr4}
N 1020 1730 1020 1750 {lab=vr5}
C {lab_wire.sym} 1020 1740 0 1 {name=l75 lab=vr5}
N 1020 1810 1020 1830 {lab=vr6}
C {lab_wire.sym} 1020 1820 0 1 {name=l76 lab=vr6}
N 1020 1890 1020 1910 {lab=vr7}
C {lab_wire.sym} 1020 1900 0 1 {name=l77 lab=vr7}
N 1020 1970 1020 1990 {lab=vr8}
C {lab_wire.sym} 1020 1980 0 1 {name=l78 lab=vr8}
N 1020 2050 1020 2070 {lab=vr9}
C {lab_wire.sym} 1020 2060 0 1 {name=l79 lab=vr9}
N 1020 2130 1020 2160 {lab=vss}
N 1000 1380 1000 2160 {lab=vss}
N 1000 2160 1020 2160 {lab=vss}
C {lab_pin.sym} 1000 2160 0 0 {name=l80 lab=vss}
N 1340 1140 1340 1260 {lab=ga}
N 1340 1260 1380 1260 {lab=ga}
N 1420 1230 1420 1200 {lab=vdd}
N 1420 1260 1440 1260 {lab=vdd}
N 1440 1260 1440 1210 {lab=vdd}
N 1440 1210 1420 1210 {lab=vdd}
C {lab_pin.sym} 1420 1200 0 0 {name=l81 lab=vdd}
N 1420 1290 1420 1420 {lab=iref_i}
N 1420 1420 2700 1420 {lab=iref_i}
N 1640 1140 1640 1260 {lab=ga}
N 1640 1260 1680 1260 {lab=ga}
N 1720 1230 1720 1200 {lab=vdd}
N 1720 1260 1740 1260 {lab=vdd}
N 1740 1260 1740 1210 {lab=vdd}
N 1740 1210 1720 1210 {lab=vdd}
C {lab_pin.sym} 1720 1200 0 0 {name=l82 lab=vdd}
N 1720 1290 1720 1320 {lab=iref_p}
N 1720 1320 2700 1320 {lab=iref_p}
