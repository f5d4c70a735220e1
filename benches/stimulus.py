# the oscillator's varactor gates and their bias nodes against vb: the cell makes vb_high and
# vb_low 0.2 V either side of vb for the two halves of the main varactor
VARACTOR_GATES = {"gmp": 0.2, "gmn": 0.2, "gmp_low": -0.2, "gmn_low": -0.2, "gpp": 0.0, "gpn": 0.0,
                  "vb_high": 0.2, "vb_low": -0.2}


def gate_guesses(vb, instance="xvco"):
    """.nodeset lines that start each varactor gate of the oscillator at its level against vb."""
    return "\n".join(f".nodeset v({instance}.{gate})={vb + shift:.3f}" for gate, shift in VARACTOR_GATES.items())


def bits(value, width):
    """Code bits, least significant first."""
    return [(value >> index) & 1 for index in range(width)]


def diode(name, node, model, width, length, fingers=1, units=1):
    """A copy of the input diode of a block that a bias output drives."""
    return (f"X{name} {node} {node} 0 0 sky130_fd_pr__{model} l={length} w={width} nf={fingers} mult={units} "
            f"m={units} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
            f"pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
            f"nrd='0.29 / W' nrs='0.29 / W'")
