v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {10x the clock gates, little loss of swing} -60 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 -570 0 0 {name=l2 lab=ckp}
T {matches C1} 220 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -600 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 -630 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 280 -570 0 0 {name=l4 lab=ckn}
T {long, high-pass far below the clock} 500 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 -600 0 0 {name=R1 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -630 0 0 {name=l5 lab=ckp}
C {lab_pin.sym} 560 -570 0 0 {name=l6 lab=vcm}
C {lab_pin.sym} 540 -600 0 0 {name=l7 lab=vss}
T {matches R1} 780 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 -600 0 0 {name=R2 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -630 0 0 {name=l8 lab=ckn}
C {lab_pin.sym} 840 -570 0 0 {name=l9 lab=vcm}
C {lab_pin.sym} 820 -600 0 0 {name=l10 lab=vss}
T {with R4 puts vcm near 0.62 vdd} 1060 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 -600 0 0 {name=R3 W=0.35 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -630 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1120 -570 0 0 {name=l12 lab=vcm}
C {lab_pin.sym} 1100 -600 0 0 {name=l13 lab=vss}
T {long, so the divider draws little} 1340 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -600 0 0 {name=R4 W=0.35 L=56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -630 0 0 {name=l14 lab=vcm}
C {lab_pin.sym} 1400 -570 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1380 -600 0 0 {name=l16 lab=vss}
T {holds vcm against clock kickback} 1620 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -600 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 -630 0 0 {name=l17 lab=vcm}
C {lab_pin.sym} 1680 -570 0 0 {name=l18 lab=vss}
T {2 um fingers at L 0.3, low Vdsat} -60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M1 W=8 L=0.3 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l19 lab=ibias}
C {lab_pin.sym} 20 630 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=ibias}
T {8x the diode} 220 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 600 0 0 {name=M2 W=64 L=0.3 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 570 0 1 {name=l23 lab=tail1}
C {lab_pin.sym} 300 630 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 300 600 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 260 600 0 0 {name=l26 lab=ibias}
T {matches M2} 500 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 600 0 0 {name=M3 W=64 L=0.3 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 570 0 1 {name=l27 lab=tail2}
C {lab_pin.sym} 580 630 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 580 600 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l30 lab=ibias}
T {lvt, headroom at ss and 125 C} -60 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M4 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l31 lab=samp1}
C {lab_pin.sym} 20 330 0 1 {name=l32 lab=tail1}
C {lab_pin.sym} 20 300 0 1 {name=l33 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=ckp}
T {matches M4} 220 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 300 0 0 {name=M5 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 270 0 1 {name=l35 lab=hold1}
C {lab_pin.sym} 300 330 0 1 {name=l36 lab=tail1}
C {lab_pin.sym} 300 300 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 260 300 0 0 {name=l38 lab=ckn}
T {lvt, latch gain above 1 at ss} -60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M6 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l39 lab=mn}
C {lab_pin.sym} 20 30 0 1 {name=l40 lab=samp1}
C {lab_pin.sym} 20 0 0 1 {name=l41 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l42 lab=outn}
T {matches M6} 220 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 0 0 0 {name=M7 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 -30 0 1 {name=l43 lab=mp}
C {lab_pin.sym} 300 30 0 1 {name=l44 lab=samp1}
C {lab_pin.sym} 300 0 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l46 lab=outp}
T {below the sense pair, quick to overturn} 500 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 0 0 0 {name=M8 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -30 0 1 {name=l47 lab=mn}
C {lab_pin.sym} 580 30 0 1 {name=l48 lab=hold1}
C {lab_pin.sym} 580 0 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l50 lab=mp}
T {matches M8} 780 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 0 0 0 {name=M9 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -30 0 1 {name=l51 lab=mp}
C {lab_pin.sym} 860 30 0 1 {name=l52 lab=hold1}
C {lab_pin.sym} 860 0 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l54 lab=mn}
T {swing well above 0.3 V a side} -60 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R5 W=2.85 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l56 lab=mp}
C {lab_pin.sym} -20 -300 0 0 {name=l57 lab=vss}
T {matches R5} 220 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 280 -300 0 0 {name=R6 W=2.85 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 -330 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 280 -270 0 0 {name=l59 lab=mn}
C {lab_pin.sym} 260 -300 0 0 {name=l60 lab=vss}
T {matches M4} 1060 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 300 0 0 {name=M10 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 270 0 1 {name=l61 lab=samp2}
C {lab_pin.sym} 1140 330 0 1 {name=l62 lab=tail2}
C {lab_pin.sym} 1140 300 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1100 300 0 0 {name=l64 lab=ckn}
T {matches M4} 1340 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=M11 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 270 0 1 {name=l65 lab=hold2}
C {lab_pin.sym} 1420 330 0 1 {name=l66 lab=tail2}
C {lab_pin.sym} 1420 300 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1380 300 0 0 {name=l68 lab=ckp}
T {matches M6} 1060 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 0 0 0 {name=M12 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 -30 0 1 {name=l69 lab=outp}
C {lab_pin.sym} 1140 30 0 1 {name=l70 lab=samp2}
C {lab_pin.sym} 1140 0 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l72 lab=mn}
T {matches M6} 1340 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M13 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 1 {name=l73 lab=outn}
C {lab_pin.sym} 1420 30 0 1 {name=l74 lab=samp2}
C {lab_pin.sym} 1420 0 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l76 lab=mp}
T {matches M8} 1620 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 0 0 0 {name=M14 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -30 0 1 {name=l77 lab=outp}
C {lab_pin.sym} 1700 30 0 1 {name=l78 lab=hold2}
C {lab_pin.sym} 1700 0 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=l80 lab=outn}
T {matches M8} 1900 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 0 0 0 {name=M15 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 -30 0 1 {name=l81 lab=outn}
C {lab_pin.sym} 1980 30 0 1 {name=l82 lab=hold2}
C {lab_pin.sym} 1980 0 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l84 lab=outp}
T {matches R5} 1060 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 -300 0 0 {name=R7 W=2.85 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -330 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1120 -270 0 0 {name=l86 lab=outp}
C {lab_pin.sym} 1100 -300 0 0 {name=l87 lab=vss}
T {matches R5} 1340 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -300 0 0 {name=R8 W=2.85 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -330 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1400 -270 0 0 {name=l89 lab=outn}
C {lab_pin.sym} 1380 -300 0 0 {name=l90 lab=vss}
T {wire load} 1930 -670 0 0 0.2 0.2 {}
C {capa.sym} 1960 -600 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1960 -630 0 0 {name=l91 lab=ckp}
C {lab_pin.sym} 1960 -570 0 0 {name=l92 lab=vss}
T {wire load} 2140 -670 0 0 0.2 0.2 {}
C {capa.sym} 2170 -600 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2170 -630 0 0 {name=l93 lab=ckn}
C {lab_pin.sym} 2170 -570 0 0 {name=l94 lab=vss}
T {wire load} 2350 -670 0 0 0.2 0.2 {}
C {capa.sym} 2380 -600 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2380 -630 0 0 {name=l95 lab=mp}
C {lab_pin.sym} 2380 -570 0 0 {name=l96 lab=vss}
T {wire load} 2560 -670 0 0 0.2 0.2 {}
C {capa.sym} 2590 -600 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2590 -630 0 0 {name=l97 lab=mn}
C {lab_pin.sym} 2590 -570 0 0 {name=l98 lab=vss}
T {wire load} 2770 530 0 0 0.2 0.2 {}
C {capa.sym} 2800 600 0 0 {name=Cw5 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 570 0 0 {name=l99 lab=outp}
C {lab_pin.sym} 2800 630 0 0 {name=l100 lab=vss}
T {wire load} 2980 530 0 0 0.2 0.2 {}
C {capa.sym} 3010 600 0 0 {name=Cw6 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 3010 570 0 0 {name=l101 lab=outn}
C {lab_pin.sym} 3010 630 0 0 {name=l102 lab=vss}
T {wire load} 3190 530 0 0 0.2 0.2 {}
C {capa.sym} 3220 600 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 3220 570 0 0 {name=l103 lab=tail1}
C {lab_pin.sym} 3220 630 0 0 {name=l104 lab=vss}
T {wire load} 3400 530 0 0 0.2 0.2 {}
C {capa.sym} 3430 600 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 3430 570 0 0 {name=l105 lab=tail2}
C {lab_pin.sym} 3430 630 0 0 {name=l106 lab=vss}
