from tools.schematic import Sheet

sheet = Sheet("cp_prop", "up:in upb:in dn:in dnb:in p0:in p1:in p2:in p3:in p4:in "
                         "force_up:in force_dn:in en:in out:out iref:in vdd:inout vss:inout")

sheet.title("reference, 3.125 uA units")
sheet.nfet_01v8("M1", "iref iref vss vss", W=3.75, L=2, nf=2, mult=8,
                note="diode for the 25 uA iref, L=2 for matching")
sheet.nfet_01v8("M2", "bias_p iref vss vss", W=3.75, L=2, nf=2, mult=8, note="25 uA into the p diode")
sheet.pfet_01v8("M3", "bias_p bias_p vdd vdd", W=7.5, L=2, nf=2, mult=8, note="p diode, 8 units like the n diode")
sheet.cap_mim_m3_1("C1", "bias_p vdd", W=10, L=10, note="200 fF against kickback from the source")
sheet.cap_mim_m3_1("C2", "iref vss", W=10, L=10, note="200 fF against kickback from the sink")

sheet.title("bit 0, 5 units of 3.125 uA")
sheet.pfet_01v8("M4", "p0_b p0 vdd vdd", W=0.84, L=0.15, note="static level, minimum size")
sheet.nfet_01v8("M5", "p0_b p0 vss vss", W=0.42, L=0.15, note="static level, minimum size")
sheet.pfet_01v8("M6", "source gate_p0 vdd vdd", W=7.5, L=2, nf=2, mult=5, note="15.625 uA source")
sheet.nfet_01v8("M7", "gate_p0 p0 bias_p vss", W=0.42, L=0.15, note="passes bias_p, no dc current")
sheet.pfet_01v8("M8", "gate_p0 p0 vdd vdd", W=0.42, L=0.15, note="holds the source off")
sheet.nfet_01v8("M9", "sink gate_n0 vss vss", W=3.75, L=2, nf=2, mult=5, note="15.625 uA sink")
sheet.nfet_01v8("M10", "gate_n0 p0 iref vss", W=0.42, L=0.15, note="passes iref, no dc current")
sheet.nfet_01v8("M11", "gate_n0 p0_b vss vss", W=0.42, L=0.15, note="holds the sink off")

sheet.title("bit 1, 10 units of 3.125 uA")
sheet.pfet_01v8("M12", "p1_b p1 vdd vdd", W=0.84, L=0.15, note="static level, minimum size")
sheet.nfet_01v8("M13", "p1_b p1 vss vss", W=0.42, L=0.15, note="static level, minimum size")
sheet.pfet_01v8("M14", "source gate_p1 vdd vdd", W=7.5, L=2, nf=2, mult=10, note="31.25 uA source")
sheet.nfet_01v8("M15", "gate_p1 p1 bias_p vss", W=0.42, L=0.15, note="passes bias_p, no dc current")
sheet.pfet_01v8("M16", "gate_p1 p1 vdd vdd", W=0.42, L=0.15, note="holds the source off")
sheet.nfet_01v8("M17", "sink gate_n1 vss vss", W=3.75, L=2, nf=2, mult=10, note="31.25 uA sink")
sheet.nfet_01v8("M18", "gate_n1 p1 iref vss", W=0.42, L=0.15, note="passes iref, no dc current")
sheet.nfet_01v8("M19", "gate_n1 p1_b vss vss", W=0.42, L=0.15, note="holds the sink off")

sheet.title("bit 2, 20 units of 3.125 uA")
sheet.pfet_01v8("M20", "p2_b p2 vdd vdd", W=0.84, L=0.15, note="static level, minimum size")
sheet.nfet_01v8("M21", "p2_b p2 vss vss", W=0.42, L=0.15, note="static level, minimum size")
sheet.pfet_01v8("M22", "source gate_p2 vdd vdd", W=7.5, L=2, nf=2, mult=20, note="62.5 uA source")
sheet.nfet_01v8("M23", "gate_p2 p2 bias_p vss", W=0.42, L=0.15, note="passes bias_p, no dc current")
sheet.pfet_01v8("M24", "gate_p2 p2 vdd vdd", W=0.42, L=0.15, note="holds the source off")
sheet.nfet_01v8("M25", "sink gate_n2 vss vss", W=3.75, L=2, nf=2, mult=20, note="62.5 uA sink")
sheet.nfet_01v8("M26", "gate_n2 p2 iref vss", W=0.42, L=0.15, note="passes iref, no dc current")
sheet.nfet_01v8("M27", "gate_n2 p2_b vss vss", W=0.42, L=0.15, note="holds the sink off")

sheet.title("bit 3, 40 units of 3.125 uA")
sheet.pfet_01v8("M28", "p3_b p3 vdd vdd", W=0.84, L=0.15, note="static level, minimum size")
sheet.nfet_01v8("M29", "p3_b p3 vss vss", W=0.42, L=0.15, note="static level, minimum size")
sheet.pfet_01v8("M30", "source gate_p3 vdd vdd", W=7.5, L=2, nf=2, mult=40, note="125 uA source")
sheet.nfet_01v8("M31", "gate_p3 p3 bias_p vss", W=0.42, L=0.15, note="passes bias_p, no dc current")
sheet.pfet_01v8("M32", "gate_p3 p3 vdd vdd", W=0.42, L=0.15, note="holds the source off")
sheet.nfet_01v8("M33", "sink gate_n3 vss vss", W=3.75, L=2, nf=2, mult=40, note="125 uA sink")
sheet.nfet_01v8("M34", "gate_n3 p3 iref vss", W=0.42, L=0.15, note="passes iref, no dc current")
sheet.nfet_01v8("M35", "gate_n3 p3_b vss vss", W=0.42, L=0.15, note="holds the sink off")

sheet.title("bit 4, 80 units of 3.125 uA")
sheet.pfet_01v8("M36", "p4_b p4 vdd vdd", W=0.84, L=0.15, note="static level, minimum size")
sheet.nfet_01v8("M37", "p4_b p4 vss vss", W=0.42, L=0.15, note="static level, minimum size")
sheet.pfet_01v8("M38", "source gate_p4 vdd vdd", W=7.5, L=2, nf=2, mult=80, note="250 uA source")
sheet.nfet_01v8("M39", "gate_p4 p4 bias_p vss", W=0.42, L=0.15, note="passes bias_p, no dc current")
sheet.pfet_01v8("M40", "gate_p4 p4 vdd vdd", W=0.42, L=0.15, note="holds the source off")
sheet.nfet_01v8("M41", "sink gate_n4 vss vss", W=3.75, L=2, nf=2, mult=80, note="250 uA sink")
sheet.nfet_01v8("M42", "gate_n4 p4 iref vss", W=0.42, L=0.15, note="passes iref, no dc current")
sheet.nfet_01v8("M43", "gate_n4 p4_b vss vss", W=0.42, L=0.15, note="holds the sink off")

sheet.title("steering switches")
sheet.pfet_01v8("M44", "out up_on_b source vdd", W=24, L=0.15,
                note="minimum L for speed, about 60 mV at 250 uA and 1.35 V")
sheet.pfet_01v8("M45", "dump up_off_b source vdd", W=24, L=0.15, note="same as the out switch, so source sits still")
sheet.nfet_01v8("M46", "out dn_on sink vss", W=9, L=0.15, note="minimum L for speed, about 30 mV at 250 uA and 0.35 V")
sheet.nfet_01v8("M47", "dump dn_off sink vss", W=9, L=0.15, note="same as the out switch, so sink sits still")

# wire loads
sheet.wire_load("Cw1", "source vss", "5f")
sheet.wire_load("Cw2", "sink vss", "5f")
sheet.wire_load("Cw3", "out vss", "10f")

sheet.title("enable and force decode")
# force inverters
sheet.pfet_01v8("M48", "force_up_b force_up vdd vdd", W=0.84, L=0.15, note="static level, minimum size")
sheet.nfet_01v8("M49", "force_up_b force_up vss vss", W=0.42, L=0.15, note="static level, minimum size")
sheet.pfet_01v8("M50", "force_dn_b force_dn vdd vdd", W=0.84, L=0.15, note="static level, minimum size")
sheet.nfet_01v8("M51", "force_dn_b force_dn vss vss", W=0.42, L=0.15, note="static level, minimum size")

# up_stop and dn_stop nands
sheet.pfet_01v8("M52", "up_stop en vdd vdd", W=0.84, L=0.15, note="static level, minimum size")
sheet.pfet_01v8("M53", "up_stop force_dn_b vdd vdd", W=0.84, L=0.15, note="static level, minimum size")
sheet.nfet_01v8("M54", "up_stop en up_stop_n vss", W=0.42, L=0.15, note="static level, minimum size")
sheet.nfet_01v8("M55", "up_stop_n force_dn_b vss vss", W=0.42, L=0.15, note="static level, minimum size")
sheet.pfet_01v8("M56", "dn_stop en vdd vdd", W=0.84, L=0.15, note="static level, minimum size")
sheet.pfet_01v8("M57", "dn_stop force_up_b vdd vdd", W=0.84, L=0.15, note="static level, minimum size")
sheet.nfet_01v8("M58", "dn_stop en dn_stop_n vss", W=0.42, L=0.15, note="static level, minimum size")
sheet.nfet_01v8("M59", "dn_stop_n force_up_b vss vss", W=0.42, L=0.15, note="static level, minimum size")

# run levels
sheet.pfet_01v8("M60", "up_run up_stop vdd vdd", W=0.84, L=0.15, note="static level, minimum size")
sheet.nfet_01v8("M61", "up_run up_stop vss vss", W=0.42, L=0.15, note="static level, minimum size")
sheet.pfet_01v8("M62", "dn_run dn_stop vdd vdd", W=0.84, L=0.15, note="static level, minimum size")
sheet.nfet_01v8("M63", "dn_run dn_stop vss vss", W=0.42, L=0.15, note="static level, minimum size")

sheet.title("input gates, force merged here")
# up_in nand
sheet.pfet_01v8("M64", "up_in upb vdd vdd", W=3.75, L=0.15, note="small load on the pfd")
sheet.pfet_01v8("M65", "up_in force_up_b vdd vdd", W=3.75, L=0.15, note="static input, same size")
sheet.nfet_01v8("M66", "up_in upb up_in_n vss", W=3, L=0.15, note="stacked, twice the width")
sheet.nfet_01v8("M67", "up_in_n force_up_b vss vss", W=3, L=0.15, note="static input at the rail")

# upb_in nor
sheet.pfet_01v8("M68", "upb_in_p force_up vdd vdd", W=7.5, L=0.15, note="static input at the rail")
sheet.pfet_01v8("M69", "upb_in up upb_in_p vdd", W=7.5, L=0.15, note="stacked, twice the width")
sheet.nfet_01v8("M70", "upb_in up vss vss", W=1.5, L=0.15, note="small load on the pfd")
sheet.nfet_01v8("M71", "upb_in force_up vss vss", W=1.5, L=0.15, note="static input, same size")

# dn_in nand
sheet.pfet_01v8("M72", "dn_in dnb vdd vdd", W=3.75, L=0.15, note="small load on the pfd")
sheet.pfet_01v8("M73", "dn_in force_dn_b vdd vdd", W=3.75, L=0.15, note="static input, same size")
sheet.nfet_01v8("M74", "dn_in dnb dn_in_n vss", W=3, L=0.15, note="stacked, twice the width")
sheet.nfet_01v8("M75", "dn_in_n force_dn_b vss vss", W=3, L=0.15, note="static input at the rail")

# dnb_in nor
sheet.pfet_01v8("M76", "dnb_in_p force_dn vdd vdd", W=7.5, L=0.15, note="static input at the rail")
sheet.pfet_01v8("M77", "dnb_in dn dnb_in_p vdd", W=7.5, L=0.15, note="stacked, twice the width")
sheet.nfet_01v8("M78", "dnb_in dn vss vss", W=1.5, L=0.15, note="small load on the pfd")
sheet.nfet_01v8("M79", "dnb_in force_dn vss vss", W=1.5, L=0.15, note="static input, same size")

# cp_int driver sizes times 1.5, for the wider switches
sheet.title("switch drivers, up")
# up_on_b nand
sheet.pfet_01v8("M80", "up_on_b up_in vdd vdd", W=15, L=0.15, note="ends the up pulse, 1.5 times the cp_int driver")
sheet.pfet_01v8("M81", "up_on_b up_run vdd vdd", W=15, L=0.15, note="static input, same size")
sheet.nfet_01v8("M82", "up_on_b up_in up_on_b_n vss", W=12, L=0.15, note="starts the up pulse, stacked")
sheet.nfet_01v8("M83", "up_on_b_n up_run vss vss", W=12, L=0.15, note="static input at the rail")

# up_off_b nor
sheet.pfet_01v8("M84", "up_off_b_p up_stop vdd vdd", W=18, L=0.15, note="static input at the rail")
sheet.pfet_01v8("M85", "up_off_b upb_in up_off_b_p vdd", W=18, L=0.15, note="stacked, slower than the out switch")
sheet.nfet_01v8("M86", "up_off_b upb_in vss vss", W=4.5, L=0.15, note="reopens dump ahead of out")
sheet.nfet_01v8("M87", "up_off_b up_stop vss vss", W=4.5, L=0.15, note="static input, same size")

sheet.title("switch drivers, down")
# dn_on nor
sheet.pfet_01v8("M88", "dn_on_p dn_stop vdd vdd", W=15, L=0.15, note="static input at the rail")
sheet.pfet_01v8("M89", "dn_on dnb_in dn_on_p vdd", W=15, L=0.15, note="starts the dn pulse, stacked")
sheet.nfet_01v8("M90", "dn_on dnb_in vss vss", W=4.5, L=0.15, note="ends the dn pulse")
sheet.nfet_01v8("M91", "dn_on dn_stop vss vss", W=4.5, L=0.15, note="static input, same size")

# dn_off nand
sheet.pfet_01v8("M92", "dn_off dn_in vdd vdd", W=9, L=0.15, note="reopens dump ahead of out")
sheet.pfet_01v8("M93", "dn_off dn_run vdd vdd", W=9, L=0.15, note="static input, same size")
sheet.nfet_01v8("M94", "dn_off dn_in dn_off_n vss", W=3, L=0.15, note="stacked, slower than the out switch")
sheet.nfet_01v8("M95", "dn_off_n dn_run vss vss", W=3, L=0.15, note="static input at the rail")

# wire loads
sheet.wire_load("Cw4", "up_on_b vss", "3f")
sheet.wire_load("Cw5", "up_off_b vss", "3f")
sheet.wire_load("Cw6", "dn_on vss", "3f")
sheet.wire_load("Cw7", "dn_off vss", "3f")

sheet.title("dump amplifier, n-input half")
sheet.nfet_01v8("M96", "tail_n iref vss vss", W=3.75, L=2, nf=2, mult=24, note="75 uA tail, 24 units from iref")
sheet.nfet_01v8_lvt("M97", "amp_a out tail_n vss", W=20, L=1, note="lvt pair follows out up to 1.35 V at 1.71 V")
sheet.nfet_01v8_lvt("M98", "dump dump tail_n vss", W=20, L=1, note="matched to the other input")
sheet.pfet_01v8_lvt("M99", "amp_a amp_a vdd vdd", W=20, L=2, note="lvt load keeps the pair saturated at 1.35 V")
sheet.pfet_01v8_lvt("M100", "dump amp_a vdd vdd", W=20, L=2, note="matched to the load diode")

sheet.title("dump amplifier, p-input half")
sheet.pfet_01v8("M101", "tail_p bias_p vdd vdd", W=7.5, L=2, nf=2, mult=24, note="75 uA tail from bias_p")
sheet.pfet_01v8_lvt("M102", "amp_b out tail_p vdd", W=40, L=1, note="lvt pair follows out down to 0.35 V")
sheet.pfet_01v8_lvt("M103", "dump dump tail_p vdd", W=40, L=1, note="matched to the other input")
sheet.nfet_01v8_lvt("M104", "amp_b amp_b vss vss", W=10, L=2, note="lvt load keeps the pair saturated at 0.35 V")
sheet.nfet_01v8_lvt("M105", "dump amp_b vss vss", W=10, L=2, note="matched to the load diode")

# dump hold
sheet.cap_mim_m3_1("C3", "dump vss", W=22, L=22, MF=4,
                   note="4 pF, so dump moves little while one switch leads the other")
sheet.wire_load("Cw8", "dump vss", "5f")

if __name__ == "__main__":
    sheet.main()
