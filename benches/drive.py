import re

from benches import vco
from rimtank import measure, spice


def frequencies(deck_text):
    """Input frequencies of a deck's sweep as written there, which also name its data files."""
    match = re.search(r"^\s*foreach\s+f\s+(.+)$", deck_text, re.MULTILINE)
    if not match:
        raise measure.MeasurementError("the deck holds no frequency sweep")
    return match.group(1).split()


def highest_frequency(results):
    """Highest input frequency below the first one that fails, from (frequency, passed) pairs."""
    passed = None
    for freq_hz, ok in sorted(results):
        if not ok:
            break
        passed = freq_hz
    if passed is None:
        raise measure.MeasurementError("the lowest frequency of the sweep fails")
    return passed


def oscillator_swing(env):
    """Swing a side of the oscillator at the corner, as the vco bench reads swing_v.

    The netlist in env must hold vco, lpf and bias, and div2 and c2c, which load the oscillator as in the core.
    """
    point = vco.Point(vco.GAIN_BAND, vco.VTI_MIDDLE)
    return vco.simulate(env, [point], "swing")[0]["amplitude"]


def corner_file(env, swing):
    return spice.header_lines(env) + f".param swing={swing}\n"
