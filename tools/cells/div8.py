from tools.schematic import Sheet

sheet = Sheet("div8", "in:in out:out vdd:inout vss:inout")

sheet.title("first stage, 1.25 GHz")
sheet.pfet_01v8("M11", "a1 qb1 vdd vdd", W=1.26, L=0.15, note="x pull-up stack, sized for 2.75 GHz at ss")
sheet.pfet_01v8("M12", "x1 in a1 vdd", W=1.26, L=0.15, note="x pull-up stack, clocked half")
sheet.nfet_01v8("M13", "x1 qb1 vss vss", W=0.84, L=0.15, note="x pull-down, one device against two")
sheet.pfet_01v8("M14", "y1 in vdd vdd", W=1.26, L=0.15, note="precharges y within half a cycle")
sheet.nfet_01v8("M15", "y1 x1 b1 vss", W=1.26, L=0.15, note="y evaluate stack, wide for speed")
sheet.nfet_01v8("M16", "b1 in vss vss", W=1.26, L=0.15, note="y evaluate stack, clocked foot")
sheet.pfet_01v8("M17", "qb1 y1 vdd vdd", W=1.68, L=0.15, note="drives qb, its feedback and the buffer")
sheet.nfet_01v8("M18", "qb1 in c1 vss", W=1.26, L=0.15, note="qb discharge stack, clocked")
sheet.nfet_01v8("M19", "c1 y1 vss vss", W=1.26, L=0.15, note="qb discharge stack")

# buffer
sheet.pfet_01v8("MPB1", "ck2 qb1 vdd vdd", W=1.68, L=0.15, note="2:1 for even edges")
sheet.nfet_01v8("MNB1", "ck2 qb1 vss vss", W=0.84, L=0.15, note="keeps the next stage off dynamic qb1")

sheet.title("second stage, 625 MHz")
sheet.pfet_01v8("M21", "a2 qb2 vdd vdd", W=0.84, L=0.15, note="x pull-up stack, half rate so smaller")
sheet.pfet_01v8("M22", "x2 ck2 a2 vdd", W=0.84, L=0.15, note="x pull-up stack, clocked half")
sheet.nfet_01v8("M23", "x2 qb2 vss vss", W=0.42, L=0.15, note="x pull-down, minimum width")
sheet.pfet_01v8("M24", "y2 ck2 vdd vdd", W=0.84, L=0.15, note="precharges y")
sheet.nfet_01v8("M25", "y2 x2 b2 vss", W=0.84, L=0.15, note="y evaluate stack")
sheet.nfet_01v8("M26", "b2 ck2 vss vss", W=0.84, L=0.15, note="y evaluate stack, clocked foot")
sheet.pfet_01v8("M27", "qb2 y2 vdd vdd", W=0.84, L=0.15, note="drives qb and its feedback")
sheet.nfet_01v8("M28", "qb2 ck2 c2 vss", W=0.84, L=0.15, note="qb discharge stack, clocked")
sheet.nfet_01v8("M29", "c2 y2 vss vss", W=0.84, L=0.15, note="qb discharge stack")

# buffer
sheet.pfet_01v8("MPB2", "ck3 qb2 vdd vdd", W=1.26, L=0.15, note="near 2:1")
sheet.nfet_01v8("MNB2", "ck3 qb2 vss vss", W=0.65, L=0.15, note="keeps the next stage off dynamic qb2")

sheet.title("third stage and output, 156.25 MHz")
sheet.pfet_01v8("M31", "a3 qb3 vdd vdd", W=0.84, L=0.15, note="x pull-up stack, half rate so smaller")
sheet.pfet_01v8("M32", "x3 ck3 a3 vdd", W=0.84, L=0.15, note="x pull-up stack, clocked half")
sheet.nfet_01v8("M33", "x3 qb3 vss vss", W=0.42, L=0.15, note="x pull-down, minimum width")
sheet.pfet_01v8("M34", "y3 ck3 vdd vdd", W=0.84, L=0.15, note="precharges y")
sheet.nfet_01v8("M35", "y3 x3 b3 vss", W=0.84, L=0.15, note="y evaluate stack")
sheet.nfet_01v8("M36", "b3 ck3 vss vss", W=0.84, L=0.15, note="y evaluate stack, clocked foot")
sheet.pfet_01v8("M37", "qb3 y3 vdd vdd", W=1.68, L=0.15, note="drives qb, its feedback and the wider buffer")
sheet.nfet_01v8("M38", "qb3 ck3 c3 vss", W=0.84, L=0.15, note="qb discharge stack, clocked")
sheet.nfet_01v8("M39", "c3 y3 vss vss", W=0.84, L=0.15, note="qb discharge stack")

# buffer
sheet.pfet_01v8("MPB3", "q3 qb3 vdd vdd", W=2.52, L=0.15, note="tapers up to the output driver")
sheet.nfet_01v8("MNB3", "q3 qb3 vss vss", W=1.68, L=0.15, note="fast fall of q3, which sets fb's rise")

# output driver
sheet.pfet_01v8("MPO", "out q3 vdd vdd", W=8, L=0.15, note="2:1, rise matched to refo")
sheet.nfet_01v8("MNO", "out q3 vss vss", W=4, L=0.15, note="pfd input, 10 fF of wire and 10 fF of logic")

# wire loads
sheet.wire_load("Cw1", "ck2 vss", "2f")
sheet.wire_load("Cw2", "ck3 vss", "2f")
sheet.wire_load("Cw3", "q3 vss", "2f")

if __name__ == "__main__":
    sheet.main()
