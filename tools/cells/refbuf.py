from tools.schematic import Sheet

sheet = Sheet("refbuf", "ref:in refo:out clk:out vdd:inout vss:inout")

sheet.title("input buffer")
sheet.pfet_01v8("MPI1", "refb ref vdd vdd", W=2.52, L=0.15, note="2:1, threshold near vdd/2, drives both branches")
sheet.nfet_01v8("MNI1", "refb ref vss vss", W=1.26, L=0.15, note="refo stage is four times the old one")

# reference to the pfd
sheet.pfet_01v8("MPO", "refo refb vdd vdd", W=5, L=0.15, note="rise 57 ps at tt, within 2.4 ps of fb at every corner")
sheet.nfet_01v8("MNO", "refo refb vss vss", W=2.5, L=0.15, note="2:1, pfd input and 10 fF of wire")

# divider clock
sheet.pfet_01v8("MPC1", "ck refb vdd vdd", W=1.26, L=0.15, note="near 2:1")
sheet.nfet_01v8("MNC1", "ck refb vss vss", W=0.65, L=0.15, note="own branch keeps the divider off refo")

sheet.title("divide-by-2 for clk, 78.125 MHz")
sheet.pfet_01v8("M11", "a1 qb1 vdd vdd", W=0.84, L=0.15, note="x pull-up stack, half rate so smaller")
sheet.pfet_01v8("M12", "x1 ck a1 vdd", W=0.84, L=0.15, note="x pull-up stack, clocked half")
sheet.nfet_01v8("M13", "x1 qb1 vss vss", W=0.42, L=0.15, note="x pull-down, minimum width")
sheet.pfet_01v8("M14", "y1 ck vdd vdd", W=0.84, L=0.15, note="precharges y")
sheet.nfet_01v8("M15", "y1 x1 b1 vss", W=0.84, L=0.15, note="y evaluate stack")
sheet.nfet_01v8("M16", "b1 ck vss vss", W=0.84, L=0.15, note="y evaluate stack, clocked foot")
sheet.pfet_01v8("M17", "qb1 y1 vdd vdd", W=0.84, L=0.15, note="drives qb and its feedback")
sheet.nfet_01v8("M18", "qb1 ck c1 vss", W=0.84, L=0.15, note="qb discharge stack, clocked")
sheet.nfet_01v8("M19", "c1 y1 vss vss", W=0.84, L=0.15, note="qb discharge stack")

# clk driver
sheet.pfet_01v8("MPC2", "clk qb1 vdd vdd", W=2.52, L=0.15, note="2:1")
sheet.nfet_01v8("MNC2", "clk qb1 vss vss", W=1.26, L=0.15, note="drives 20 fF of logic clock")

# wire loads
sheet.wire_load("Cw1", "refb vss", "5f")
sheet.wire_load("Cw2", "ck vss", "2f")

if __name__ == "__main__":
    sheet.main()
