from tools.schematic import Sheet

sheet = Sheet("lpf", "vtp:inout vti:inout vb:out preset:in vdd:inout vss:inout")

# loop filter
sheet.res_high_po("R1", "vp0 vtp vss", W=1.41, L=14.45,
                  note="R 3.6k, same width as the pump reference resistor in bias")
sheet.cap_mim_m3_1("C3", "vtp vss", W=22, L=22, MF=3,
                   note="about 3 pF in 3 plates, pole near 5 fc with R1 and the varactor load")
sheet.cap_mim_m3_1("C1", "vti vss", W=25, L=25, MF=18,
                   note="23 pF in 18 plates, integral zero near fc/6 with 80 uA")

# preset switch
sheet.nfet_01v8("M1", "vti preset vi0 vss", W=4, L=0.15,
                note="preset switch, wide so the buffer and not the switch sets C1 settling")
sheet.pfet_01v8("M2", "vi0 presetb vti vdd", W=8, L=0.15, note="twice M1 for mobility, conducts near 1.35 V")
sheet.nfet_01v8("M3", "presetb preset vss vss", W=0.42, L=0.15, note="minimum inverter")
sheet.pfet_01v8("M4", "presetb preset vdd vdd", W=0.84, L=0.15, note="minimum inverter")

# local bias
sheet.res_high_po("R2", "vdd nbias vss", W=0.35, L=100,
                  note="about 100k, 10 uA into M5 and unit current of the buffers")
sheet.nfet_01v8("M5", "nbias nbias vss vss", W=2, L=2, note="10 uA unit diode, long for matching")

# reference divider and filters
sheet.res_high_po("R3", "vdd ref115 vss", W=0.35, L=123.5, note="divider 13 of 36 parts")
sheet.res_high_po("R4", "ref115 ref085 vss", W=0.35, L=57, note="divider 6 of 36 parts")
sheet.res_high_po("R5", "ref085 vss vss", W=0.35, L=161.5, note="divider 17 of 36 parts, 0.85 V at 1.8 V")
sheet.res_high_po("R6", "ref085 ref085f vss", W=0.35, L=95,
                  note="about 100k, filter pole near 40 kHz with C4")
sheet.cap_mim_m3_1("C4", "ref085f vss", W=25, L=25, MF=16,
                   note="20 pF, divider and R6 noise near 2 nV/rtHz at 1 MHz")
sheet.res_high_po("R7", "ref115 ref115f vss", W=0.35, L=95, note="as R6")
sheet.cap_mim_m3_1("C5", "ref115f vss", W=25, L=25, MF=8, note="10 pF, vb needs less filtering than vp0")

# vp0 buffer, two stages
sheet.nfet_01v8_lvt("M6", "p_d1 vp0 p_tail vss", W=120, L=0.5,
                    note="wide lvt pair in weak inversion for noise")
sheet.nfet_01v8_lvt("M7", "p_x ref085f p_tail vss", W=120, L=0.5, note="as M6")
sheet.pfet_01v8_lvt("M8", "p_d1 p_d1 vdd vdd", W=8, L=2, note="lvt load, long for low gm and noise")
sheet.pfet_01v8_lvt("M9", "p_x p_d1 vdd vdd", W=8, L=2, note="as M8")
sheet.nfet_01v8("M10", "p_tail nbias vss vss", W=2, L=2, mult=14,
                note="tail 140 uA, keeps noise under 10 nV/rtHz at slow")
sheet.pfet_01v8_lvt("M11", "vp0 p_x vdd vdd", W=8, L=1, mult=6,
                    note="output, short for 250 uA of source current at slow")
sheet.nfet_01v8("M12", "vp0 nbias vss vss", W=2, L=2, mult=36,
                note="class A sink 360 uA, tracks the forced pump current through R2")
sheet.cap_mim_m3_1("C6", "p_x p_z", W=32, L=32, note="Miller 2 pF")
sheet.res_high_po("R8", "p_z vp0 vss", W=1.41, L=8,
                  note="about 2k, puts the Miller zero in the left half plane")

# vi0 buffer
sheet.nfet_01v8_lvt("M13", "i_d1 ref085f i_tail vss", W=20, L=1, note="lvt pair")
sheet.nfet_01v8_lvt("M14", "vi0 vi0 i_tail vss", W=20, L=1, note="as M13")
sheet.pfet_01v8_lvt("M15", "i_d1 i_d1 vdd vdd", W=8, L=1, note="lvt load for headroom at 1.71 V")
sheet.pfet_01v8_lvt("M16", "vi0 i_d1 vdd vdd", W=8, L=1, note="as M15")
sheet.nfet_01v8("M17", "i_tail nbias i_gate vss", W=2, L=2, mult=8, note="tail 80 uA, slews C1 at 4 V/us")
sheet.nfet_01v8("M23", "i_gate preset vss vss", W=4, L=0.15, note="buffer runs only while preset is high")
sheet.cap_mim_m3_1("C7", "vi0 vss", W=32, L=32, note="2 pF, dominant pole and switch charge")

# vb buffer
sheet.nfet_01v8_lvt("M18", "b_d1 ref115f b_tail vss", W=40, L=1, note="lvt pair")
sheet.nfet_01v8_lvt("M19", "vb vb b_tail vss", W=40, L=1, note="as M18")
sheet.pfet_01v8_lvt("M20", "b_d1 b_d1 vdd vdd", W=8, L=1, note="lvt load for headroom at 1.71 V")
sheet.pfet_01v8_lvt("M21", "vb b_d1 vdd vdd", W=8, L=1, note="as M20")
sheet.nfet_01v8("M22", "b_tail nbias vss vss", W=2, L=2, mult=4, note="tail 40 uA for noise")
sheet.cap_mim_m3_1("C8", "vb vss", W=25, L=25, MF=8, note="10 pF, dominant pole and varactor bias filter")

# wire loads
sheet.wire_load("Cw1", "vtp vss", "20f")
sheet.wire_load("Cw2", "vti vss", "20f")
sheet.wire_load("Cw3", "vb vss", "20f")
sheet.wire_load("Cw4", "vp0 vss", "5f")
sheet.wire_load("Cw5", "vi0 vss", "5f")
sheet.wire_load("Cw6", "p_x vss", "2f")

if __name__ == "__main__":
    sheet.main()
