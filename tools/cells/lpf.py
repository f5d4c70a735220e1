from tools import bandgap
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

# reference
bandgap.place(sheet, ptat_length=26.7, pull_up_gate="vss", sense="rsense",
              ptat_note="R0, weighted so that the current times a res_high_po holds flat over temperature")
sheet.pfet_01v8_lvt("M24", "ref115 ptat_gate vdd vdd", W=40, L=4, mult=8, note="eight ptat legs into the string")
sheet.pfet_01v8_lvt("M25", "ref115 ctat_gate vdd vdd", W=40, L=4, mult=8,
                    note="eight ctat legs, 166 uA in all, so the 0.85 V tap settles C4 fast in preset")
sheet.res_high_po("R3", "ref115 ref085 vss", W=2.85, L=15.4, note="string, 0.3 V")
sheet.res_high_po("R5", "ref085 vss vss", W=2.85, L=44.8, note="string, 0.85 V, so Vp0 and Vi0 sit mid-window")

# reference filters, bypassed while preset is high
sheet.res_high_po("R6", "ref085 ref085f vss", W=0.35, L=760,
                  note="about 800k, filter pole near 10 kHz with C4, keeps the reference's noise off Vp0")
sheet.cap_mim_m3_1("C4", "ref085f vss", W=25, L=25, MF=16, note="20 pF")
sheet.nfet_01v8_lvt("M26", "ref085 preset ref085f vss", W=4, L=0.15, note="bypasses R6 in preset, lvt for 0.85 V")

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

# vb buffer and output filter
sheet.nfet_01v8_lvt("M18", "b_d1 ref115 b_tail vss", W=40, L=1, note="lvt pair, unfiltered input, R9 and C8 filter")
sheet.nfet_01v8_lvt("M19", "vbo vbo b_tail vss", W=40, L=1, note="as M18")
sheet.pfet_01v8_lvt("M20", "b_d1 b_d1 vdd vdd", W=8, L=1, note="lvt load for headroom at 1.71 V")
sheet.pfet_01v8_lvt("M21", "vbo b_d1 vdd vdd", W=8, L=1, note="as M20")
sheet.nfet_01v8("M22", "b_tail nbias vss vss", W=2, L=2, mult=4, note="tail 40 uA")
sheet.cap_mim_m3_1("C9", "vbo vss", W=32, L=32, note="2 pF, dominant pole of the buffer")
sheet.res_high_po("R9", "vbo vb vss", W=0.35, L=475,
                  note="about 500k, pole near 16 kHz with C8, so the buffer's noise stays off the gates")
sheet.cap_mim_m3_1("C8", "vb vss", W=25, L=25, MF=16, note="20 pF, varactor gate bias filter")
sheet.pfet_01v8_lvt("M28", "vbo presetb vb vdd", W=2, L=0.35, note="bypasses R9 in preset")

# wire loads
sheet.wire_load("Cw1", "vtp vss", "20f")
sheet.wire_load("Cw2", "vti vss", "20f")
sheet.wire_load("Cw3", "vb vss", "20f")
sheet.wire_load("Cw4", "vp0 vss", "5f")
sheet.wire_load("Cw5", "vi0 vss", "5f")
sheet.wire_load("Cw6", "p_x vss", "2f")

if __name__ == "__main__":
    sheet.main()
