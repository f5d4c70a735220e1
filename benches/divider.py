import sys
from pathlib import Path

import numpy as np

from benches import drive
from rimtank import measure, spice

BENCHES = Path(__file__).resolve().parent
DECK = BENCHES / "divider.sp"

RATIO = 16
SETTLE = 4e-9
SETTLE_PERIODS = 2
COUNT_PERIODS = 8
NOMINAL = 2.5e9


def window(freq_hz):
    out_period = RATIO / freq_hz
    start = SETTLE + SETTLE_PERIODS * out_period
    return start, start + COUNT_PERIODS * out_period


def counting_window(data, freq_hz):
    time = spice.column(data, "time")
    start, stop = window(freq_hz)
    if time.size < 2:
        raise measure.MeasurementError(f"the run holds {time.size} time points")
    if time[0] > start or time[-1] < stop:
        raise measure.MeasurementError(
            f"the run spans {time[0]:.4g} to {time[-1]:.4g} s, short of the window {start:.4g} to {stop:.4g} s")
    return time, start, stop


def divides(env, freq_hz, data):
    time, start, stop = counting_window(data, freq_hz)
    edges = measure.crossings(time, spice.column(data, "v(fb)"), env["vdd"] / 2, "rise")
    counted = edges[(edges >= start) & (edges < stop)]
    return counted.size == COUNT_PERIODS


def block_currents(env, data):
    time, start, stop = counting_window(data, NOMINAL)
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError("fewer than two time points inside the counting window")
    time = time[inside]
    span = time[-1] - time[0]
    div2 = -np.trapezoid(spice.column(data, "i(vdd_div2)")[inside], time) / span
    c2c = -np.trapezoid(spice.column(data, "i(vdd_c2c)")[inside], time) / span
    return div2, c2c


def bias_current(data):
    """Mean idiv that the bias cell gives div2 over the counting window at the nominal frequency."""
    time, start, stop = counting_window(data, NOMINAL)
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError("fewer than two time points inside the counting window")
    return float(np.mean(spice.column(data, "i(vm_idiv)")[inside]))


def main():
    env = spice.signoff_env()
    workdir = Path(env["dir"])
    swing = drive.oscillator_swing(env)
    (workdir / "divider_corner.spice").write_text(drive.corner_file(env, swing))
    deck_text = DECK.read_text()
    spice.run(deck_text, "divider", workdir)

    nominal = spice.read_wrdata(workdir / "divider_nominal.txt")
    if not divides(env, NOMINAL, nominal):
        raise measure.MeasurementError(f"the chain does not divide by {RATIO} at {NOMINAL / 1e9} GHz")
    results = [(NOMINAL, True)]
    for freq in drive.frequencies(deck_text):
        data = spice.read_wrdata(workdir / f"divider_{freq}.txt")
        results.append((float(freq), divides(env, float(freq), data)))
    f_max = drive.highest_frequency(results)
    div2_amps, c2c_amps = block_currents(env, nominal)
    idiv_amps = bias_current(nominal)

    print(f"f_max_ghz = {f_max / 1e9:.4f}")
    print(f"div2_ma = {div2_amps * 1e3:.4f}")
    print(f"c2c_ma = {c2c_amps * 1e3:.4f}")
    print(f"idiv_ua = {idiv_amps * 1e6:.2f}")
    print(f"swing_v = {swing:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
