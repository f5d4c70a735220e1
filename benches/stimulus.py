# the oscillator's varactor gates and their bias nodes against vb: the cell makes vb_high and
# vb_low 0.2 V either side of vb for the two halves of the main varactor
VARACTOR_GATES = {"gmp": 0.2, "gmn": 0.2, "gmp_low": -0.2, "gmn_low": -0.2, "gpp": 0.0, "gpn": 0.0,
                  "vb_high": 0.2, "vb_low": -0.2}


def gate_guesses(vb, instance="xvco"):
    """.nodeset lines that start each varactor gate of the oscillator at its level against vb."""
    return "\n".join(f".nodeset v({instance}.{gate})={vb + shift:.3f}" for gate, shift in VARACTOR_GATES.items())

