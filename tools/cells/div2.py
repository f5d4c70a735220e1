from tools.schematic import Sheet

sheet = Sheet("div2", "inp:in inn:in outp:out outn:out ibias:in vdd:inout vss:inout")

# clock coupling
sheet.cap_mim_m3_1("C1", "inp ckp", W=10, L=10, note="10x the clock gates, little loss of swing")
sheet.cap_mim_m3_1("C2", "inn ckn", W=10, L=10, note="matches C1")
sheet.res_high_po("R1", "ckp vcm vss", W=0.35, L=22, note="long, high-pass far below the clock")
sheet.res_high_po("R2", "ckn vcm vss", W=0.35, L=22, note="matches R1")

# clock common mode
sheet.res_high_po("R3", "vdd vcm vss", W=0.35, L=34, note="with R4 puts vcm near 0.62 vdd")
sheet.res_high_po("R4", "vcm vss vss", W=0.35, L=56, note="long, so the divider draws little")
sheet.cap_mim_m3_1("C3", "vcm vss", W=10, L=10, note="holds vcm against clock kickback")

# tail mirror
sheet.nfet_01v8("M1", "ibias ibias vss vss", W=8, L=0.3, nf=4, note="2 um fingers at L 0.3, low Vdsat")
sheet.nfet_01v8("M2", "tail1 ibias vss vss", W=64, L=0.3, nf=32, note="8x the diode")
sheet.nfet_01v8("M3", "tail2 ibias vss vss", W=64, L=0.3, nf=32, note="matches M2")

# master latch
sheet.nfet_01v8_lvt("M4", "samp1 ckp tail1 vss", W=6, L=0.15, note="lvt, headroom at ss and 125 C")
sheet.nfet_01v8_lvt("M5", "hold1 ckn tail1 vss", W=6, L=0.15, note="matches M4")
sheet.nfet_01v8_lvt("M6", "mn outn samp1 vss", W=8, L=0.15, note="lvt, latch gain above 1 at ss")
sheet.nfet_01v8_lvt("M7", "mp outp samp1 vss", W=8, L=0.15, note="matches M6")
sheet.nfet_01v8_lvt("M8", "mn mp hold1 vss", W=6, L=0.15, note="below the sense pair, quick to overturn")
sheet.nfet_01v8_lvt("M9", "mp mn hold1 vss", W=6, L=0.15, note="matches M8")
sheet.res_high_po("R5", "vdd mp vss", W=2.85, L=6, note="swing well above 0.3 V a side")
sheet.res_high_po("R6", "vdd mn vss", W=2.85, L=6, note="matches R5")

# slave latch
sheet.nfet_01v8_lvt("M10", "samp2 ckn tail2 vss", W=6, L=0.15, note="matches M4")
sheet.nfet_01v8_lvt("M11", "hold2 ckp tail2 vss", W=6, L=0.15, note="matches M4")
sheet.nfet_01v8_lvt("M12", "outp mn samp2 vss", W=8, L=0.15, note="matches M6")
sheet.nfet_01v8_lvt("M13", "outn mp samp2 vss", W=8, L=0.15, note="matches M6")
sheet.nfet_01v8_lvt("M14", "outp outn hold2 vss", W=6, L=0.15, note="matches M8")
sheet.nfet_01v8_lvt("M15", "outn outp hold2 vss", W=6, L=0.15, note="matches M8")
sheet.res_high_po("R7", "vdd outp vss", W=2.85, L=6, note="matches R5")
sheet.res_high_po("R8", "vdd outn vss", W=2.85, L=6, note="matches R5")

# wire loads
sheet.wire_load("Cw1", "ckp vss", "5f")
sheet.wire_load("Cw2", "ckn vss", "5f")
sheet.wire_load("Cw3", "mp vss", "5f")
sheet.wire_load("Cw4", "mn vss", "5f")
sheet.wire_load("Cw5", "outp vss", "10f")
sheet.wire_load("Cw6", "outn vss", "10f")
sheet.wire_load("Cw7", "tail1 vss", "2f")
sheet.wire_load("Cw8", "tail2 vss", "2f")

if __name__ == "__main__":
    sheet.main()
