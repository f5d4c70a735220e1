v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current reference} 100 -80 0 0 0.35 0.35 {}
T {sense and start-up} 3260 -80 0 0 0.35 0.35 {}
T {MR1, MR2: ptat legs, each half the mirror unit} 140 400 0 0 0.2 0.2 {}
T {QR1: unit emitter} 140 420 0 0 0.2 0.2 {}
T {QR2 to QR9: eight units, dVbe = VT ln 8} 140 440 0 0 0.2 0.2 {}
T {RR1: R0, weighted so that the current times a res_high_po holds flat over temperature} 140 460 0 0 0.2 0.2 {}
T {MR3, MR4: lvt pair, inputs near Vbe down to 0.56 V} 1600 400 0 0 0.2 0.2 {}
T {MR5, MR6: the leg's own size, so the load sits at the gate voltage and adds no offset} 1600 420 0 0 0.2 0.2 {}
T {MR7: tail 25 uA from the sense diode, slews the mirror gates in about 1 us} 1600 440 0 0 0.2 0.2 {}
T {CR1: about 0.8 pF, dominant pole} 1600 460 0 0 0.2 0.2 {}
T {MR8: ctat leg, as MR1} 2280 400 0 0 0.2 0.2 {}
T {RR2: Vbe/R1, about 12 uA at tt} 2280 420 0 0 0.2 0.2 {}
T {MR9, MR10: as MR3 and MR4} 2280 440 0 0 0.2 0.2 {}
T {MR11, MR12: as MR5 and MR6} 2280 460 0 0 0.2 0.2 {}
T {MR13: as MR7} 2280 480 0 0 0.2 0.2 {}
T {CR2: as CR1} 2280 500 0 0 0.2 0.2 {}
T {MR14, MR15: quarter leg of each, the reference sum, narrow to leak little in power down} 3260 400 0 0 0.2 0.2 {}
T {MR19: sense diode, 6 uA, biases the tails} 3260 420 0 0 0.2 0.2 {}
T {MR16: weak pull-up, under 1 uA} 3260 440 0 0 0.2 0.2 {}
T {MR17: holds kick low once the sum flows} 3260 460 0 0 0.2 0.2 {}
T {MR18: pulls the ptat gate down from the zero state} 3260 480 0 0 0.2 0.2 {}
T {MR20: as MR18 for the ctat gate} 3260 500 0 0 0.2 0.2 {}
T {M24: eight ptat legs into the string} -440 1040 0 0 0.2 0.2 {}
T {M25: eight ctat legs, 166 uA in all, so the 0.85 V tap settles C4 fast in preset} -440 1060 0 0 0.2 0.2 {}
T {R3: string, 0.3 V} -440 1080 0 0 0.2 0.2 {}
T {R5: string, 0.85 V, so Vp0 and Vi0 sit mid-window} -440 1100 0 0 0.2 0.2 {}
T {R6: about 800k, filter pole near 10 kHz with C4, keeps the reference's noise off Vp0} -440 1120 0 0 0.2 0.2 {}
T {C4: 20 pF} -440 1140 0 0 0.2 0.2 {}
T {M26: bypasses R6 in preset, lvt for 0.85 V} -440 1160 0 0 0.2 0.2 {}
T {M6, M7: wide lvt pair in weak inversion for noise} 700 1040 0 0 0.2 0.2 {}
T {M8, M9: lvt load, long for low gm and noise} 700 1060 0 0 0.2 0.2 {}
T {M10: tail 140 uA, keeps noise under 10 nV/rtHz at slow} 700 1080 0 0 0.2 0.2 {}
T {M11: output, short for 250 uA of source current at slow} 700 1100 0 0 0.2 0.2 {}
T {M12: class A sink 360 uA, tracks the forced pump current through R2} 700 1120 0 0 0.2 0.2 {}
T {C6: Miller 2 pF} 700 1140 0 0 0.2 0.2 {}
T {R8: about 2k, puts the Miller zero in the left half plane} 700 1160 0 0 0.2 0.2 {}
T {R1: R 3.6k, same width as the pump reference resistor in bias} 1700 1040 0 0 0.2 0.2 {}
T {C3: about 3 pF in 3 plates, pole near 5 fc with R1 and the varactor load} 1700 1060 0 0 0.2 0.2 {}
T {Cw1 to Cw6: wire loads} 1700 1080 0 0 0.2 0.2 {}
T {R2: about 100k, 10 uA into M5 and unit current of the buffers} 0 1620 0 0 0.2 0.2 {}
T {M5: 10 uA unit diode, long for matching} 0 1640 0 0 0.2 0.2 {}
T {M13, M14: lvt pair} 700 1830 0 0 0.2 0.2 {}
T {M15, M16: lvt load for headroom at 1.71 V} 700 1850 0 0 0.2 0.2 {}
T {M17: tail 80 uA, slews C1 at 4 V/us} 700 1870 0 0 0.2 0.2 {}
T {M23: buffer runs only while preset is high} 700 1890 0 0 0.2 0.2 {}
T {C7: 2 pF, dominant pole and switch charge} 700 1910 0 0 0.2 0.2 {}
T {M1: preset switch, wide so the buffer and not the switch sets C1 settling} 1400 1830 0 0 0.2 0.2 {}
T {M2: twice M1 for mobility, conducts near 1.35 V} 1400 1850 0 0 0.2 0.2 {}
T {M3, M4: minimum inverter} 1400 1870 0 0 0.2 0.2 {}
T {C1: 23 pF in 18 plates, integral zero near fc/6 with 80 uA} 1400 1890 0 0 0.2 0.2 {}
T {M18, M19: lvt pair, unfiltered input, R9 and C8 filter} 700 2450 0 0 0.2 0.2 {}
T {M20, M21: lvt load for headroom at 1.71 V} 700 2470 0 0 0.2 0.2 {}
T {M22: tail 40 uA} 700 2490 0 0 0.2 0.2 {}
T {C9: 2 pF, dominant pole of the buffer} 700 2510 0 0 0.2 0.2 {}
T {R9: about 500k, pole near 16 kHz with C8, so the buffer's noise stays off the gates} 700 2530 0 0 0.2 0.2 {}
T {C8: 20 pF, varactor gate bias filter} 700 2550 0 0 0.2 0.2 {}
T {M28: bypasses R9 in preset} 700 2570 0 0 0.2 0.2 {}
N 60 0 3700 0 {}
N 100 380 4140 380 {}
N 200 0 200 50 {}
N 200 50 200 80 {}
N 400 0 400 50 {}
N 400 50 400 80 {}
N 240 80 360 80 {}
N 300 80 300 130 {}
N 200 110 200 290 {}
N 160 320 160 380 {}
N 200 350 200 380 {}
N 400 110 400 140 {}
N 400 200 400 290 {}
N 400 260 1450 260 {}
N 360 320 360 380 {}
N 400 350 400 380 {}
N 550 260 550 290 {}
N 510 320 510 380 {}
N 550 350 550 380 {}
N 700 260 700 290 {}
N 660 320 660 380 {}
N 700 350 700 380 {}
N 850 260 850 290 {}
N 810 320 810 380 {}
N 850 350 850 380 {}
N 1000 260 1000 290 {}
N 960 320 960 380 {}
N 1000 350 1000 380 {}
N 1150 260 1150 290 {}
N 1110 320 1110 380 {}
N 1150 350 1150 380 {}
N 1300 260 1300 290 {}
N 1260 320 1260 380 {}
N 1300 350 1300 380 {}
N 1450 260 1450 290 {}
N 1410 320 1410 380 {}
N 1450 350 1450 380 {}
N 1720 0 1720 50 {}
N 1720 50 1720 80 {}
N 1920 0 1920 50 {}
N 1920 50 1920 80 {}
N 1760 80 1880 80 {}
N 1820 80 1820 140 {}
N 1720 140 1820 140 {}
N 1720 110 1720 170 {}
N 1720 200 1600 200 {}
N 1920 200 2040 200 {}
N 1720 230 1720 260 {}
N 1720 260 1920 260 {}
N 1920 230 1920 260 {}
N 1820 260 1820 290 {}
N 1820 320 1820 350 {}
N 1820 350 1820 380 {}
N 1920 110 1920 170 {}
N 1920 140 2200 140 {}
N 2120 110 2120 140 {}
N 2120 50 2120 0 {}
N 2320 0 2320 50 {}
N 2320 50 2320 80 {}
N 2320 110 2320 140 {}
N 2320 200 2320 380 {}
N 2620 0 2620 50 {}
N 2620 50 2620 80 {}
N 2820 0 2820 50 {}
N 2820 50 2820 80 {}
N 2660 80 2780 80 {}
N 2720 80 2720 140 {}
N 2620 140 2720 140 {}
N 2620 110 2620 170 {}
N 2620 200 2500 200 {}
N 2820 200 2940 200 {}
N 2620 230 2620 260 {}
N 2620 260 2820 260 {}
N 2820 230 2820 260 {}
N 2720 260 2720 290 {}
N 2720 320 2720 350 {}
N 2720 350 2720 380 {}
N 2820 110 2820 170 {}
N 2820 140 3100 140 {}
N 3020 110 3020 140 {}
N 3020 50 3020 0 {}
N 3300 0 3300 50 {}
N 3300 50 3300 80 {}
N 3520 0 3520 50 {}
N 3520 50 3520 80 {}
N 3480 80 3480 30 {}
N 3300 110 3300 140 {}
N 3520 110 3520 140 {}
N 3300 140 3620 140 {}
N 3400 140 3400 170 {}
N 3360 200 3360 155 {}
N 3360 155 3400 155 {}
N 3400 200 3400 230 {}
N 3400 230 3400 380 {}
N 3700 0 3700 50 {}
N 3700 50 3700 80 {}
N 3620 140 3620 200 {}
N 3620 200 3660 200 {}
N 3700 110 3700 170 {}
N 3700 200 3700 230 {}
N 3700 230 3700 380 {}
N 3700 130 4040 130 {}
N 3840 130 3840 200 {}
N 3920 170 3920 155 {}
N 4140 170 4140 155 {}
N 3840 200 3880 200 {}
N 4040 130 4040 200 {}
N 4040 200 4100 200 {}
N 3920 200 3920 230 {}
N 3920 230 3920 380 {}
N 4140 200 4140 230 {}
N 4140 230 4140 380 {}
N -440 600 1540 600 {}
N -440 1020 2000 1020 {}
N -400 600 -400 650 {}
N -400 650 -400 680 {}
N -140 600 -140 650 {}
N -140 650 -140 680 {}
N -400 710 -400 740 {}
N -140 710 -140 740 {}
N -400 740 -140 740 {}
N -270 740 -270 770 {}
N -270 830 -270 870 {}
N -270 930 -270 1020 {}
N -270 850 280 850 {}
N 60 850 60 880 {}
N 280 850 280 880 {}
N 60 940 60 960 {}
N 280 940 280 960 {}
N 60 960 560 960 {}
N 60 910 260 910 {}
N 170 910 170 930 {}
N 800 600 800 650 {}
N 800 650 800 680 {}
N 1000 600 1000 650 {}
N 1000 650 1000 680 {}
N 840 680 960 680 {}
N 900 680 900 740 {}
N 800 740 900 740 {}
N 800 710 800 770 {}
N 800 800 690 800 {}
N 1000 800 1090 800 {}
N 1000 710 1000 770 {}
N 1000 720 1460 720 {}
N 1460 720 1460 680 {}
N 1460 680 1500 680 {}
N 1300 780 1300 810 {}
N 1300 870 1300 900 {}
N 1300 900 1540 900 {}
N 800 830 800 860 {}
N 800 860 1000 860 {}
N 1000 830 1000 860 {}
N 900 860 900 890 {}
N 900 920 900 950 {}
N 900 950 900 1020 {}
N 1540 600 1540 650 {}
N 1540 650 1540 680 {}
N 1540 960 1540 990 {}
N 1540 990 1540 1020 {}
N 1540 710 1540 930 {}
N 1730 780 1730 1020 {}
N 1540 760 1700 760 {}
N 1760 760 2300 760 {}
N 1900 820 1900 1020 {}
N 2000 820 2000 1020 {}
N 760 1300 1000 1300 {}
N 660 1800 2000 1800 {}
N 300 1370 300 1340 {}
N 300 1430 300 1470 {}
N 260 1500 260 1450 {}
N 260 1450 300 1450 {}
N 300 1500 300 1530 {}
N 300 1530 300 1560 {}
N 300 1450 440 1450 {}
N 800 1300 800 1350 {}
N 800 1350 800 1380 {}
N 1000 1300 1000 1350 {}
N 1000 1350 1000 1380 {}
N 840 1380 960 1380 {}
N 900 1380 900 1440 {}
N 800 1440 900 1440 {}
N 800 1410 800 1470 {}
N 800 1500 690 1500 {}
N 1000 1500 1110 1500 {}
N 960 1500 960 1450 {}
N 960 1450 1000 1450 {}
N 1000 1410 1000 1470 {}
N 800 1530 800 1560 {}
N 800 1560 1000 1560 {}
N 1000 1530 1000 1560 {}
N 900 1560 900 1590 {}
N 900 1620 1010 1620 {}
N 900 1650 900 1680 {}
N 900 1710 900 1740 {}
N 900 1740 900 1800 {}
N 1000 1440 1350 1440 {}
N 1220 1500 1220 1800 {}
N 1300 1500 1300 1800 {}
N 1350 1440 1350 1500 {}
N 1350 1500 1740 1500 {}
N 1500 1440 1390 1440 {}
N 1740 1440 1850 1440 {}
N 1500 1470 1500 1500 {}
N 1740 1470 1740 1500 {}
N 1500 1410 1500 1380 {}
N 1740 1410 1740 1380 {}
N 1500 1380 2300 1380 {}
N 1920 1440 1920 1800 {}
N 2000 1440 2000 1800 {}
N 1500 1620 1500 1590 {}
N 1500 1590 1500 1570 {}
N 1500 1710 1500 1740 {}
N 1500 1740 1500 1800 {}
N 1500 1650 1500 1680 {}
N 1500 1665 1580 1665 {}
N 1460 1620 1460 1710 {}
N 1460 1665 1400 1665 {}
N 760 2000 1000 2000 {}
N 660 2420 1960 2420 {}
N 800 2000 800 2050 {}
N 800 2050 800 2080 {}
N 1000 2000 1000 2050 {}
N 1000 2050 1000 2080 {}
N 840 2080 960 2080 {}
N 900 2080 900 2140 {}
N 800 2140 900 2140 {}
N 800 2110 800 2170 {}
N 800 2200 690 2200 {}
N 1000 2200 1110 2200 {}
N 960 2200 960 2150 {}
N 960 2150 1000 2150 {}
N 1000 2110 1000 2170 {}
N 800 2230 800 2260 {}
N 800 2260 1000 2260 {}
N 1000 2230 1000 2260 {}
N 900 2260 900 2290 {}
N 900 2320 900 2350 {}
N 900 2350 900 2420 {}
N 1000 2140 1700 2140 {}
N 1220 2200 1220 2420 {}
N 1440 2140 1440 2170 {}
N 1700 2140 1700 2170 {}
N 1440 2200 1540 2200 {}
N 1440 2230 1440 2260 {}
N 1700 2230 1700 2260 {}
N 1440 2260 2300 2260 {}
N 1860 2320 1860 2420 {}
N 1960 2320 1960 2420 {}
C {iopin.sym} 2300 760 0 1 {name=p1 lab=vtp}
C {iopin.sym} 2300 1380 0 1 {name=p2 lab=vti}
C {opin.sym} 2300 2260 0 0 {name=p3 lab=vb}
C {ipin.sym} -700 1300 0 0 {name=p4 lab=preset}
C {iopin.sym} -700 1340 0 1 {name=p5 lab=vdd}
C {iopin.sym} -700 1380 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1730 760 3 0 {name=R1 W=1.41 L=14.45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 790 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=3 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 1410 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=18 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 1440 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 1440 0 0 {name=l2 lab=preset}
C {lab_pin.sym} 1850 1440 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1440 0 1 {name=M2 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1540 1440 0 1 {name=l4 lab=presetb}
C {lab_pin.sym} 1390 1440 0 0 {name=l5 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1710 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1620 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 1570 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 1580 1665 0 1 {name=l7 lab=presetb}
C {lab_pin.sym} 1400 1665 0 0 {name=l8 lab=preset}
C {sky130_fd_pr/res_high_po.sym} 300 1400 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1340 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 280 1400 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 1500 0 0 {name=M5 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 1560 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 440 1450 0 1 {name=l12 lab=nbias}
C {lab_pin.sym} 60 0 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 100 380 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 80 0 1 {name=MR1 W=40 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 130 1 0 {name=l15 lab=ptat_gate}
C {lab_wire.sym} 200 200 0 0 {name=l16 lab=qa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 80 0 0 {name=MR2 W=40 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_wire.sym} 400 125 0 0 {name=l17 lab=qb}
C {sky130_fd_pr/pnp_05v5.sym} 180 320 0 0 {name=QR1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 380 320 0 0 {name=QR2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 530 320 0 0 {name=QR3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 680 320 0 0 {name=QR4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 830 320 0 0 {name=QR5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 980 320 0 0 {name=QR6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1130 320 0 0 {name=QR7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1280 320 0 0 {name=QR8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1430 320 0 0 {name=QR9 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_wire.sym} 460 260 0 0 {name=l18 lab=qe}
C {sky130_fd_pr/res_high_po.sym} 400 170 0 0 {name=RR1 W=1.41 L=26.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 170 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 200 0 1 {name=MR3 W=10 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1760 200 0 1 {name=l20 lab=qb}
C {lab_pin.sym} 1600 200 0 0 {name=l21 lab=vss}
C {lab_wire.sym} 1720 160 0 0 {name=l22 lab=pd1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 200 0 0 {name=MR4 W=10 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 200 0 0 {name=l23 lab=qa}
C {lab_pin.sym} 2040 200 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 80 0 1 {name=MR5 W=40 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 80 0 0 {name=MR6 W=40 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=MR7 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 320 0 0 {name=l25 lab=rsense}
C {lab_wire.sym} 1790 260 0 0 {name=l26 lab=ptail}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 80 2 0 {name=CR1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 140 0 1 {name=l27 lab=ptat_gate}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 80 0 0 {name=MR8 W=40 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2280 80 0 0 {name=l28 lab=ctat_gate}
C {lab_wire.sym} 2320 125 0 0 {name=l29 lab=qc}
C {sky130_fd_pr/res_high_po.sym} 2320 170 0 0 {name=RR2 W=0.69 L=130 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 170 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 200 0 1 {name=MR9 W=10 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2660 200 0 1 {name=l31 lab=qc}
C {lab_pin.sym} 2500 200 0 0 {name=l32 lab=vss}
C {lab_wire.sym} 2620 160 0 0 {name=l33 lab=cd1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 200 0 0 {name=MR10 W=10 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2780 200 0 0 {name=l34 lab=qa}
C {lab_pin.sym} 2940 200 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 80 0 1 {name=MR11 W=40 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 80 0 0 {name=MR12 W=40 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2700 320 0 0 {name=MR13 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2680 320 0 0 {name=l36 lab=rsense}
C {lab_wire.sym} 2690 260 0 0 {name=l37 lab=ctail}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3020 80 2 0 {name=CR2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 140 0 1 {name=l38 lab=ctat_gate}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3280 80 0 0 {name=MR14 W=10 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3260 80 0 0 {name=l39 lab=ptat_gate}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 80 0 0 {name=MR15 W=10 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3480 30 0 0 {name=l40 lab=ctat_gate}
C {lab_wire.sym} 3470 140 0 0 {name=l41 lab=rsense}
C {sky130_fd_pr/nfet_01v8.sym} 3380 200 0 0 {name=MR19 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 3680 80 0 0 {name=MR16 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3660 80 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3680 200 0 0 {name=MR17 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_wire.sym} 3800 130 0 0 {name=l43 lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} 3900 200 0 0 {name=MR18 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3920 155 0 1 {name=l44 lab=ptat_gate}
C {sky130_fd_pr/nfet_01v8.sym} 4120 200 0 0 {name=MR20 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4140 155 0 1 {name=l45 lab=ctat_gate}
C {lab_pin.sym} -440 600 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} -440 1020 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -420 680 0 0 {name=M24 W=40 L=4 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -440 680 0 0 {name=l48 lab=ptat_gate}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 680 0 1 {name=M25 W=40 L=4 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -100 680 0 1 {name=l49 lab=ctat_gate}
C {lab_wire.sym} -320 740 0 0 {name=l50 lab=ref115}
C {sky130_fd_pr/res_high_po.sym} -270 800 0 0 {name=R3 W=2.85 L=15.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -290 800 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -270 900 0 0 {name=R5 W=2.85 L=44.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -290 900 0 0 {name=l52 lab=vss}
C {lab_wire.sym} -150 850 0 0 {name=l53 lab=ref085}
C {sky130_fd_pr/res_high_po.sym} 280 910 0 0 {name=R6 W=0.35 L=760 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 990 0 0 {name=C4 model=cap_mim_m3_1 W=25 L=25 MF=16 spiceprefix=X}
C {lab_pin.sym} 560 960 0 1 {name=l54 lab=ref085f}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 910 0 0 {name=M26 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 170 930 1 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 910 0 0 {name=l56 lab=preset}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 800 0 1 {name=M6 W=120 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 800 0 1 {name=l57 lab=vp0}
C {lab_pin.sym} 690 800 0 0 {name=l58 lab=vss}
C {lab_wire.sym} 800 760 0 0 {name=l59 lab=p_d1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 800 0 0 {name=M7 W=120 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 960 800 0 0 {name=l60 lab=ref085f}
C {lab_pin.sym} 1090 800 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 680 0 1 {name=M8 W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 680 0 0 {name=M9 W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_wire.sym} 1080 720 0 0 {name=l62 lab=p_x}
C {sky130_fd_pr/nfet_01v8.sym} 880 920 0 0 {name=M10 W=2 L=2 nf=1 mult=14 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 920 0 0 {name=l63 lab=nbias}
C {lab_wire.sym} 870 860 0 0 {name=l64 lab=p_tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 680 0 0 {name=M11 W=8 L=1 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1520 960 0 0 {name=M12 W=2 L=2 nf=1 mult=36 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 960 0 0 {name=l65 lab=nbias}
C {lab_wire.sym} 1640 760 0 0 {name=l66 lab=vp0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 750 0 0 {name=C6 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1300 840 0 0 {name=R8 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_wire.sym} 1300 795 0 0 {name=l67 lab=p_z}
C {lab_pin.sym} 1280 840 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 1500 0 1 {name=M13 W=20 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 1500 0 1 {name=l69 lab=ref085f}
C {lab_pin.sym} 690 1500 0 0 {name=l70 lab=vss}
C {lab_wire.sym} 800 1455 0 0 {name=l71 lab=i_d1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1500 0 0 {name=M14 W=20 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 1500 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 1380 0 1 {name=M15 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 1380 0 0 {name=M16 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 760 1300 0 0 {name=l73 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 1620 0 0 {name=M17 W=2 L=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1620 0 0 {name=l74 lab=nbias}
C {lab_pin.sym} 1010 1620 0 1 {name=l75 lab=vss}
C {lab_wire.sym} 870 1560 0 0 {name=l76 lab=i_tail}
C {lab_wire.sym} 900 1670 0 0 {name=l77 lab=i_gate}
C {sky130_fd_pr/nfet_01v8.sym} 880 1710 0 0 {name=M23 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1710 0 0 {name=l78 lab=preset}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 1470 0 0 {name=C7 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_wire.sym} 1180 1440 0 0 {name=l79 lab=vi0}
C {lab_pin.sym} 660 1800 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 2200 0 1 {name=M18 W=40 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 2200 0 1 {name=l81 lab=ref115}
C {lab_pin.sym} 690 2200 0 0 {name=l82 lab=vss}
C {lab_wire.sym} 800 2155 0 0 {name=l83 lab=b_d1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 2200 0 0 {name=M19 W=40 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 2200 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 2080 0 1 {name=M20 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 2080 0 0 {name=M21 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 760 2000 0 0 {name=l85 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 2320 0 0 {name=M22 W=2 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 2320 0 0 {name=l86 lab=nbias}
C {lab_wire.sym} 870 2260 0 0 {name=l87 lab=b_tail}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 2170 0 0 {name=C9 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_wire.sym} 1180 2140 0 0 {name=l88 lab=vbo}
C {sky130_fd_pr/res_high_po.sym} 1700 2200 0 0 {name=R9 W=0.35 L=475 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 2200 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 2290 0 0 {name=C8 model=cap_mim_m3_1 W=25 L=25 MF=16 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 2200 2 1 {name=M28 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1540 2200 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1400 2200 0 0 {name=l90 lab=presetb}
C {lab_pin.sym} 660 2420 0 0 {name=l91 lab=vss}
C {capa.sym} 2000 790 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire load"}
C {capa.sym} 2000 1410 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="wire load"}
C {capa.sym} 1960 2290 0 0 {name=Cw3 m=1 value=20f footprint=1206 device="wire load"}
C {capa.sym} 1660 790 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1660 820 0 1 {name=l92 lab=vss}
C {capa.sym} 1300 1470 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="wire load"}
C {capa.sym} 1140 750 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1140 780 1 0 {name=l94 lab=vss}
