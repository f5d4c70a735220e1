v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -280 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -280 600 0 0 {name=p2 lab=inn}
C {opin.sym} 1000 600 0 0 {name=p3 lab=out}
C {opin.sym} 1000 0 0 0 {name=p4 lab=outb}
C {iopin.sym} -280 -360 0 1 {name=p5 lab=vdd}
C {iopin.sym} -280 -320 0 1 {name=p6 lab=vss}
T {10x the inverter gate} -230 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 0 3 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {matches C1} -230 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 600 3 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {long, self-bias at the trip point} 100 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 1 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {matches R1} 100 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 1 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {2x the nfet, trip near vdd/2} 60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -70 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {small, sets gain and crowbar current} 60 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 70 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M1} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 530 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M2} 60 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 670 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak, keeps xn and xp opposite} 520 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 230 0 1 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak, keeps xn and xp opposite} 520 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 370 0 1 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M5} -40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 230 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M6} -40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 370 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sharpens edges into the driver} 540 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -70 0 0 {name=M9 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same ratio as the front end} 540 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 70 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M9} 540 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 530 0 0 {name=M11 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M10} 540 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 670 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2.5x the nfet, centres the duty} 820 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 530 0 0 {name=M13 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives 20 fF and the next gate} 820 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 670 0 0 {name=M14 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M13} 820 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -70 0 0 {name=M15 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M14} 820 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 70 0 0 {name=M16 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {wire load} -85 55 0 0 0.2 0.2 {}
C {capa.sym} -100 30 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
T {wire load} -85 655 0 0 0.2 0.2 {}
C {capa.sym} -100 630 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
T {wire load} 315 55 0 0 0.2 0.2 {}
C {capa.sym} 300 30 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="wire load"}
T {wire load} 315 655 0 0 0.2 0.2 {}
C {capa.sym} 300 630 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="wire load"}
T {wire load} 655 655 0 0 0.2 0.2 {}
C {capa.sym} 640 630 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="wire load"}
T {wire load} 655 55 0 0 0.2 0.2 {}
C {capa.sym} 640 30 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="wire load"}
T {wire load} 935 655 0 0 0.2 0.2 {}
C {capa.sym} 920 630 0 0 {name=Cw7 m=1 value=3f footprint=1206 device="wire load"}
T {wire load} 935 55 0 0 0.2 0.2 {}
C {capa.sym} 920 30 0 0 {name=Cw8 m=1 value=3f footprint=1206 device="wire load"}
N -280 0 -190 0 {lab=inp}
N -130 0 -20 0 {lab=gp}
C {lab_wire.sym} -40 0 0 0 {name=l1 lab=gp}
C {lab_pin.sym} -100 60 0 0 {name=l2 lab=vss}
N -60 0 -60 -300 {lab=gp}
N -60 -300 -30 -300 {lab=gp}
C {lab_pin.sym} 0 -320 0 0 {name=l3 lab=vss}
N 30 -300 80 -300 {lab=xn}
N 80 -300 80 0 {lab=xn}
N -20 -70 -20 70 {lab=gp}
N 20 -40 20 40 {lab=xn}
N 20 -100 20 -120 {lab=vdd}
N 20 -70 40 -70 {lab=vdd}
N 40 -70 40 -120 {lab=vdd}
N 20 -120 40 -120 {lab=vdd}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
N 20 100 20 120 {lab=vss}
N 20 70 40 70 {lab=vss}
N 40 70 40 120 {lab=vss}
N 20 120 40 120 {lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=vss}
N 20 0 460 0 {lab=xn}
C {lab_wire.sym} 140 0 0 0 {name=l6 lab=xn}
C {lab_pin.sym} 300 60 0 0 {name=l7 lab=vss}
N 460 -70 460 70 {lab=xn}
N 500 -40 500 40 {lab=yp}
N 500 -100 500 -120 {lab=vdd}
N 500 -70 520 -70 {lab=vdd}
N 520 -70 520 -120 {lab=vdd}
N 500 -120 520 -120 {lab=vdd}
C {lab_pin.sym} 500 -120 0 0 {name=l8 lab=vdd}
N 500 100 500 120 {lab=vss}
N 500 70 520 70 {lab=vss}
N 520 70 520 120 {lab=vss}
N 500 120 520 120 {lab=vss}
C {lab_pin.sym} 500 120 0 0 {name=l9 lab=vss}
N 500 0 740 0 {lab=yp}
C {lab_wire.sym} 580 0 0 0 {name=l10 lab=yp}
C {lab_pin.sym} 640 60 0 0 {name=l11 lab=vss}
N 740 -70 740 70 {lab=yp}
N 780 -40 780 40 {lab=outb}
N 780 -100 780 -120 {lab=vdd}
N 780 -70 800 -70 {lab=vdd}
N 800 -70 800 -120 {lab=vdd}
N 780 -120 800 -120 {lab=vdd}
C {lab_pin.sym} 780 -120 0 0 {name=l12 lab=vdd}
N 780 100 780 120 {lab=vss}
N 780 70 800 70 {lab=vss}
N 800 70 800 120 {lab=vss}
N 780 120 800 120 {lab=vss}
C {lab_pin.sym} 780 120 0 0 {name=l13 lab=vss}
N 780 0 1000 0 {lab=outb}
C {lab_pin.sym} 920 60 0 0 {name=l14 lab=vss}
N 100 230 100 370 {lab=xp}
N 140 260 140 340 {lab=xn}
N 140 200 140 180 {lab=vdd}
N 140 230 160 230 {lab=vdd}
N 160 230 160 180 {lab=vdd}
N 140 180 160 180 {lab=vdd}
C {lab_pin.sym} 140 180 0 0 {name=l15 lab=vdd}
N 140 400 140 420 {lab=vss}
N 140 370 160 370 {lab=vss}
N 160 370 160 420 {lab=vss}
N 140 420 160 420 {lab=vss}
C {lab_pin.sym} 140 420 0 0 {name=l16 lab=vss}
N 460 230 460 370 {lab=xn}
N 420 260 420 340 {lab=xp}
N 420 200 420 180 {lab=vdd}
N 420 230 400 230 {lab=vdd}
N 400 230 400 180 {lab=vdd}
N 400 180 420 180 {lab=vdd}
C {lab_pin.sym} 420 180 0 1 {name=l17 lab=vdd}
N 420 400 420 420 {lab=vss}
N 420 370 400 370 {lab=vss}
N 400 370 400 420 {lab=vss}
N 400 420 420 420 {lab=vss}
C {lab_pin.sym} 420 420 0 1 {name=l18 lab=vss}
N 140 300 260 300 {lab=xn}
N 260 300 260 140 {lab=xn}
N 260 140 500 140 {lab=xn}
N 500 140 500 300 {lab=xn}
N 500 300 460 300 {lab=xn}
N 360 0 360 140 {lab=xn}
N 420 300 300 300 {lab=xp}
N 300 300 300 460 {lab=xp}
N 300 460 60 460 {lab=xp}
N 60 460 60 300 {lab=xp}
N 60 300 100 300 {lab=xp}
N 200 460 200 600 {lab=xp}
N -280 600 -190 600 {lab=inn}
N -130 600 -20 600 {lab=gn}
C {lab_wire.sym} -40 600 0 0 {name=l19 lab=gn}
C {lab_pin.sym} -100 660 0 0 {name=l20 lab=vss}
N -60 600 -60 900 {lab=gn}
N -60 900 -30 900 {lab=gn}
C {lab_pin.sym} 0 880 0 0 {name=l21 lab=vss}
N 30 900 80 900 {lab=xp}
N 80 900 80 600 {lab=xp}
N -20 530 -20 670 {lab=gn}
N 20 560 20 640 {lab=xp}
N 20 500 20 480 {lab=vdd}
N 20 530 40 530 {lab=vdd}
N 40 530 40 480 {lab=vdd}
N 20 480 40 480 {lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l22 lab=vdd}
N 20 700 20 720 {lab=vss}
N 20 670 40 670 {lab=vss}
N 40 670 40 720 {lab=vss}
N 20 720 40 720 {lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l23 lab=vss}
N 20 600 460 600 {lab=xp}
C {lab_wire.sym} 140 600 0 0 {name=l24 lab=xp}
C {lab_pin.sym} 300 660 0 0 {name=l25 lab=vss}
N 460 530 460 670 {lab=xp}
N 500 560 500 640 {lab=yn}
N 500 500 500 480 {lab=vdd}
N 500 530 520 530 {lab=vdd}
N 520 530 520 480 {lab=vdd}
N 500 480 520 480 {lab=vdd}
C {lab_pin.sym} 500 480 0 0 {name=l26 lab=vdd}
N 500 700 500 720 {lab=vss}
N 500 670 520 670 {lab=vss}
N 520 670 520 720 {lab=vss}
N 500 720 520 720 {lab=vss}
C {lab_pin.sym} 500 720 0 0 {name=l27 lab=vss}
N 500 600 740 600 {lab=yn}
C {lab_wire.sym} 580 600 0 0 {name=l28 lab=yn}
C {lab_pin.sym} 640 660 0 0 {name=l29 lab=vss}
N 740 530 740 670 {lab=yn}
N 780 560 780 640 {lab=out}
N 780 500 780 480 {lab=vdd}
N 780 530 800 530 {lab=vdd}
N 800 530 800 480 {lab=vdd}
N 780 480 800 480 {lab=vdd}
C {lab_pin.sym} 780 480 0 0 {name=l30 lab=vdd}
N 780 700 780 720 {lab=vss}
N 780 670 800 670 {lab=vss}
N 800 670 800 720 {lab=vss}
N 780 720 800 720 {lab=vss}
C {lab_pin.sym} 780 720 0 0 {name=l31 lab=vss}
N 780 600 1000 600 {lab=out}
C {lab_pin.sym} 920 660 0 0 {name=l32 lab=vss}
