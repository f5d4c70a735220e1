import re

from rimtank import measure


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
