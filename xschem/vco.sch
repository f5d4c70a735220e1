v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1, M2: cross pair, sized for a fast start at ss, 125 C, band 0} 380 0 0 0 0.2 0.2 {}
T {M3: tail, 30 fingers of the diode for 3 mA} 380 20 0 0 0.2 0.2 {}
T {C1: tail shaping, 3 pF, the pulse stops sharpening above this} 380 40 0 0 0.2 0.2 {}
T {Cw1 to Cw8: wire loads} 380 60 0 0 0.2 0.2 {}
T {C3, C4: fixed tank capacitance, centres the range at tt} -690 10 0 0 0.2 0.2 {}
T {M4: mirror diode, takes the 100 uA input} -1260 290 0 0 0.2 0.2 {}
T {R1: 20k into 25 pF, first of two sections, low so that it barely loads the second} -1260 310 0 0 0.2 0.2 {}
T {C19: 25 pF, with R1 a pole near 300 kHz at tt} -1260 330 0 0 0.2 0.2 {}
T {R12: 100k into the 5 pF, second section, together 17 to 21 dB on bias and diode flicker at 1 MHz} -1260 350 0 0 0.2 0.2 {}
T {C2: 5 pF holds the tail gate against the ripple of the tail through M3} -1260 370 0 0 0.2 0.2 {}
T {C7, C11: coupling, 6.2 times the varactor Cmax} 760 -2525 0 0 0.2 0.2 {}
T {C8, C12: VM applies twice (VM and m), so 169 units for Kvp near 245 MHz/V} 760 -2505 0 0 0.2 0.2 {}
T {R3, R5: gate bias at vb, 1.02M at tt, 0.86M to 1.17M over the corners} 760 -2485 0 0 0.2 0.2 {}
T {R17, R18: 100k, preset path of the gates, settles them in about 0.3 us} 760 -2465 0 0 0.2 0.2 {}
T {M26: closes the path in preset where R17 and R18 meet, so the carrier cancels at the switch;
on the gates themselves a switch rectifies the swing and holds them 60 to 160 mV off} 760 -2445 0 0 0.2 0.2 {}
T {M26 off: gate at vdd and both ends below 1.4 V, so it leaks under 1 pA, 1 uV through R3} 760 -2405 0 0 0.2 0.2 {}
T {C5, C9: coupling, 5.6 times the half's Cmax} 760 -2245 0 0 0.2 0.2 {}
T {C6, C10: VM applies twice (VM and m), so 81 units, the half at vb_high} 760 -2225 0 0 0.2 0.2 {}
T {R2, R4: gate bias at vb_high, 1.02M at tt, 0.86M to 1.17M over the corners} 760 -2205 0 0 0.2 0.2 {}
T {R19, R20, M27: preset path to vb_high, as R17, R18 and M26} 760 -2185 0 0 0.2 0.2 {}
T {C20, C22: coupling, 5.6 times the half's Cmax} 760 -1965 0 0 0.2 0.2 {}
T {C21, C23: VM applies twice (VM and m), so 81 units, the half at vb_low} 760 -1945 0 0 0.2 0.2 {}
T {R13, R14: gate bias at vb_low, 1.02M at tt, 0.86M to 1.17M over the corners} 760 -1925 0 0 0.2 0.2 {}
T {R21, R22, M28: preset path to vb_low, as R17, R18 and M26} 760 -1905 0 0 0.2 0.2 {}
T {M29, M30: minimum inverter, presetb for M26 to M28} -1260 -1600 0 0 0.2 0.2 {}
T {M17: holds an open bank node at vb, off while its switch is on} 130 -1710 0 0 0.2 0.2 {}
T {C17, C18: bank MSB, four times the LSB} -420 -1590 0 0 0.2 0.2 {}
T {M18, M19: switch, Q about 15 with its capacitor} -420 -1570 0 0 0.2 0.2 {}
T {R10, R11: isolate the bank node from the pull-up} -420 -1550 0 0 0.2 0.2 {}
T {M15, M16: bit inverter, wide to hold
its output against tank ripple} -440 -1400 0 0 0.2 0.2 {}
T {M12: holds an open bank node at vb, off while its switch is on} 130 -1170 0 0 0.2 0.2 {}
T {C15, C16: bank bit 1, twice the LSB} -420 -1050 0 0 0.2 0.2 {}
T {M13, M14: switch, Q about 15 with its capacitor} -420 -1030 0 0 0.2 0.2 {}
T {R8, R9: isolate the bank node from the pull-up} -420 -1010 0 0 0.2 0.2 {}
T {M10, M11: bit inverter, wide to hold
its output against tank ripple} -440 -860 0 0 0.2 0.2 {}
T {M7: holds an open bank node at vb, off while its switch is on} 130 -630 0 0 0.2 0.2 {}
T {C13, C14: bank LSB, about 41 MHz at tt} -420 -510 0 0 0.2 0.2 {}
T {M8, M9: switch, Q about 15 with its capacitor} -420 -490 0 0 0.2 0.2 {}
T {R6, R7: isolate the bank node from the pull-up} -420 -470 0 0 0.2 0.2 {}
T {M5, M6: bit inverter, wide to hold
its output against tank ripple} -440 -320 0 0 0.2 0.2 {}
T {M22: mirror diode of the source side} -2100 -2410 0 0 0.2 0.2 {}
T {M25: cascode at vb, so the copy does not
follow the supply through the PMOS diode} -2100 -2335 0 0 0.2 0.2 {}
T {M21: copy of M20 for the source side} -2100 -2200 0 0 0.2 0.2 {}
T {M23: feeds vb_high the current that M20
takes from vb_low, so vb carries none} -1050 -2430 0 0 0.2 0.2 {}
T {R15: 200k, 0.2 V above vb at 1 uA} -1050 -2325 0 0 0.2 0.2 {}
T {C24, C25: 1 pF, so that with the gates on them in preset
they settle with 1.2 us; in lock each gate's 1.02M filters more} -1050 -2300 0 0 0.2 0.2 {}
T {R16: 200k, 0.2 V below vb at 1 uA} -1050 -2230 0 0 0.2 0.2 {}
T {M24: cascode at vb, holds the drains
of M20 and M21 level} -1050 -2110 0 0 0.2 0.2 {}
T {M20: draws about 1 uA from vb_low,
off the tail gate} -1050 -2010 0 0 0.2 0.2 {}
N -760 -2640 -700 -2640 {}
N -700 -2640 -700 -100 {}
N -700 -100 -140 -100 {}
N -140 -100 -140 -30 {}
N 760 -2640 700 -2640 {}
N 700 -2640 700 -100 {}
N 700 -100 140 -100 {}
N 140 -100 140 -30 {}
N -100 0 100 -70 {}
N 100 -70 140 -70 {}
N 100 0 -100 -70 {}
N -100 -70 -140 -70 {}
N -140 0 -270 0 {}
N 140 0 270 0 {}
N -140 30 -140 80 {}
N -140 80 400 80 {}
N 140 30 140 80 {}
N 0 80 0 110 {}
N 240 80 240 110 {}
N 400 80 400 110 {}
N 0 140 0 170 {}
N 0 170 0 260 {}
N 240 170 240 260 {}
N 400 170 400 260 {}
N -1260 260 400 260 {}
N -600 -40 -440 -40 {}
N 440 -40 600 -40 {}
N -2400 140 -1080 140 {}
N -1220 140 -1220 200 {}
N -1180 140 -1180 170 {}
N -1180 200 -1180 230 {}
N -1180 230 -1180 260 {}
N -1050 160 -1050 260 {}
N -1020 140 -720 140 {}
N -940 200 -940 260 {}
N -840 200 -840 260 {}
N -690 160 -690 260 {}
N -660 140 -40 140 {}
N -580 200 -580 260 {}
N -480 200 -480 260 {}
N -700 -2480 -680 -2480 {}
N -620 -2480 -380 -2480 {}
N -500 -2420 -500 -2390 {}
N -500 -2390 500 -2390 {}
N 500 -2420 500 -2390 {}
N 0 -2390 0 -2360 {}
N -380 -2540 0 -2540 {}
N 0 -2540 380 -2540 {}
N 0 -2540 0 -2570 {}
N -380 -2480 -330 -2480 {}
N -270 -2480 0 -2480 {}
N 0 -2480 270 -2480 {}
N 330 -2480 380 -2480 {}
N 0 -2510 60 -2510 {}
N 380 -2480 620 -2480 {}
N 680 -2480 700 -2480 {}
N -700 -2200 -680 -2200 {}
N -620 -2200 -380 -2200 {}
N -500 -2140 -500 -2110 {}
N -500 -2110 500 -2110 {}
N 500 -2140 500 -2110 {}
N 0 -2110 0 -2080 {}
N -380 -2260 0 -2260 {}
N 0 -2260 380 -2260 {}
N 0 -2260 0 -2290 {}
N -380 -2200 -330 -2200 {}
N -270 -2200 0 -2200 {}
N 0 -2200 270 -2200 {}
N 330 -2200 380 -2200 {}
N 0 -2230 60 -2230 {}
N 380 -2200 620 -2200 {}
N 680 -2200 700 -2200 {}
N -700 -1920 -680 -1920 {}
N -620 -1920 -380 -1920 {}
N -500 -1860 -500 -1830 {}
N -500 -1830 500 -1830 {}
N 500 -1860 500 -1830 {}
N 0 -1830 0 -1800 {}
N -380 -1980 0 -1980 {}
N 0 -1980 380 -1980 {}
N 0 -1980 0 -2010 {}
N -380 -1920 -330 -1920 {}
N -270 -1920 0 -1920 {}
N 0 -1920 270 -1920 {}
N 330 -1920 380 -1920 {}
N 0 -1950 60 -1950 {}
N 380 -1920 620 -1920 {}
N 680 -1920 700 -1920 {}
N 0 -1700 0 -1720 {}
N 0 -1670 120 -1670 {}
N 0 -1640 0 -1600 {}
N -540 -1600 540 -1600 {}
N -540 -1540 -540 -1520 {}
N 540 -1540 540 -1520 {}
N -700 -1520 -650 -1520 {}
N -590 -1520 -480 -1520 {}
N 650 -1520 700 -1520 {}
N 480 -1520 590 -1520 {}
N -440 -1490 440 -1490 {}
N -480 -1490 -480 -1240 {}
N 480 -1490 480 -1240 {}
N -480 -1240 480 -1240 {}
N 240 -1430 240 -1240 {}
N 0 -1410 0 -1430 {}
N 0 -1380 0 -1410 {}
N 0 -1350 0 -1320 {}
N 0 -1290 0 -1240 {}
N -40 -1380 -40 -1290 {}
N -40 -1335 -120 -1335 {}
N 0 -1335 120 -1335 {}
N 120 -1335 120 -1490 {}
N 0 -1160 0 -1180 {}
N 0 -1130 120 -1130 {}
N 0 -1100 0 -1060 {}
N -540 -1060 540 -1060 {}
N -540 -1000 -540 -980 {}
N 540 -1000 540 -980 {}
N -700 -980 -650 -980 {}
N -590 -980 -480 -980 {}
N 650 -980 700 -980 {}
N 480 -980 590 -980 {}
N -440 -950 440 -950 {}
N -480 -950 -480 -700 {}
N 480 -950 480 -700 {}
N -480 -700 480 -700 {}
N 240 -890 240 -700 {}
N 0 -870 0 -890 {}
N 0 -840 0 -870 {}
N 0 -810 0 -780 {}
N 0 -750 0 -700 {}
N -40 -840 -40 -750 {}
N -40 -795 -120 -795 {}
N 0 -795 120 -795 {}
N 120 -795 120 -950 {}
N 0 -620 0 -640 {}
N 0 -590 120 -590 {}
N 0 -560 0 -520 {}
N -540 -520 540 -520 {}
N -540 -460 -540 -440 {}
N 540 -460 540 -440 {}
N -700 -440 -650 -440 {}
N -590 -440 -480 -440 {}
N 650 -440 700 -440 {}
N 480 -440 590 -440 {}
N -440 -410 440 -410 {}
N -480 -410 -480 -160 {}
N 480 -410 480 -160 {}
N -480 -160 480 -160 {}
N 240 -350 240 -160 {}
N 0 -330 0 -350 {}
N 0 -300 0 -330 {}
N 0 -270 0 -240 {}
N 0 -210 0 -160 {}
N -40 -300 -40 -210 {}
N -40 -255 -120 -255 {}
N 0 -255 120 -255 {}
N 120 -255 120 -410 {}
N -1740 -2460 -1460 -2460 {}
N -1700 -2460 -1700 -2430 {}
N -1460 -2460 -1460 -2430 {}
N -1700 -2400 -1700 -2430 {}
N -1460 -2400 -1460 -2430 {}
N -1660 -2400 -1500 -2400 {}
N -1640 -2400 -1640 -2340 {}
N -1700 -2340 -1640 -2340 {}
N -1700 -2370 -1700 -2340 {}
N -1700 -2340 -1700 -2310 {}
N -2400 -2280 -1740 -2280 {}
N -1700 -2280 -1590 -2280 {}
N -1700 -2250 -1700 -2220 {}
N -1700 -2190 -1700 -2160 {}
N -1700 -2160 -1700 -1940 {}
N -1740 -1940 -1460 -1940 {}
N -1460 -2370 -1460 -2340 {}
N -1460 -2340 -1120 -2340 {}
N -1460 -2280 -1460 -2250 {}
N -1460 -2265 -1540 -2265 {}
N -1460 -2190 -1460 -2130 {}
N -1460 -2160 -1120 -2160 {}
N -1460 -2100 -1350 -2100 {}
N -1460 -2070 -1460 -2030 {}
N -1460 -2000 -1460 -1970 {}
N -1460 -1970 -1460 -1940 {}
N -1100 -1810 -1100 -1790 {}
N -1100 -1730 -1100 -1715 {}
N -1100 -1715 -1100 -1700 {}
N -1100 -1640 -1100 -1620 {}
N -1140 -1760 -1140 -1715 {}
N -1140 -1715 -1140 -1670 {}
N -1220 -1715 -1140 -1715 {}
N -1100 -1715 -1000 -1715 {}
N -1100 -1760 -1040 -1760 {}
N -1100 -1670 -1040 -1670 {}
C {iopin.sym} -760 -2640 0 0 {name=p1 lab=outp}
C {iopin.sym} 760 -2640 0 1 {name=p2 lab=outn}
C {ipin.sym} -2400 -1700 0 0 {name=p3 lab=vti}
C {ipin.sym} -2400 -1660 0 0 {name=p4 lab=vtp}
C {ipin.sym} -2400 -2280 0 0 {name=p5 lab=vb}
C {ipin.sym} -2400 -1540 0 0 {name=p6 lab=b0}
C {ipin.sym} -2400 -1580 0 0 {name=p7 lab=b1}
C {ipin.sym} -2400 -1620 0 0 {name=p8 lab=b2}
C {ipin.sym} -2400 -1400 0 0 {name=p12 lab=preset}
C {ipin.sym} -2400 140 0 0 {name=p9 lab=ibias}
C {iopin.sym} -2400 -1480 0 0 {name=p10 lab=vdd}
C {iopin.sym} -2400 -1440 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -120 0 0 1 {name=M1 W=80 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -270 0 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 0 0 0 {name=M2 W=80 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 0 0 1 {name=l2 lab=vss}
C {lab_wire.sym} -60 80 0 0 {name=l3 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} -20 140 0 0 {name=M3 W=60 L=0.5 nf=30 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 140 0 0 {name=C1 model=cap_mim_m3_1 W=38.6 L=38.6 MF=1 spiceprefix=X}
C {lab_pin.sym} -1260 260 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1200 200 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} -1050 140 3 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_wire.sym} -960 140 0 0 {name=l5 lab=nfilt}
C {sky130_fd_pr/cap_mim_m3_1.sym} -940 170 0 0 {name=C19 model=cap_mim_m3_1 W=25 L=25 MF=20 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} -690 140 3 0 {name=R12 W=0.35 L=13.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_wire.sym} -300 140 0 0 {name=l6 lab=nbias}
C {sky130_fd_pr/cap_mim_m3_1.sym} -580 170 0 0 {name=C2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -70 0 0 {name=C3 model=cap_mim_m3_1 W=23.28 L=23.28 MF=1 spiceprefix=X}
C {lab_pin.sym} -600 -40 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -70 0 0 {name=C4 model=cap_mim_m3_1 W=23.28 L=23.28 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -40 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -650 -2200 3 0 {name=C5 model=cap_mim_m3_1 W=30.27 L=30.27 MF=1 spiceprefix=X}
C {lab_wire.sym} -515 -2200 0 0 {name=l9 lab=gmp}
C {sky130_fd_pr/cap_var_lvt.sym} -500 -2170 0 0 {name=C6 model=cap_var_lvt W=2 L=0.18 VM=9 spiceprefix=X}
C {lab_pin.sym} -540 -2150 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} -380 -2230 2 0 {name=R2 W=0.35 L=138 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} -360 -2230 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -2200 1 0 {name=C9 model=cap_mim_m3_1 W=30.27 L=30.27 MF=1 spiceprefix=X}
C {lab_wire.sym} 600 -2200 0 0 {name=l12 lab=gmn}
C {sky130_fd_pr/cap_var_lvt.sym} 500 -2170 0 1 {name=C10 model=cap_var_lvt W=2 L=0.18 VM=9 spiceprefix=X}
C {lab_pin.sym} 540 -2150 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 380 -2230 2 1 {name=R4 W=0.35 L=138 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 -2230 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 0 -2290 0 1 {name=l15 lab=vb_high}
C {lab_pin.sym} 0 -2080 1 0 {name=l16 lab=vti}
C {sky130_fd_pr/cap_mim_m3_1.sym} -650 -2480 3 0 {name=C7 model=cap_mim_m3_1 W=46 L=46 MF=1 spiceprefix=X}
C {lab_wire.sym} -515 -2480 0 0 {name=l17 lab=gpp}
C {sky130_fd_pr/cap_var_lvt.sym} -500 -2450 0 0 {name=C8 model=cap_var_lvt W=2 L=0.18 VM=13 spiceprefix=X}
C {lab_pin.sym} -540 -2430 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} -380 -2510 2 0 {name=R3 W=0.35 L=138 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} -360 -2510 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -2480 1 0 {name=C11 model=cap_mim_m3_1 W=46 L=46 MF=1 spiceprefix=X}
C {lab_wire.sym} 600 -2480 0 0 {name=l20 lab=gpn}
C {sky130_fd_pr/cap_var_lvt.sym} 500 -2450 0 1 {name=C12 model=cap_var_lvt W=2 L=0.18 VM=13 spiceprefix=X}
C {lab_pin.sym} 540 -2430 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 380 -2510 2 1 {name=R5 W=0.35 L=138 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 -2510 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 0 -2570 0 1 {name=l23 lab=vb}
C {lab_pin.sym} 0 -2360 1 0 {name=l24 lab=vtp}
C {sky130_fd_pr/pfet_01v8.sym} -20 -300 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 -350 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -120 -255 0 0 {name=l26 lab=b0}
C {sky130_fd_pr/nfet_01v8.sym} -20 -210 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_wire.sym} -300 -410 0 0 {name=l27 lab=bn0}
C {sky130_fd_pr/pfet_01v8.sym} -20 -590 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 -640 0 1 {name=l28 lab=vb}
C {lab_pin.sym} -40 -590 0 0 {name=l29 lab=bn0}
C {lab_pin.sym} 120 -590 0 1 {name=l30 lab=vdd}
C {lab_wire.sym} -300 -520 0 0 {name=l31 lab=hold0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -620 -440 3 0 {name=C13 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_wire.sym} -490 -440 0 0 {name=l32 lab=sp0}
C {sky130_fd_pr/nfet_01v8.sym} -460 -410 0 1 {name=M8 W=20 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} -540 -490 0 0 {name=R6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -560 -490 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -440 1 0 {name=C14 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_wire.sym} 580 -440 0 0 {name=l34 lab=sn0}
C {sky130_fd_pr/nfet_01v8.sym} 460 -410 0 0 {name=M9 W=20 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 540 -490 0 1 {name=R7 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -490 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -480 -160 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -20 -840 0 0 {name=M10 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 -890 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -120 -795 0 0 {name=l38 lab=b1}
C {sky130_fd_pr/nfet_01v8.sym} -20 -750 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_wire.sym} -300 -950 0 0 {name=l39 lab=bn1}
C {sky130_fd_pr/pfet_01v8.sym} -20 -1130 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 -1180 0 1 {name=l40 lab=vb}
C {lab_pin.sym} -40 -1130 0 0 {name=l41 lab=bn1}
C {lab_pin.sym} 120 -1130 0 1 {name=l42 lab=vdd}
C {lab_wire.sym} -300 -1060 0 0 {name=l43 lab=hold1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -620 -980 3 0 {name=C15 model=cap_mim_m3_1 W=9.95 L=9.95 MF=1 spiceprefix=X}
C {lab_wire.sym} -490 -980 0 0 {name=l44 lab=sp1}
C {sky130_fd_pr/nfet_01v8.sym} -460 -950 0 1 {name=M13 W=40 L=0.15 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} -540 -1030 0 0 {name=R8 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -560 -1030 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -980 1 0 {name=C16 model=cap_mim_m3_1 W=9.95 L=9.95 MF=1 spiceprefix=X}
C {lab_wire.sym} 580 -980 0 0 {name=l46 lab=sn1}
C {sky130_fd_pr/nfet_01v8.sym} 460 -950 0 0 {name=M14 W=40 L=0.15 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 540 -1030 0 1 {name=R9 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -1030 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -480 -700 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -20 -1380 0 0 {name=M15 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 -1430 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -120 -1335 0 0 {name=l50 lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} -20 -1290 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_wire.sym} -300 -1490 0 0 {name=l51 lab=bn2}
C {sky130_fd_pr/pfet_01v8.sym} -20 -1670 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 -1720 0 1 {name=l52 lab=vb}
C {lab_pin.sym} -40 -1670 0 0 {name=l53 lab=bn2}
C {lab_pin.sym} 120 -1670 0 1 {name=l54 lab=vdd}
C {lab_wire.sym} -300 -1600 0 0 {name=l55 lab=hold2}
C {sky130_fd_pr/cap_mim_m3_1.sym} -620 -1520 3 0 {name=C17 model=cap_mim_m3_1 W=14.06 L=14.06 MF=1 spiceprefix=X}
C {lab_wire.sym} -490 -1520 0 0 {name=l56 lab=sp2}
C {sky130_fd_pr/nfet_01v8.sym} -460 -1490 0 1 {name=M18 W=80 L=0.15 nf=11 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} -540 -1570 0 0 {name=R10 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -560 -1570 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -1520 1 0 {name=C18 model=cap_mim_m3_1 W=14.06 L=14.06 MF=1 spiceprefix=X}
C {lab_wire.sym} 580 -1520 0 0 {name=l58 lab=sn2}
C {sky130_fd_pr/nfet_01v8.sym} 460 -1490 0 0 {name=M19 W=80 L=0.15 nf=11 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 540 -1570 0 1 {name=R11 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -1570 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -480 -1240 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -650 -1920 3 0 {name=C20 model=cap_mim_m3_1 W=30.27 L=30.27 MF=1 spiceprefix=X}
C {lab_wire.sym} -515 -1920 0 0 {name=l61 lab=gmp_low}
C {sky130_fd_pr/cap_var_lvt.sym} -500 -1890 0 0 {name=C21 model=cap_var_lvt W=2 L=0.18 VM=9 spiceprefix=X}
C {lab_pin.sym} -540 -1870 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} -380 -1950 2 0 {name=R13 W=0.35 L=138 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} -360 -1950 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -1920 1 0 {name=C22 model=cap_mim_m3_1 W=30.27 L=30.27 MF=1 spiceprefix=X}
C {lab_wire.sym} 610 -1920 0 0 {name=l64 lab=gmn_low}
C {sky130_fd_pr/cap_var_lvt.sym} 500 -1890 0 1 {name=C23 model=cap_var_lvt W=2 L=0.18 VM=9 spiceprefix=X}
C {lab_pin.sym} 540 -1870 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 380 -1950 2 1 {name=R14 W=0.35 L=138 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 -1950 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 0 -2010 0 1 {name=l67 lab=vb_low}
C {lab_pin.sym} 0 -1800 1 0 {name=l68 lab=vti}
C {sky130_fd_pr/nfet_01v8.sym} -1480 -2000 0 0 {name=M20 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1500 -2000 0 0 {name=l69 lab=nbias}
C {lab_wire.sym} -1460 -2050 0 0 {name=l70 lab=sink_low}
C {sky130_fd_pr/nfet_01v8.sym} -1480 -2100 0 0 {name=M24 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1350 -2100 0 1 {name=l71 lab=vss}
C {lab_pin.sym} -1500 -2100 0 0 {name=l85 lab=vb}
C {sky130_fd_pr/nfet_01v8.sym} -1720 -2190 0 0 {name=M21 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1740 -2190 0 0 {name=l72 lab=nbias}
C {lab_wire.sym} -1700 -2235 0 0 {name=l73 lab=sink_high}
C {sky130_fd_pr/nfet_01v8.sym} -1720 -2280 0 0 {name=M25 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1590 -2280 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1680 -2400 0 1 {name=M22 W=16 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_wire.sym} -1650 -2340 0 0 {name=l75 lab=pshift}
C {lab_pin.sym} -1740 -2460 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1480 -2400 0 0 {name=M23 W=16 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1120 -2340 0 1 {name=l77 lab=vb_high}
C {sky130_fd_pr/res_xhigh_po.sym} -1460 -2310 0 1 {name=R15 W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} -1440 -2310 0 1 {name=l78 lab=vss}
C {lab_pin.sym} -1540 -2265 0 0 {name=l79 lab=vb}
C {sky130_fd_pr/res_xhigh_po.sym} -1460 -2220 0 1 {name=R16 W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} -1440 -2220 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 -2310 0 0 {name=C24 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} -1200 -2280 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 -2130 0 0 {name=C25 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} -1200 -2100 0 1 {name=l82 lab=vss}
C {lab_pin.sym} -1120 -2160 0 1 {name=l83 lab=vb_low}
C {lab_pin.sym} -1740 -1940 0 0 {name=l84 lab=vss}
C {capa.sym} -440 -70 0 0 {name=Cw1 m=1 value=30f footprint=1206 device="wire load"}
C {capa.sym} 440 -70 0 0 {name=Cw2 m=1 value=30f footprint=1206 device="wire load"}
C {capa.sym} 400 140 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="wire load"}
C {capa.sym} -480 170 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {capa.sym} -840 170 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire load"}
C {capa.sym} 240 -380 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="wire load"}
C {capa.sym} 240 -920 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="wire load"}
C {capa.sym} 240 -1460 0 0 {name=Cw7 m=1 value=3f footprint=1206 device="wire load"}
C {sky130_fd_pr/res_xhigh_po.sym} -300 -2480 3 0 {name=R17 W=0.35 L=13.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -2460 1 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 300 -2480 3 0 {name=R18 W=0.35 L=13.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -2460 1 0 {name=l87 lab=vss}
C {lab_wire.sym} 140 -2480 0 0 {name=l88 lab=bypass_prop}
C {sky130_fd_pr/pfet_01v8.sym} -20 -2510 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -40 -2510 0 0 {name=l89 lab=presetb}
C {lab_pin.sym} 60 -2510 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/res_xhigh_po.sym} -300 -2200 3 0 {name=R19 W=0.35 L=13.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -2180 1 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 300 -2200 3 0 {name=R20 W=0.35 L=13.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -2180 1 0 {name=l92 lab=vss}
C {lab_wire.sym} 140 -2200 0 0 {name=l93 lab=bypass_high}
C {sky130_fd_pr/pfet_01v8.sym} -20 -2230 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -40 -2230 0 0 {name=l94 lab=presetb}
C {lab_pin.sym} 60 -2230 0 1 {name=l95 lab=vdd}
C {sky130_fd_pr/res_xhigh_po.sym} -300 -1920 3 0 {name=R21 W=0.35 L=13.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -1900 1 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 300 -1920 3 0 {name=R22 W=0.35 L=13.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -1900 1 0 {name=l97 lab=vss}
C {lab_wire.sym} 140 -1920 0 0 {name=l98 lab=bypass_low}
C {sky130_fd_pr/pfet_01v8.sym} -20 -1950 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -40 -1950 0 0 {name=l99 lab=presetb}
C {lab_pin.sym} 60 -1950 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1120 -1760 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1100 -1810 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} -1040 -1760 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1120 -1670 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1100 -1620 0 1 {name=l103 lab=vss}
C {lab_pin.sym} -1040 -1670 0 1 {name=l104 lab=vss}
C {lab_pin.sym} -1220 -1715 0 0 {name=l105 lab=preset}
C {lab_pin.sym} -1000 -1715 0 1 {name=l106 lab=presetb}
