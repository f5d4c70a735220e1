from tools.schematic import Sheet

sheet = Sheet("c2c", "inp:in inn:in out:out outb:out vdd:inout vss:inout")

# input coupling
sheet.cap_mim_m3_1("C1", "inp gp", W=8, L=8, note="10x the inverter gate")
sheet.cap_mim_m3_1("C2", "inn gn", W=8, L=8, note="matches C1")

# self-biased front end
sheet.res_high_po("R1", "xn gp vss", W=0.35, L=20, note="long, self-bias at the trip point")
sheet.res_high_po("R2", "xp gn vss", W=0.35, L=20, note="matches R1")
sheet.pfet_01v8("M1", "xn gp vdd vdd", W=4, L=0.15, note="2x the nfet, trip near vdd/2")
sheet.nfet_01v8("M2", "xn gp vss vss", W=2, L=0.15, note="small, sets gain and crowbar current")
sheet.pfet_01v8("M3", "xp gn vdd vdd", W=4, L=0.15, note="matches M1")
sheet.nfet_01v8("M4", "xp gn vss vss", W=2, L=0.15, note="matches M2")

# weak cross-coupling
sheet.pfet_01v8("M5", "xp xn vdd vdd", W=0.84, L=0.15, note="weak, keeps xn and xp opposite")
sheet.nfet_01v8("M6", "xp xn vss vss", W=0.42, L=0.15, note="weak, keeps xn and xp opposite")
sheet.pfet_01v8("M7", "xn xp vdd vdd", W=0.84, L=0.15, note="matches M5")
sheet.nfet_01v8("M8", "xn xp vss vss", W=0.42, L=0.15, note="matches M6")

# second stage
sheet.pfet_01v8("M9", "yp xn vdd vdd", W=4, L=0.15, note="sharpens edges into the driver")
sheet.nfet_01v8("M10", "yp xn vss vss", W=2, L=0.15, note="same ratio as the front end")
sheet.pfet_01v8("M11", "yn xp vdd vdd", W=4, L=0.15, note="matches M9")
sheet.nfet_01v8("M12", "yn xp vss vss", W=2, L=0.15, note="matches M10")

# output drivers
sheet.pfet_01v8("M13", "out yn vdd vdd", W=10, L=0.15, note="2.5x the nfet, centres the duty")
sheet.nfet_01v8("M14", "out yn vss vss", W=4, L=0.15, note="drives 20 fF and the next gate")
sheet.pfet_01v8("M15", "outb yp vdd vdd", W=10, L=0.15, note="matches M13")
sheet.nfet_01v8("M16", "outb yp vss vss", W=4, L=0.15, note="matches M14")

# wire loads
sheet.wire_load("Cw1", "gp vss", "2f")
sheet.wire_load("Cw2", "gn vss", "2f")
sheet.wire_load("Cw3", "xn vss", "3f")
sheet.wire_load("Cw4", "xp vss", "3f")
sheet.wire_load("Cw5", "yn vss", "3f")
sheet.wire_load("Cw6", "yp vss", "3f")
sheet.wire_load("Cw7", "out vss", "3f")
sheet.wire_load("Cw8", "outb vss", "3f")

if __name__ == "__main__":
    sheet.main()
