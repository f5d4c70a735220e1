PNP = "W3p40L3p40"
PTAT_RATIO = 8


def place(sheet, *, ptat_length, pull_up_gate, ptat_note, sense="vn"):
    """Vbe/R1 on ctat_gate and dVbe/R0 on ptat_gate, about 12 uA a leg at tt; the caller adds output legs."""
    sheet.title("current reference")
    sheet.pfet_01v8_lvt("MR1", "qa ptat_gate vdd vdd", W=40, L=4, note="ptat leg, half the mirror unit")
    sheet.pfet_01v8_lvt("MR2", "qb ptat_gate vdd vdd", W=40, L=4, note="as MR1")
    sheet.pnp_05v5("QR1", "vss vss qa", size=PNP, note="unit emitter")
    for index in range(PTAT_RATIO):
        sheet.pnp_05v5(f"QR{index + 2}", "vss vss qe", size=PNP, note="eight units, dVbe = VT ln 8")
    sheet.res_high_po("RR1", "qb qe vss", W=1.41, L=ptat_length, note=ptat_note)

    sheet.nfet_01v8_lvt("MR3", "pd1 qb ptail vss", W=10, L=2, note="lvt pair, inputs near Vbe down to 0.56 V")
    sheet.nfet_01v8_lvt("MR4", "ptat_gate qa ptail vss", W=10, L=2, note="as MR3")
    sheet.pfet_01v8_lvt("MR5", "pd1 pd1 vdd vdd", W=40, L=4,
                        note="the leg's own size, so the load sits at the gate voltage and adds no offset")
    sheet.pfet_01v8_lvt("MR6", "ptat_gate pd1 vdd vdd", W=40, L=4, note="as MR5")
    sheet.nfet_01v8("MR7", f"ptail {sense} vss vss", W=4, L=2,
                    note="tail 25 uA from the sense diode, slews the mirror gates in about 1 us")
    sheet.cap_mim_m3_1("CR1", "ptat_gate vdd", W=20, L=20, note="about 0.8 pF, dominant pole")

    sheet.pfet_01v8_lvt("MR8", "qc ctat_gate vdd vdd", W=40, L=4, note="ctat leg, as MR1")
    sheet.res_high_po("RR2", "qc vss vss", W=0.69, L=130, note="Vbe/R1, about 12 uA at tt")
    sheet.nfet_01v8_lvt("MR9", "cd1 qc ctail vss", W=10, L=2, note="as MR3")
    sheet.nfet_01v8_lvt("MR10", "ctat_gate qa ctail vss", W=10, L=2, note="as MR3")
    sheet.pfet_01v8_lvt("MR11", "cd1 cd1 vdd vdd", W=40, L=4, note="as MR5")
    sheet.pfet_01v8_lvt("MR12", "ctat_gate cd1 vdd vdd", W=40, L=4, note="as MR5")
    sheet.nfet_01v8("MR13", f"ctail {sense} vss vss", W=4, L=2, note="as MR7")
    sheet.cap_mim_m3_1("CR2", "ctat_gate vdd", W=20, L=20, note="as CR1")

    sheet.title("sense and start-up")
    sheet.pfet_01v8_lvt("MR14", f"{sense} ptat_gate vdd vdd", W=10, L=4,
                        note="quarter leg of each, the reference sum, narrow to leak little in power down")
    sheet.pfet_01v8_lvt("MR15", f"{sense} ctat_gate vdd vdd", W=10, L=4, note="as MR14")
    sheet.nfet_01v8("MR19", f"{sense} {sense} vss vss", W=1, L=2, note="sense diode, 6 uA, biases the tails")
    sheet.pfet_01v8("MR16", f"kick {pull_up_gate} vdd vdd", W=0.42, L=8, note="weak pull-up, under 1 uA")
    sheet.nfet_01v8("MR17", f"kick {sense} vss vss", W=4, L=0.5, note="holds kick low once the sum flows")
    sheet.nfet_01v8("MR18", "ptat_gate kick vss vss", W=1, L=0.5,
                    note="pulls the ptat gate down from the zero state")
    sheet.nfet_01v8("MR20", "ctat_gate kick vss vss", W=1, L=0.5, note="as MR18 for the ctat gate")
