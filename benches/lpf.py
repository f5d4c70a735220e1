import sys
from pathlib import Path

import numpy as np

from rimtank import measure, spice

BENCHES = Path(__file__).resolve().parent

# a node has settled once it stays this close to its value at the end of preset. 12 mV on the varactor
# gates together moves the oscillator by one count of the band search (4.9 MHz at about -390 MHz/V), and every
# other node here moves it less
BAND = 12e-3
FINAL_WINDOW = 1e-6
# largest drift over the final window that still counts as settled
DRIFT_LIMIT = 1e-3
# the window ends this long before preset falls, clear of the switches' charge
GUARD = 0.1e-6

NODES = {
    "vb": "v(vb)",
    "vp0": "v(xlpf.vp0)",
    "vi0": "v(xlpf.vi0)",
    "vti": "v(vti)",
}
GATES = ("v(xvco.gmp)", "v(xvco.gmn)", "v(xvco.gmp_low)", "v(xvco.gmn_low)", "v(xvco.gpp)", "v(xvco.gpn)")
SUPPLY_POINTS = (1.71, 1.8, 1.89)
REFERENCES = {"vb": "v(vb)", "vp0": "v(xlpf.vp0)", "vi0": "v(xlpf.vi0)"}


def run_deck(env, name):
    corner = Path(env["dir"]) / "lpf_corner.spice"
    corner.write_text(spice.header_lines(env))
    spice.run((BENCHES / f"{name}.sp").read_text(), name, env["dir"])


def preset_end(data):
    t = spice.column(data, "time")
    preset = spice.column(data, "v(preset)")
    falls = measure.crossings(t, preset, 0.5 * preset.max(), "fall")
    if falls.size != 1:
        raise measure.MeasurementError(f"preset falls {falls.size} times, not once")
    return falls[0]


def settling(data):
    """Settling of each reference from zero, in seconds, and the worst of the gates."""
    t = spice.column(data, "time")
    end = preset_end(data) - GUARD
    before = t < end
    window = before & (t >= end - FINAL_WINDOW)
    if np.count_nonzero(window) < 10:
        raise measure.MeasurementError("too few points before preset falls")

    def settle(vector):
        v = spice.column(data, vector)
        drift = np.ptp(v[window])
        if drift > DRIFT_LIMIT:
            raise measure.MeasurementError(f"{vector} still moves {drift * 1e3:.2f} mV before preset falls")
        return measure.settling_time(t[before], v[before], float(np.mean(v[window])), BAND)

    times = {name: settle(vector) for name, vector in NODES.items()}
    times["gates"] = max(settle(vector) for vector in GATES)
    return times


def supply_name(name, point):
    return f"{name}_" + f"{point:.2f}".replace(".", "v") + "_v"


def supply_figures(data):
    """References at each supply point in V, and their slope against the supply in mV/V."""
    supply = spice.column(data, "v-sweep")
    if supply.size != len(SUPPLY_POINTS) or not np.allclose(supply, SUPPLY_POINTS, atol=1e-6):
        raise measure.MeasurementError(f"the supply sweep holds {supply}, not {SUPPLY_POINTS}")
    values = {}
    for name, vector in REFERENCES.items():
        v = spice.column(data, vector)
        for point, value in zip(SUPPLY_POINTS, v):
            values[supply_name(name, point)] = value
        values[f"{name}_mv_per_v"] = 1e3 * (v[-1] - v[0]) / (supply[-1] - supply[0])
    return values


def main():
    env = spice.signoff_env()
    run_deck(env, "lpf")
    times = settling(spice.read_wrdata(Path(env["dir"]) / "lpf_start.txt"))
    run_deck(env, "lpf_supply")
    supply = supply_figures(spice.read_wrdata(Path(env["dir"]) / "lpf_supply.txt"))

    for name, value in times.items():
        print(f"{name}_settle_us = {value * 1e6:.3f}")
    print(f"settle_us = {max(times.values()) * 1e6:.3f}")
    for name, value in supply.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"lpf: {error}", file=sys.stderr)
        sys.exit(1)
