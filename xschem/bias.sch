v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=pd}
C {opin.sym} 0 40 0 0 {name=p2 lab=ivco}
C {opin.sym} 0 80 0 0 {name=p3 lab=idiv}
C {opin.sym} 0 120 0 0 {name=p4 lab=iref_p}
C {opin.sym} 0 160 0 0 {name=p5 lab=iref_i}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vn}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=vn}
T {unit diode, long for matching and low lambda} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M2 W=4 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=vp}
C {lab_pin.sym} 640 30 0 1 {name=l6 lab=rs}
C {lab_pin.sym} 640 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 600 0 0 0 {name=l8 lab=vn}
T {four M1 units, K = 4} 680 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=R1 W=1.41 L=22.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 lab=rs}
C {lab_pin.sym} 1040 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l11 lab=vss}
T {sets 25 uA, wide for matching} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 0 0 0 {name=M3 W=80 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 -30 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1480 30 0 1 {name=l13 lab=vn}
C {lab_pin.sym} 1480 0 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1440 0 0 0 {name=l15 lab=vp}
T {lvt mirror unit, long and wide for output resistance and headroom} 1520 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 0 0 0 {name=M4 W=80 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 -30 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1900 30 0 1 {name=l17 lab=vp}
C {lab_pin.sym} 1900 0 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1860 0 0 0 {name=l19 lab=vp}
T {as M3} 1940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 0 0 0 {name=M5 W=80 L=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -30 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 2320 30 0 1 {name=l21 lab=ivco}
C {lab_pin.sym} 2320 0 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 2280 0 0 0 {name=l23 lab=vp}
T {four units, 100 uA, holds to 1.4 V} 2360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 260 0 0 {name=M6 W=80 L=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 230 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 220 290 0 1 {name=l25 lab=idiv}
C {lab_pin.sym} 220 260 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 180 260 0 0 {name=l27 lab=vp}
T {four units, 100 uA, holds to 1.4 V} 260 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 260 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 230 0 1 {name=l28 lab=pdb}
C {lab_pin.sym} 640 290 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 640 260 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 600 260 0 0 {name=l31 lab=pd}
T {minimum inverter} 680 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 230 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1060 290 0 1 {name=l33 lab=pdb}
C {lab_pin.sym} 1060 260 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1020 260 0 0 {name=l35 lab=pd}
T {minimum inverter} 1100 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 260 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 230 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1480 290 0 1 {name=l37 lab=vp}
C {lab_pin.sym} 1480 260 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1440 260 0 0 {name=l39 lab=pdb}
T {pulls the mirror gates to vdd} 1520 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 260 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 230 0 1 {name=l40 lab=vn}
C {lab_pin.sym} 1900 290 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1900 260 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1860 260 0 0 {name=l43 lab=pd}
T {pulls the core gates to vss} 1940 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 260 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 230 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 2320 290 0 1 {name=l45 lab=ga}
C {lab_pin.sym} 2320 260 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 2280 260 0 0 {name=l47 lab=pdb}
T {pulls the V/R gates to vdd} 2360 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=M12 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 490 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 220 550 0 1 {name=l49 lab=su}
C {lab_pin.sym} 220 520 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 180 520 0 0 {name=l51 lab=pd}
T {weak pull-up, under 1 uA} 260 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 520 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 490 0 1 {name=l52 lab=su}
C {lab_pin.sym} 640 550 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 640 520 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 600 520 0 0 {name=l55 lab=vn}
T {senses core current, holds su low once running} 680 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=M14 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 490 0 1 {name=l56 lab=vp}
C {lab_pin.sym} 1060 550 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1060 520 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1020 520 0 0 {name=l59 lab=su}
T {kicks the mirror gates down from the zero state} 1100 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 520 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 490 0 1 {name=l60 lab=su}
C {lab_pin.sym} 1480 550 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1480 520 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1440 520 0 0 {name=l63 lab=pd}
T {disables start-up in power down} 1520 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 520 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 490 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1880 550 0 0 {name=l65 lab=vx}
C {lab_pin.sym} 1860 520 0 0 {name=l66 lab=vss}
T {vdd/2, so Ip R scales with the supply as the pump window does} 1920 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 520 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 490 0 0 {name=l67 lab=vx}
C {lab_pin.sym} 2300 550 0 0 {name=l68 lab=vxb}
C {lab_pin.sym} 2280 520 0 0 {name=l69 lab=vss}
T {as R2} 2340 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 750 0 1 {name=l70 lab=vxb}
C {lab_pin.sym} 220 810 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 220 780 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 180 780 0 0 {name=l73 lab=pdb}
T {divider off in power down, under 0.2% error} 260 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 780 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=8 spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=l74 lab=vx}
C {lab_pin.sym} 620 810 0 0 {name=l75 lab=vss}
T {10 pF, filter pole near 300 kHz} 660 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 780 0 0 {name=M17 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 750 0 1 {name=l76 lab=ga}
C {lab_pin.sym} 1060 810 0 1 {name=l77 lab=vtail}
C {lab_pin.sym} 1060 780 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1020 780 0 0 {name=l79 lab=vx}
T {lvt pair, input at 0.9 V} 1100 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 780 0 0 {name=M18 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 750 0 1 {name=l80 lab=vd}
C {lab_pin.sym} 1480 810 0 1 {name=l81 lab=vtail}
C {lab_pin.sym} 1480 780 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1440 780 0 0 {name=l83 lab=vr}
T {as M17} 1520 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 780 0 0 {name=M19 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 750 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 1900 810 0 1 {name=l85 lab=vd}
C {lab_pin.sym} 1900 780 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1860 780 0 0 {name=l87 lab=vd}
T {lvt load for headroom at 1.71 V} 1940 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 780 0 0 {name=M20 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 750 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 2320 810 0 1 {name=l89 lab=ga}
C {lab_pin.sym} 2320 780 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 2280 780 0 0 {name=l91 lab=vd}
T {as M19} 2360 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=M21 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 1010 0 1 {name=l92 lab=vtail}
C {lab_pin.sym} 220 1070 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 220 1040 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 180 1040 0 0 {name=l95 lab=vn}
T {tail 25 uA from the core} 260 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1040 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=16 spiceprefix=X}
C {lab_pin.sym} 620 1010 0 0 {name=l96 lab=ga}
C {lab_pin.sym} 620 1070 0 0 {name=l97 lab=vdd}
T {20 pF, dominant pole of the V/R loop} 660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1040 0 0 {name=M22 W=80 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1010 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1060 1070 0 1 {name=l99 lab=vr}
C {lab_pin.sym} 1060 1040 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 1020 1040 0 0 {name=l101 lab=ga}
T {pass device, same unit as the outputs} 1100 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 1040 0 0 {name=R4 W=1.41 L=14.45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 1010 0 0 {name=l102 lab=vr}
C {lab_pin.sym} 1460 1070 0 0 {name=l103 lab=vr1}
C {lab_pin.sym} 1440 1040 0 0 {name=l104 lab=vss}
T {ten units of the loop filter R, 36k} 1500 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 1040 0 0 {name=R5 W=1.41 L=14.45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 1010 0 0 {name=l105 lab=vr1}
C {lab_pin.sym} 1880 1070 0 0 {name=l106 lab=vr2}
C {lab_pin.sym} 1860 1040 0 0 {name=l107 lab=vss}
T {as R4} 1920 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 1040 0 0 {name=R6 W=1.41 L=14.45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 1010 0 0 {name=l108 lab=vr2}
C {lab_pin.sym} 2300 1070 0 0 {name=l109 lab=vr3}
C {lab_pin.sym} 2280 1040 0 0 {name=l110 lab=vss}
T {as R4} 2340 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1300 0 0 {name=R7 W=1.41 L=14.45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1270 0 0 {name=l111 lab=vr3}
C {lab_pin.sym} 200 1330 0 0 {name=l112 lab=vr4}
C {lab_pin.sym} 180 1300 0 0 {name=l113 lab=vss}
T {as R4} 240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 1300 0 0 {name=R8 W=1.41 L=14.45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 1270 0 0 {name=l114 lab=vr4}
C {lab_pin.sym} 620 1330 0 0 {name=l115 lab=vr5}
C {lab_pin.sym} 600 1300 0 0 {name=l116 lab=vss}
T {as R4} 660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1300 0 0 {name=R9 W=1.41 L=14.45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1270 0 0 {name=l117 lab=vr5}
C {lab_pin.sym} 1040 1330 0 0 {name=l118 lab=vr6}
C {lab_pin.sym} 1020 1300 0 0 {name=l119 lab=vss}
T {as R4} 1080 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 1300 0 0 {name=R10 W=1.41 L=14.45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 1270 0 0 {name=l120 lab=vr6}
C {lab_pin.sym} 1460 1330 0 0 {name=l121 lab=vr7}
C {lab_pin.sym} 1440 1300 0 0 {name=l122 lab=vss}
T {as R4} 1500 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 1300 0 0 {name=R11 W=1.41 L=14.45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 1270 0 0 {name=l123 lab=vr7}
C {lab_pin.sym} 1880 1330 0 0 {name=l124 lab=vr8}
C {lab_pin.sym} 1860 1300 0 0 {name=l125 lab=vss}
T {as R4} 1920 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 1300 0 0 {name=R12 W=1.41 L=14.45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 1270 0 0 {name=l126 lab=vr8}
C {lab_pin.sym} 2300 1330 0 0 {name=l127 lab=vr9}
C {lab_pin.sym} 2280 1300 0 0 {name=l128 lab=vss}
T {as R4} 2340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1560 0 0 {name=R13 W=1.41 L=14.45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1530 0 0 {name=l129 lab=vr9}
C {lab_pin.sym} 200 1590 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 180 1560 0 0 {name=l131 lab=vss}
T {as R4} 240 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1560 0 0 {name=M23 W=80 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 1530 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 640 1590 0 1 {name=l133 lab=iref_p}
C {lab_pin.sym} 640 1560 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 600 1560 0 0 {name=l135 lab=ga}
T {25 uA, matches M22} 680 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1560 0 0 {name=M24 W=80 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1530 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 1060 1590 0 1 {name=l137 lab=iref_i}
C {lab_pin.sym} 1060 1560 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 1020 1560 0 0 {name=l139 lab=ga}
T {25 uA, matches M22} 1100 1500 0 0 0.2 0.2 {}
C {capa.sym} 1460 1560 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1460 1530 0 0 {name=l140 lab=ivco}
C {lab_pin.sym} 1460 1590 0 0 {name=l141 lab=vss}
T {wire load} 1500 1500 0 0 0.2 0.2 {}
C {capa.sym} 1880 1560 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1880 1530 0 0 {name=l142 lab=idiv}
C {lab_pin.sym} 1880 1590 0 0 {name=l143 lab=vss}
T {wire load} 1920 1500 0 0 0.2 0.2 {}
C {capa.sym} 2300 1560 0 0 {name=Cw3 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 2300 1530 0 0 {name=l144 lab=iref_p}
C {lab_pin.sym} 2300 1590 0 0 {name=l145 lab=vss}
T {wire load} 2340 1500 0 0 0.2 0.2 {}
C {capa.sym} 200 1820 0 0 {name=Cw4 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 1790 0 0 {name=l146 lab=iref_i}
C {lab_pin.sym} 200 1850 0 0 {name=l147 lab=vss}
T {wire load} 240 1760 0 0 0.2 0.2 {}
C {capa.sym} 620 1820 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 620 1790 0 0 {name=l148 lab=vp}
C {lab_pin.sym} 620 1850 0 0 {name=l149 lab=vss}
T {wire load} 660 1760 0 0 0.2 0.2 {}
C {capa.sym} 1040 1820 0 0 {name=Cw6 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 1790 0 0 {name=l150 lab=vn}
C {lab_pin.sym} 1040 1850 0 0 {name=l151 lab=vss}
T {wire load} 1080 1760 0 0 0.2 0.2 {}
C {capa.sym} 1460 1820 0 0 {name=Cw7 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1460 1790 0 0 {name=l152 lab=ga}
C {lab_pin.sym} 1460 1850 0 0 {name=l153 lab=vss}
T {wire load} 1500 1760 0 0 0.2 0.2 {}
