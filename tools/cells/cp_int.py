from tools.schematic import Sheet

sheet = Sheet("cp_int", "up:in upb:in dn:in dnb:in hold:in out:out iref:in vdd:inout vss:inout")

sheet.title("reference and 80 uA mirrors, 5 uA units")
# every mirror output sits under a cascode, so up and down hold their ratio over the window
sheet.res_high_po("R1", "iref gate_n vss", W=0.35, L=5.7,
                  note="iref times 5.2 kohm lifts the cascode gates, about 0.13 V across each mirror")
sheet.nfet_01v8("M46", "gate_n iref iref_m vss", W=20, L=0.5, note="reference cascode, sets M1 at the mirrors' drain level")
sheet.nfet_01v8("M1", "iref_m gate_n vss vss", W=6, L=2, nf=2, mult=5,
                note="diode for the 25 uA iref, L=2 for matching")
sheet.nfet_01v8("M2", "bias_m gate_n vss vss", W=6, L=2, nf=2, mult=5, note="25 uA into the p diode")
sheet.nfet_01v8("M47", "bias_p iref bias_m vss", W=20, L=0.5, note="cascode, same drain level as M1")
sheet.pfet_01v8("M3", "bias_p bias_p vdd vdd", W=12, L=2, nf=2, mult=5, note="p diode, 5 units like the n diode")
sheet.pfet_01v8("M4", "source bias_p vdd vdd", W=12, L=2, nf=2, mult=16,
                note="16 units give 80 uA, integral zero near fc/6 with C1 at Kvi of 150 MHz/V")
sheet.nfet_01v8("M5", "sink_m gate_n vss vss", W=6, L=2, nf=2, mult=16, note="16 units give 80 uA, as the source")
sheet.nfet_01v8("M48", "sink iref sink_m vss", W=64, L=0.5,
                note="cascode at M46's current density, so M5 sits at M1's drain level and sinks the full 80 uA")
sheet.cap_mim_m3_1("C1", "bias_p vdd", W=10, L=10, note="200 fF against kickback from the source")
sheet.cap_mim_m3_1("C2", "gate_n vss", W=10, L=10, note="200 fF against kickback from the sink")

sheet.title("steering switches")
sheet.pfet_01v8("M6", "out up_on_b source vdd", W=16, L=0.15,
                note="minimum L for speed, about 60 mV at 160 uA and 1.35 V")
sheet.pfet_01v8("M7", "dump up_off_b source vdd", W=16, L=0.15, note="same as the out switch, so source sits still")
sheet.nfet_01v8("M8", "out dn_on sink vss", W=6, L=0.15, note="minimum L for speed, about 30 mV at 160 uA and 0.35 V")
sheet.nfet_01v8("M9", "dump dn_off sink vss", W=6, L=0.15, note="same as the out switch, so sink sits still")

# wire loads
sheet.wire_load("Cw1", "source vss", "5f")
sheet.wire_load("Cw2", "sink vss", "5f")
sheet.wire_load("Cw9", "sink_m vss", "3f")
sheet.wire_load("Cw3", "out vss", "10f")

sheet.title("input buffers")
sheet.pfet_01v8("M10", "up_in upb vdd vdd", W=3.75, L=0.15, note="small load on the pfd")
sheet.nfet_01v8("M11", "up_in upb vss vss", W=1.5, L=0.15, note="small load on the pfd")
sheet.pfet_01v8("M12", "upb_in up vdd vdd", W=3.75, L=0.15, note="small load on the pfd")
sheet.nfet_01v8("M13", "upb_in up vss vss", W=1.5, L=0.15, note="small load on the pfd")
sheet.pfet_01v8("M14", "dn_in dnb vdd vdd", W=3.75, L=0.15, note="small load on the pfd")
sheet.nfet_01v8("M15", "dn_in dnb vss vss", W=1.5, L=0.15, note="small load on the pfd")
sheet.pfet_01v8("M16", "dnb_in dn vdd vdd", W=3.75, L=0.15, note="small load on the pfd")
sheet.nfet_01v8("M17", "dnb_in dn vss vss", W=1.5, L=0.15, note="small load on the pfd")

# up and dn driver sizes are set together for equal charge over the window at every corner, with the pfd
# driving the pump bench
sheet.title("switch drivers, up")
sheet.pfet_01v8("M18", "run hold vdd vdd", W=0.84, L=0.15, note="static level, minimum size")
sheet.nfet_01v8("M19", "run hold vss vss", W=0.42, L=0.15, note="static level, minimum size")

# up_on_b nand
sheet.pfet_01v8("M20", "up_on_b up_in vdd vdd", W=10, L=0.15,
                note="ends the up pulse, sized with the dn drivers for equal charge")
sheet.pfet_01v8("M21", "up_on_b run vdd vdd", W=10, L=0.15, note="static input, same size")
sheet.nfet_01v8("M22", "up_on_b up_in up_on_b_n vss", W=18, L=0.15,
                note="starts the up pulse, stacked, sized with M28 and M29 for zero net charge at mid-window")
sheet.nfet_01v8("M23", "up_on_b_n run vss vss", W=18, L=0.15, note="static input at the rail")

# up_off_b nor
sheet.pfet_01v8("M24", "up_off_b_p hold vdd vdd", W=60, L=0.15, note="static input at the rail")
sheet.pfet_01v8("M25", "up_off_b upb_in up_off_b_p vdd", W=60, L=0.15,
                note="stacked, wide so the dump switch lets go while the out switch turns on near 0.35 V")
sheet.nfet_01v8("M26", "up_off_b upb_in vss vss", W=3, L=0.15, note="reopens dump ahead of out")
sheet.nfet_01v8("M27", "up_off_b hold vss vss", W=3, L=0.15, note="static input, same size")

sheet.title("switch drivers, down")
# dn_on nor
sheet.pfet_01v8("M28", "dn_on_p hold vdd vdd", W=7, L=0.15, note="static input at the rail")
sheet.pfet_01v8("M29", "dn_on dnb_in dn_on_p vdd", W=7, L=0.15,
                note="starts the dn pulse, stacked, sized with M22 and M23 for zero net charge at mid-window")
sheet.nfet_01v8("M30", "dn_on dnb_in vss vss", W=3, L=0.15, note="ends the dn pulse")
sheet.nfet_01v8("M31", "dn_on hold vss vss", W=3, L=0.15, note="static input, same size")

# dn_off nand
sheet.pfet_01v8("M32", "dn_off dn_in vdd vdd", W=6, L=0.15, note="reopens dump ahead of out")
sheet.pfet_01v8("M33", "dn_off run vdd vdd", W=6, L=0.15, note="static input, same size")
sheet.nfet_01v8("M34", "dn_off dn_in dn_off_n vss", W=5.7, L=0.15,
                note="stacked, wide so the dump switch lets go while the out switch turns on near 1.35 V")
sheet.nfet_01v8("M35", "dn_off_n run vss vss", W=5.7, L=0.15, note="static input at the rail")

# wire loads
sheet.wire_load("Cw4", "up_on_b vss", "3f")
sheet.wire_load("Cw5", "up_off_b vss", "3f")
sheet.wire_load("Cw6", "dn_on vss", "3f")
sheet.wire_load("Cw7", "dn_off vss", "3f")

sheet.title("dump amplifier, n-input half")
sheet.nfet_01v8("M36", "tail_n gate_n vss vss", W=6, L=2, nf=2, mult=32, note="160 uA tail, 32 units from iref")
sheet.nfet_01v8_lvt("M37", "amp_a out tail_n vss", W=40, L=1, note="lvt pair follows out up to 1.35 V at 1.71 V")
sheet.nfet_01v8_lvt("M38", "dump dump tail_n vss", W=40, L=1,
                    note="wide for gm, dump within about 10 mV of out over the window")
sheet.pfet_01v8_lvt("M39", "amp_a amp_a vdd vdd", W=80, L=2, note="wide lvt load, low Vsg for less offset at 1.35 V")
sheet.pfet_01v8_lvt("M40", "dump amp_a vdd vdd", W=80, L=2, note="matched to the load diode")

sheet.title("dump amplifier, p-input half")
sheet.pfet_01v8("M41", "tail_p bias_p vdd vdd", W=12, L=2, nf=2, mult=32, note="160 uA tail from bias_p")
sheet.pfet_01v8_lvt("M42", "amp_b out tail_p vdd", W=80, L=1, note="lvt pair follows out down to 0.35 V")
sheet.pfet_01v8_lvt("M43", "dump dump tail_p vdd", W=80, L=1,
                    note="wide for gm, dump within about 10 mV of out over the window")
sheet.nfet_01v8_lvt("M44", "amp_b amp_b vss vss", W=60, L=2, note="wide lvt load, low Vgs for less offset at 0.35 V")
sheet.nfet_01v8_lvt("M45", "dump amp_b vss vss", W=60, L=2, note="matched to the load diode")

# dump hold
sheet.cap_mim_m3_1("C3", "dump vss", W=22, L=22, MF=4,
                   note="4 pF, so dump moves little while one switch leads the other")
sheet.wire_load("Cw8", "dump vss", "5f")

if __name__ == "__main__":
    sheet.main()
