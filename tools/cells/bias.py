from tools import bandgap
from tools.schematic import Sheet

sheet = Sheet("bias", "pd:in ivco:out idiv:out iref_p:out iref_i:out vdd:inout vss:inout")

# reference
bandgap.place(sheet, ptat_length=19, pull_up_gate="pd",
              ptat_note="R0, dVbe/R0 weighted against Vbe/R1 so the sum holds flat over temperature")

# mirrored outputs
sheet.pfet_01v8_lvt("M5", "ivco ptat_gate vdd vdd", W=40, L=4, mult=4,
                    note="four ptat legs, half of 100 uA, holds to 1.4 V")
sheet.pfet_01v8_lvt("M6", "ivco ctat_gate vdd vdd", W=40, L=4, mult=4, note="four ctat legs, the other half")
sheet.pfet_01v8_lvt("M1", "idiv ptat_gate vdd vdd", W=40, L=4, mult=4, note="as M5")
sheet.pfet_01v8_lvt("M2", "idiv ctat_gate vdd vdd", W=40, L=4, mult=4, note="as M6")

# power down
sheet.nfet_01v8("M7", "pdb pd vss vss", W=0.42, L=0.15, note="minimum inverter")
sheet.pfet_01v8("M8", "pdb pd vdd vdd", W=0.84, L=0.15, note="minimum inverter")
sheet.pfet_01v8("M9", "ptat_gate pdb vdd vdd", W=1, L=0.15, note="pulls the mirror gates to vdd")
sheet.pfet_01v8("M3", "ctat_gate pdb vdd vdd", W=1, L=0.15, note="as M9")
sheet.nfet_01v8("M10", "vn pd vss vss", W=1, L=0.15, note="pulls the tail gates to vss")
sheet.pfet_01v8("M11", "ga pdb vdd vdd", W=1, L=0.15, note="pulls the V/R gates to vdd")
sheet.nfet_01v8("M15", "kick pd vss vss", W=0.42, L=0.15, note="disables start-up in power down")

# supply divider
sheet.res_high_po("R2", "vdd vx vss", W=0.35, L=100,
                  note="vdd/2, so Ip R scales with the supply as the pump window does")
sheet.res_high_po("R3", "vx vxb vss", W=0.35, L=100, note="as R2")
sheet.nfet_01v8("M16", "vxb pdb vss vss", W=2, L=0.15, note="divider off in power down, under 0.2% error")
sheet.cap_mim_m3_1("C1", "vx vss", W=25, L=25, MF=8, note="10 pF, filter pole near 300 kHz")

# V/R amplifier
sheet.nfet_01v8_lvt("M17", "ga vx vtail vss", W=4, L=2, note="lvt pair, input at 0.9 V")
sheet.nfet_01v8_lvt("M18", "vd vr vtail vss", W=4, L=2, note="as M17")
sheet.pfet_01v8_lvt("M19", "vd vd vdd vdd", W=4, L=1, note="lvt load for headroom at 1.71 V")
sheet.pfet_01v8_lvt("M20", "ga vd vdd vdd", W=4, L=1, note="as M19")
sheet.nfet_01v8("M21", "vtail vn vss vss", W=4, L=2, note="tail 25 uA from the sense diode")
sheet.cap_mim_m3_1("C2", "ga vdd", W=25, L=25, MF=16, note="20 pF, dominant pole of the V/R loop")

# V/R pass device and resistor
sheet.pfet_01v8_lvt("M22", "vr ga vdd vdd", W=80, L=4, note="pass device, same unit as the outputs")
sheet.res_high_po("R4", "vr vr1 vss", W=1.41, L=14.45, note="ten units of the loop filter R, 36k")
sheet.res_high_po("R5", "vr1 vr2 vss", W=1.41, L=14.45, note="as R4")
sheet.res_high_po("R6", "vr2 vr3 vss", W=1.41, L=14.45, note="as R4")
sheet.res_high_po("R7", "vr3 vr4 vss", W=1.41, L=14.45, note="as R4")
sheet.res_high_po("R8", "vr4 vr5 vss", W=1.41, L=14.45, note="as R4")
sheet.res_high_po("R9", "vr5 vr6 vss", W=1.41, L=14.45, note="as R4")
sheet.res_high_po("R10", "vr6 vr7 vss", W=1.41, L=14.45, note="as R4")
sheet.res_high_po("R11", "vr7 vr8 vss", W=1.41, L=14.45, note="as R4")
sheet.res_high_po("R12", "vr8 vr9 vss", W=1.41, L=14.45, note="as R4")
sheet.res_high_po("R13", "vr9 vss vss", W=1.41, L=14.45, note="as R4")

# pump references
sheet.pfet_01v8_lvt("M23", "iref_p ga vdd vdd", W=80, L=4, note="25 uA, matches M22")
sheet.pfet_01v8_lvt("M24", "iref_i ga vdd vdd", W=80, L=4, note="25 uA, matches M22")

# wire loads
sheet.wire_load("Cw1", "ivco vss", "20f")
sheet.wire_load("Cw2", "idiv vss", "20f")
sheet.wire_load("Cw3", "iref_p vss", "20f")
sheet.wire_load("Cw4", "iref_i vss", "20f")
sheet.wire_load("Cw5", "ptat_gate vss", "5f")
sheet.wire_load("Cw6", "vn vss", "5f")
sheet.wire_load("Cw8", "ctat_gate vss", "5f")
sheet.wire_load("Cw7", "ga vss", "5f")

if __name__ == "__main__":
    sheet.main()
