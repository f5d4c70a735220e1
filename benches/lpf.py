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
# once its switch is open, only the bias resistor carries dc into a gate, so at rest the gate's
# mean over a carrier cycle is its bias node's
GATE_BIAS = {
    "v(xvco.gmp)": "v(xvco.vb_high)", "v(xvco.gmn)": "v(xvco.vb_high)",
    "v(xvco.gmp_low)": "v(xvco.vb_low)", "v(xvco.gmn_low)": "v(xvco.vb_low)",
    "v(xvco.gpp)": "v(vb)", "v(xvco.gpn)": "v(vb)",
}
# lpf_running.sp starts from these nodes of the cold start, read just before preset falls
STATE = ("v(vb)", "v(xlpf.vp0)", "v(xlpf.vi0)", "v(vti)", "v(vtp)", "v(xvco.vb_high)", "v(xvco.vb_low)", *GATES,
         "v(xlpf.ptat_gate)", "v(xlpf.ctat_gate)", "v(xlpf.ref115)", "v(xlpf.ref085)", "v(xlpf.kick)",
         "v(xlpf.rsense)", "v(xlpf.qa)", "v(xlpf.qc)", "v(xlpf.nbias)")
# the oscillator runs with preset high until PRESET_FALL, and on to RUNNING_STOP with the switches open
PRESET_FALL = 1.0e-6
RUNNING_STOP = 1.4e-6
# least record after preset falls, so that the switches' charge is seen to stay inside the band
AFTER_FALL = 0.3e-6
# each mean of a gate spans this many carrier cycles
CYCLES_PER_MEAN = 25
SUPPLY_POINTS = (1.71, 1.8, 1.89)
REFERENCES = {"vb": "v(vb)", "vp0": "v(xlpf.vp0)", "vi0": "v(xlpf.vi0)"}


def run_deck(env, name):
    corner = Path(env["dir"]) / "lpf_corner.spice"
    corner.write_text(spice.header_lines(env))
    spice.run((BENCHES / f"{name}.sp").read_text(), name, env["dir"])


def settled_state(data):
    """.nodeset lines at the cold start's last point before preset falls, clear of the switches' charge."""
    t = spice.column(data, "time")
    before = np.nonzero(t < preset_end(data) - GUARD)[0]
    if before.size == 0:
        raise measure.MeasurementError("no point before preset falls")
    values = {vector: spice.column(data, vector)[before[-1]] for vector in STATE}
    return ".nodeset " + " ".join(f"{vector}={value:.6f}" for vector, value in values.items())


def running_setup(env, state):
    """Text of lpf_running_setup.spice."""
    coil = Path(env["root"]) / "spice" / "coil.spice"
    return (spice.header_lines(env) + f".include {coil.absolute()}\n"
            f".param preset_fall={PRESET_FALL:.6g}\n"
            f".control\nset stop_time = {RUNNING_STOP:.6g}\n.endc\n{state}\n")


def run_running(env, state):
    spice.run_with_setup(BENCHES / "lpf_running.sp", running_setup(env, state), env["dir"])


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


def cycle_means(data, vector, reference):
    """Mean of vector less reference over each run of CYCLES_PER_MEAN carrier cycles, at the run's middle."""
    t = spice.column(data, "time")
    difference = spice.column(data, vector) - spice.column(data, reference)
    edges = measure.crossings(t, spice.column(data, "v(outp)") - spice.column(data, "v(outn)"), 0.0, "rise")
    bounds = edges[::CYCLES_PER_MEAN]
    if bounds.size < 3:
        raise measure.MeasurementError(f"the oscillator ran {edges.size} cycles, too few to read the gates")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * 0.5 * (difference[1:] + difference[:-1]))))
    at_bounds = np.interp(bounds, t, area)
    return 0.5 * (bounds[1:] + bounds[:-1]), np.diff(at_bounds) / np.diff(bounds)


def running_settling(data):
    """Time from the oscillator's start after which every gate stays within BAND of its bias node.

    Also returns each gate's largest distance from its bias node over the means that end after preset falls.
    """
    fall = preset_end(data)
    t = spice.column(data, "time")
    if t[-1] - fall < AFTER_FALL:
        raise measure.MeasurementError(f"the record ends {(t[-1] - fall) * 1e6:.2f} us after preset falls")
    times, offsets = {}, {}
    for gate, bias in GATE_BIAS.items():
        centres, means = cycle_means(data, gate, bias)
        times[gate] = measure.settling_time(centres, means, 0.0, BAND)
        offsets[gate] = float(np.max(np.abs(means[centres > fall])))
    return max(times.values()), offsets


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
    start = spice.read_wrdata(Path(env["dir"]) / "lpf_start.txt")
    times = settling(start)
    run_running(env, settled_state(start))
    running, offsets = running_settling(spice.read_wrdata(Path(env["dir"]) / "lpf_running.txt"))
    run_deck(env, "lpf_supply")
    supply = supply_figures(spice.read_wrdata(Path(env["dir"]) / "lpf_supply.txt"))

    # the oscillator is taken to start only once every node of the cold start has settled
    for name, value in times.items():
        print(f"{name}_settle_us = {value * 1e6:.3f}")
    print(f"gates_running_settle_us = {running * 1e6:.3f}")
    for gate, offset in offsets.items():
        print(f"{gate[7:-1]}_released_mv = {offset * 1e3:.3f}")
    print(f"settle_us = {(max(times.values()) + running) * 1e6:.3f}")
    for name, value in supply.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"lpf: {error}", file=sys.stderr)
        sys.exit(1)
