from tools.schematic import Sheet

sheet = Sheet("pfd", "ref:in fb:in up:out upb:out dn:out dnb:out vdd:inout vss:inout")

sheet.title("up flip-flop, set by ref")
sheet.pfet_01v8("MU1", "yu ref vdd vdd", W=0.84, L=0.15, note="precharge of y, small so reset wins")
sheet.nfet_01v8("MU2", "yu rst vss vss", W=2, L=0.15, note="discharges y on reset, outruns the precharge")
sheet.pfet_01v8("MU3", "qu yu vdd vdd", W=4, L=0.15, note="pulls q high once y falls, wide for a short reset")
sheet.nfet_01v8("MU4", "qu ref bu vss", W=2.52, L=0.15, note="pulls q low on the rising edge, stacked")
sheet.nfet_01v8("MU5", "bu yu vss vss", W=2.52, L=0.15, note="stacked with the clocked device")
sheet.pfet_01v8("MU6", "qu rstb vdd vdd", W=2, L=0.15, note="pulls q high from rstb, ahead of y")
sheet.pfet_01v8("MU7", "qu ui vdd vdd", W=0.42, L=1, note="weak long keeper holds q high if the input stops")

# restoring inverter
sheet.pfet_01v8("MPU0", "ui qu vdd vdd", W=4, L=0.15, note="2:1")
sheet.nfet_01v8("MNU0", "ui qu vss vss", W=2, L=0.15, note="drives the nand and both output branches")

# inverting branch
sheet.pfet_01v8("MPUA", "ua ui vdd vdd", W=2.52, L=0.15, note="wide pmos centres the output crossing")
sheet.nfet_01v8("MNUA", "ua ui vss vss", W=0.84, L=0.15, note="inverting branch")

# pass-gate branch
sheet.nfet_01v8("MUT", "ut vdd ui vss", W=0.84, L=0.15, note="pass gate, delay of the inverting branch")
sheet.pfet_01v8("MUU", "ut vss ui vdd", W=2.52, L=0.15, note="pass gate, same size as MPUA")

# crossing keeper
sheet.pfet_01v8("MPUK", "ut ua vdd vdd", W=0.42, L=0.15, note="holds the crossing near mid-swing")
sheet.nfet_01v8("MNUK", "ut ua vss vss", W=0.42, L=0.15, note="weak cross-coupled pair")
sheet.pfet_01v8("MPUL", "ua ut vdd vdd", W=0.42, L=0.15, note="holds the crossing near mid-swing")
sheet.nfet_01v8("MNUL", "ua ut vss vss", W=0.42, L=0.15, note="weak cross-coupled pair")

# up and upb drivers
sheet.pfet_01v8("MPUB", "up ua vdd vdd", W=2.52, L=0.15, note="2:1")
sheet.nfet_01v8("MNUB", "up ua vss vss", W=1.26, L=0.15, note="drives the switch gates of both pumps")
sheet.pfet_01v8("MPUC", "upb ut vdd vdd", W=2.52, L=0.15, note="2:1")
sheet.nfet_01v8("MNUC", "upb ut vss vss", W=1.26, L=0.15, note="drives the switch gates of both pumps")

sheet.title("down flip-flop, set by fb")
sheet.pfet_01v8("MD1", "yd fb vdd vdd", W=0.84, L=0.15, note="precharge of y, small so reset wins")
sheet.nfet_01v8("MD2", "yd rst vss vss", W=2, L=0.15, note="discharges y on reset, outruns the precharge")
sheet.pfet_01v8("MD3", "qd yd vdd vdd", W=4, L=0.15, note="pulls q high once y falls, wide for a short reset")
sheet.nfet_01v8("MD4", "qd fb bd vss", W=2.52, L=0.15, note="pulls q low on the rising edge, stacked")
sheet.nfet_01v8("MD5", "bd yd vss vss", W=2.52, L=0.15, note="stacked with the clocked device")
sheet.pfet_01v8("MD6", "qd rstb vdd vdd", W=2, L=0.15, note="pulls q high from rstb, ahead of y")
sheet.pfet_01v8("MD7", "qd di vdd vdd", W=0.42, L=1, note="weak long keeper holds q high if the input stops")

# restoring inverter
sheet.pfet_01v8("MPD0", "di qd vdd vdd", W=4, L=0.15, note="2:1")
sheet.nfet_01v8("MND0", "di qd vss vss", W=2, L=0.15, note="drives the nand and both output branches")

# inverting branch
sheet.pfet_01v8("MPDA", "da di vdd vdd", W=2.52, L=0.15, note="wide pmos centres the output crossing")
sheet.nfet_01v8("MNDA", "da di vss vss", W=0.84, L=0.15, note="inverting branch")

# pass-gate branch
sheet.nfet_01v8("MDT", "dt vdd di vss", W=0.84, L=0.15, note="pass gate, delay of the inverting branch")
sheet.pfet_01v8("MDU", "dt vss di vdd", W=2.52, L=0.15, note="pass gate, same size as MPDA")

# crossing keeper
sheet.pfet_01v8("MPDK", "dt da vdd vdd", W=0.42, L=0.15, note="holds the crossing near mid-swing")
sheet.nfet_01v8("MNDK", "dt da vss vss", W=0.42, L=0.15, note="weak cross-coupled pair")
sheet.pfet_01v8("MPDL", "da dt vdd vdd", W=0.42, L=0.15, note="holds the crossing near mid-swing")
sheet.nfet_01v8("MNDL", "da dt vss vss", W=0.42, L=0.15, note="weak cross-coupled pair")

# dn and dnb drivers
sheet.pfet_01v8("MPDB", "dn da vdd vdd", W=2.52, L=0.15, note="2:1")
sheet.nfet_01v8("MNDB", "dn da vss vss", W=1.26, L=0.15, note="drives the switch gates of both pumps")
sheet.pfet_01v8("MPDC", "dnb dt vdd vdd", W=2.52, L=0.15, note="2:1")
sheet.nfet_01v8("MNDC", "dnb dt vss vss", W=1.26, L=0.15, note="drives the switch gates of both pumps")

sheet.title("reset, its loop through qu and ui sets the pulse width")
# own taps of qu and qd, so the nand's load on ui and di does not depend on the other input
sheet.pfet_01v8("MPUR", "ur qu vdd vdd", W=1.68, L=0.15, note="2:1")
sheet.nfet_01v8("MNUR", "ur qu vss vss", W=0.84, L=0.15, note="drives the nand only")
sheet.pfet_01v8("MPDR", "dr qd vdd vdd", W=1.68, L=0.15, note="2:1")
sheet.nfet_01v8("MNDR", "dr qd vss vss", W=0.84, L=0.15, note="drives the nand only")
sheet.pfet_01v8("MR1", "both ur vdd vdd", W=1.68, L=0.15, note="nand of ur and dr")
sheet.pfet_01v8("MR2", "both dr vdd vdd", W=1.68, L=0.15, note="nand of ur and dr")
sheet.nfet_01v8("MR3", "both ur rm vss", W=2.52, L=0.15, note="stacked, wider than the pmos")
sheet.nfet_01v8("MR4", "rm dr vss vss", W=2.52, L=0.15, note="stacked, wider than the pmos")

# reset delay
sheet.pfet_01v8("MPR5", "slow_in both vdd vdd", W=1, L=0.15, note="drives the delay resistor")
sheet.nfet_01v8("MNR5", "slow_in both vss vss", W=0.5, L=0.15, note="drives the delay resistor")
sheet.res_high_po("RD", "slow_in slow vss", W=0.35, L=4,
                  note="with CD and the weak driver, up and dn stay high until both pumps' currents settle")
sheet.cap_mim_m3_1("CD", "slow vss", W=3, L=3, note="reset of 345 to 626 ps over the corners")
sheet.pfet_01v8("MPR6", "rstb slow vdd vdd", W=2, L=0.15, note="squares the slow edge")
sheet.nfet_01v8("MNR6", "rstb slow vss vss", W=1, L=0.15, note="squares the slow edge")

# reset driver
sheet.pfet_01v8("MPRB", "rst rstb vdd vdd", W=3.36, L=0.15, note="2:1")
sheet.nfet_01v8("MNRB", "rst rstb vss vss", W=1.68, L=0.15, note="drives both reset devices")

# wire loads
sheet.wire_load("Cw1", "rst vss", "5f")
sheet.wire_load("Cw2", "rstb vss", "2f")
sheet.wire_load("Cw3", "ur vss", "2f")
sheet.wire_load("Cw4", "dr vss", "2f")

if __name__ == "__main__":
    sheet.main()
