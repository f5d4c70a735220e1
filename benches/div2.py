import sys
from pathlib import Path

import numpy as np

from benches import drive
from rimtank import measure, spice

BENCHES = Path(__file__).resolve().parent
DECK = BENCHES / "div2.sp"

# the converter and its load are simulated as drawn in xschem, the bias cell gives idiv, and the
# oscillator with its lpf sets the swing at the corner
SCHEMATIC_CELLS = ("c2c", "div8", "bias", "vco", "lpf")

SETTLE = 4e-9
SETTLE_PERIODS = 2
COUNT_PERIODS = 16
NOMINAL = 2.5e9


def window(freq_hz):
    out_period = 2 / freq_hz
    start = SETTLE + SETTLE_PERIODS * out_period
    return start, start + COUNT_PERIODS * out_period


def inside(data, freq_hz):
    time = spice.column(data, "time")
    start, stop = window(freq_hz)
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise measure.MeasurementError(f"the run at {freq_hz / 1e9:.4g} GHz does not span its counting window")
    return time, (time >= start) & (time < stop)


def divides(data, freq_hz, vdd):
    """True when the converter's output rises exactly once for every two input cycles."""
    time, _ = inside(data, freq_hz)
    start, stop = window(freq_hz)
    edges = measure.crossings(time, spice.column(data, "v(divclk)"), vdd / 2, "rise")
    return np.count_nonzero((edges >= start) & (edges < stop)) == COUNT_PERIODS


def mean_current(data, freq_hz, name):
    time, span = inside(data, freq_hz)
    if np.count_nonzero(span) < 2:
        raise measure.MeasurementError("fewer than two time points inside the counting window")
    return float(np.trapezoid(spice.column(data, name)[span], time[span]) / (time[span][-1] - time[span][0]))


def cells_file(env):
    """The corner's netlist with the schematic cells that the bench holds beside the drawn div2."""
    lines = [f".include {env['netlist']}"]
    for cell in SCHEMATIC_CELLS:
        path = Path(env["root"]) / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            raise spice.SimulationError(f"no schematic netlist {path}")
        ports, body = spice.subcircuit(path.read_text(), cell)
        lines += [f".subckt {cell} {' '.join(ports)}", *body, f".ends {cell}"]
    return "\n".join(lines) + "\n"


def corner_file(env, swing):
    return f".include {env['header']}\n" + cells_file(env) + f".param swing={swing}\n"


def main():
    env = spice.signoff_env()
    workdir = Path(env["dir"])
    cells = workdir / "div2_cells.spice"
    cells.write_text(cells_file(env))
    swing = drive.oscillator_swing({**env, "netlist": str(cells)})

    (workdir / "div2_corner.spice").write_text(corner_file(env, swing))
    deck_text = DECK.read_text()
    spice.run(deck_text, "div2", workdir)

    runs = {float(freq): spice.read_wrdata(workdir / f"div2_{freq}.txt") for freq in drive.frequencies(deck_text)}
    if NOMINAL not in runs:
        raise measure.MeasurementError("the sweep lacks the nominal 2.5 GHz")
    f_max = drive.highest_frequency([(freq, divides(data, freq, env["vdd"])) for freq, data in runs.items()])

    print(f"f_max_ghz = {f_max / 1e9:.4f}")
    print(f"div2_ma = {-mean_current(runs[NOMINAL], NOMINAL, 'i(vdd_div2)') * 1e3:.4f}")
    print(f"idiv_ua = {mean_current(runs[NOMINAL], NOMINAL, 'i(vm_idiv)') * 1e6:.2f}")
    print(f"swing_v = {swing:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"div2: {error}", file=sys.stderr)
        sys.exit(1)
