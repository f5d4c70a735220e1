from tools.schematic import Sheet

sheet = Sheet("vco", "outp:inout outn:inout vti:in vtp:in vb:in b0:in b1:in b2:in ibias:in vdd:inout vss:inout")

# cross pair and tail
sheet.nfet_01v8("M1", "outp outn tail vss", W=80, L=0.15, nf=16,
                note="cross pair, sized for a fast start at ss, 125 C, band 0")
sheet.nfet_01v8("M2", "outn outp tail vss", W=80, L=0.15, nf=16,
                note="cross pair, sized for a fast start at ss, 125 C, band 0")
sheet.nfet_01v8("M3", "tail nbias vss vss", W=60, L=0.5, nf=30, note="tail, 30 fingers of the diode for 3 mA")
sheet.cap_mim_m3_1("C1", "tail vss", W=38.6, L=38.6,
                   note="tail shaping, 3 pF, the pulse stops sharpening above this")

# tail bias
sheet.nfet_01v8("M4", "ibias ibias vss vss", W=2, L=0.5, note="mirror diode, takes the 100 uA input")
sheet.res_high_po("R1", "ibias nfilt vss", W=0.35, L=20,
                  note="20k into 25 pF, first of two sections, low so that it barely loads the second")
sheet.cap_mim_m3_1("C19", "nfilt vss", W=25, L=25, MF=20,
                   note="25 pF, with R1 a pole near 300 kHz at tt")
sheet.res_xhigh_po("R12", "nfilt nbias vss", W=0.35, L=13.6,
                   note="100k into the 5 pF, second section, together 17 to 21 dB on bias and diode flicker at 1 MHz")
sheet.cap_mim_m3_1("C2", "nbias vss", W=50, L=50,
                   note="5 pF holds the tail gate against the ripple of the tail through M3")

# fixed tank capacitance
sheet.cap_mim_m3_1("C3", "outp vss", W=23.28, L=23.28, note="fixed tank capacitance, centres the range at tt")
sheet.cap_mim_m3_1("C4", "outn vss", W=23.28, L=23.28, note="fixed tank capacitance, centres the range at tt")

# main varactors on vti, halves at vb_high
sheet.cap_mim_m3_1("C5", "outp gmp", W=30.27, L=30.27, note="coupling, 5.6 times the half's Cmax")
sheet.cap_var_lvt("C6", "gmp vti vss", W=2, L=0.18, VM=9,
                  note="VM applies twice (VM and m), so 81 units, the half at vb_high")
sheet.res_xhigh_po("R2", "gmp vb_high vss", W=0.35, L=138,
                   note="gate bias at vb_high, 1.02M at tt, 0.86M to 1.17M over the corners")
sheet.cap_mim_m3_1("C9", "outn gmn", W=30.27, L=30.27, note="coupling, 5.6 times the half's Cmax")
sheet.cap_var_lvt("C10", "gmn vti vss", W=2, L=0.18, VM=9,
                  note="VM applies twice (VM and m), so 81 units, the half at vb_high")
sheet.res_xhigh_po("R4", "gmn vb_high vss", W=0.35, L=138,
                   note="gate bias at vb_high, 1.02M at tt, 0.86M to 1.17M over the corners")

# proportional varactors on vtp
sheet.cap_mim_m3_1("C7", "outp gpp", W=46, L=46, note="coupling, 6.2 times the varactor Cmax")
sheet.cap_var_lvt("C8", "gpp vtp vss", W=2, L=0.18, VM=13,
                  note="VM applies twice (VM and m), so 169 units for Kvp near 245 MHz/V")
sheet.res_xhigh_po("R3", "gpp vb vss", W=0.35, L=138,
                   note="gate bias at vb, 1.02M at tt, 0.86M to 1.17M over the corners")
sheet.cap_mim_m3_1("C11", "outn gpn", W=46, L=46, note="coupling, 6.2 times the varactor Cmax")
sheet.cap_var_lvt("C12", "gpn vtp vss", W=2, L=0.18, VM=13,
                  note="VM applies twice (VM and m), so 169 units for Kvp near 245 MHz/V")
sheet.res_xhigh_po("R5", "gpn vb vss", W=0.35, L=138,
                   note="gate bias at vb, 1.02M at tt, 0.86M to 1.17M over the corners")

# bank bit 0
sheet.pfet_01v8("M5", "bn0 b0 vdd vdd", W=4, L=0.15,
                note="bit inverter, wide to hold its output against tank ripple")
sheet.nfet_01v8("M6", "bn0 b0 vss vss", W=2, L=0.15,
                note="bit inverter, wide to hold its output against tank ripple")
sheet.pfet_01v8("M7", "hold0 bn0 vb vdd", W=0.42, L=0.15,
                note="holds an open bank node at vb, off while its switch is on")
sheet.cap_mim_m3_1("C13", "outp sp0", W=7, L=7, note="bank LSB, about 41 MHz at tt")
sheet.nfet_01v8("M8", "sp0 bn0 vss vss", W=20, L=0.15, nf=2, note="switch, Q about 15 with its capacitor")
sheet.res_high_po("R6", "hold0 sp0 vss", W=0.35, L=50, note="isolates the bank node from the pull-up")
sheet.cap_mim_m3_1("C14", "outn sn0", W=7, L=7, note="bank LSB, about 41 MHz at tt")
sheet.nfet_01v8("M9", "sn0 bn0 vss vss", W=20, L=0.15, nf=2, note="switch, Q about 15 with its capacitor")
sheet.res_high_po("R7", "hold0 sn0 vss", W=0.35, L=50, note="isolates the bank node from the pull-up")

# bank bit 1
sheet.pfet_01v8("M10", "bn1 b1 vdd vdd", W=4, L=0.15,
                note="bit inverter, wide to hold its output against tank ripple")
sheet.nfet_01v8("M11", "bn1 b1 vss vss", W=2, L=0.15,
                note="bit inverter, wide to hold its output against tank ripple")
sheet.pfet_01v8("M12", "hold1 bn1 vb vdd", W=0.42, L=0.15,
                note="holds an open bank node at vb, off while its switch is on")
sheet.cap_mim_m3_1("C15", "outp sp1", W=9.95, L=9.95, note="bank bit 1, twice the LSB")
sheet.nfet_01v8("M13", "sp1 bn1 vss vss", W=40, L=0.15, nf=5, note="switch, Q about 15 with its capacitor")
sheet.res_high_po("R8", "hold1 sp1 vss", W=0.35, L=50, note="isolates the bank node from the pull-up")
sheet.cap_mim_m3_1("C16", "outn sn1", W=9.95, L=9.95, note="bank bit 1, twice the LSB")
sheet.nfet_01v8("M14", "sn1 bn1 vss vss", W=40, L=0.15, nf=5, note="switch, Q about 15 with its capacitor")
sheet.res_high_po("R9", "hold1 sn1 vss", W=0.35, L=50, note="isolates the bank node from the pull-up")

# bank bit 2
sheet.pfet_01v8("M15", "bn2 b2 vdd vdd", W=4, L=0.15,
                note="bit inverter, wide to hold its output against tank ripple")
sheet.nfet_01v8("M16", "bn2 b2 vss vss", W=2, L=0.15,
                note="bit inverter, wide to hold its output against tank ripple")
sheet.pfet_01v8("M17", "hold2 bn2 vb vdd", W=0.42, L=0.15,
                note="holds an open bank node at vb, off while its switch is on")
sheet.cap_mim_m3_1("C17", "outp sp2", W=14.06, L=14.06, note="bank MSB, four times the LSB")
sheet.nfet_01v8("M18", "sp2 bn2 vss vss", W=80, L=0.15, nf=11, note="switch, Q about 15 with its capacitor")
sheet.res_high_po("R10", "hold2 sp2 vss", W=0.35, L=50, note="isolates the bank node from the pull-up")
sheet.cap_mim_m3_1("C18", "outn sn2", W=14.06, L=14.06, note="bank MSB, four times the LSB")
sheet.nfet_01v8("M19", "sn2 bn2 vss vss", W=80, L=0.15, nf=11, note="switch, Q about 15 with its capacitor")
sheet.res_high_po("R11", "hold2 sn2 vss", W=0.35, L=50, note="isolates the bank node from the pull-up")

# main varactors on vti, halves at vb_low
# these and the gate levels stay below the bank, because the bank_bits_reversed fault patches the bank's
# drawing at its place on the sheet
sheet.cap_mim_m3_1("C20", "outp gmp_low", W=30.27, L=30.27, note="coupling, 5.6 times the half's Cmax")
sheet.cap_var_lvt("C21", "gmp_low vti vss", W=2, L=0.18, VM=9,
                  note="VM applies twice (VM and m), so 81 units, the half at vb_low")
sheet.res_xhigh_po("R13", "gmp_low vb_low vss", W=0.35, L=138,
                   note="gate bias at vb_low, 1.02M at tt, 0.86M to 1.17M over the corners")
sheet.cap_mim_m3_1("C22", "outn gmn_low", W=30.27, L=30.27, note="coupling, 5.6 times the half's Cmax")
sheet.cap_var_lvt("C23", "gmn_low vti vss", W=2, L=0.18, VM=9,
                  note="VM applies twice (VM and m), so 81 units, the half at vb_low")
sheet.res_xhigh_po("R14", "gmn_low vb_low vss", W=0.35, L=138,
                   note="gate bias at vb_low, 1.02M at tt, 0.86M to 1.17M over the corners")

# gate levels either side of vb
sheet.nfet_01v8("M20", "sink_low nbias vss vss", W=0.42, L=10, note="draws about 1 uA from vb_low, off the tail gate")
sheet.nfet_01v8("M24", "vb_low vb sink_low vss", W=2, L=1,
                note="cascode at vb, holds the drains of M20 and M21 level")
sheet.nfet_01v8("M21", "sink_high nbias vss vss", W=0.42, L=10, note="copy of M20 for the source side")
sheet.nfet_01v8("M25", "pshift vb sink_high vss", W=2, L=1,
                note="cascode at vb, so the copy does not follow the supply through the PMOS diode")
sheet.pfet_01v8("M22", "pshift pshift vdd vdd", W=16, L=4, note="mirror diode of the source side")
sheet.pfet_01v8("M23", "vb_high pshift vdd vdd", W=16, L=4,
                note="feeds vb_high the current that M20 takes from vb_low, so vb carries none")
sheet.res_xhigh_po("R15", "vb_high vb vss", W=0.35, L=27, note="200k, 0.2 V above vb at 1 uA")
sheet.res_xhigh_po("R16", "vb vb_low vss", W=0.35, L=27, note="200k, 0.2 V below vb at 1 uA")
sheet.cap_mim_m3_1("C24", "vb_high vss", W=50, L=50, note="5 pF, filters the mirror's noise ahead of the gates")
sheet.cap_mim_m3_1("C25", "vb_low vss", W=50, L=50, note="5 pF, filters the mirror's noise ahead of the gates")

# wire loads
sheet.wire_load("Cw1", "outp vss", "30f")
sheet.wire_load("Cw2", "outn vss", "30f")
sheet.wire_load("Cw3", "tail vss", "5f")
sheet.wire_load("Cw4", "nbias vss", "2f")
sheet.wire_load("Cw8", "nfilt vss", "2f")
sheet.wire_load("Cw5", "bn0 vss", "3f")
sheet.wire_load("Cw6", "bn1 vss", "3f")
sheet.wire_load("Cw7", "bn2 vss", "3f")

if __name__ == "__main__":
    sheet.main()
