import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from rimtank import measure, spice

WINDOW = (0.35, 1.35)
VTI_MIDDLE = 0.85
TARGET_HZ = 2.5e9
BANDS = range(8)
TEMPERATURE_ENDS = (-40.0, 125.0)
DRIFT_SUPPLIES = (1.71, 1.89)

# band and vti of the gain points
GAIN_BAND = 4
KVI_STEP = 0.05
# vtp offsets from Vp0: small-signal Kvp, and the swing that the trim forces
KVP_STEP = 0.02
FORCE_STEP = 0.15
# supply offsets for the pushing figure at DC, everything on the one supply
PUSH_STEP = 0.09
# sine on vdd for the pushing above the gates' corner, run for a count of its periods
RIPPLE = 0.01
RIPPLE_FREQUENCIES = (1e6, 156.25e6)
RIPPLE_PERIODS = (1, 2)
# vco_supply.sp's time step, twice the other decks', since a ratio of deviations carries little of trap's slowing
RIPPLE_STEP = 14e-12

BENCHES = Path(__file__).resolve().parent
SETUP = "vco_setup.spice"
SETTLED = 14e-9
TIME_STEP = 7e-12
# share of the settled swing that marks the end of the start-up
STARTED = 0.9

# a point runs band at vti, with vtp moved off Vp0 by vtp_step through lpf's R
Point = namedtuple("Point", "band vti vtp_step", defaults=(0.0,))

# the operating point of the whole deck fails without a starting point, because gmin and source stepping drive
# the varactor model out of range (cosh). Bias and lpf are solved first (vco_refs.sp), then the oscillator cell
# alone with its tank ports at the supply, one band at a time (vco_cell.sp), and their nodes only start the
# deck of that band.

def vco_devices(netlist_text):
    """Terminal pairs of the oscillator's MOSFETs and varactors, as (device, net, net)."""
    ports, lines = spice.subcircuit(netlist_text, "vco")

    # junctions to the substrate are left out, since only oxide carries the 1.95 V limit
    pairs = []
    for line in lines:
        tokens = line.lower().split()
        model = next((index for index, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        name, nets = tokens[0], tokens[1:model]
        kind = tokens[model]
        if "fet" in kind:
            drain, gate, source = nets[:3]
            pairs += [(name, drain, gate), (name, gate, source), (name, drain, source)]
        elif "cap_var" in kind:
            pairs.append((name, nets[0], nets[1]))
    if not pairs:
        raise spice.SimulationError("the vco subcircuit holds no MOSFET or varactor")
    return ports, pairs


def probe(net, ports, connections):
    if net in ports:
        net = connections[ports.index(net)]
        return None if net == "0" else f"v({net})"
    return f"v(xvco.{net})"


def stress_probes(env):
    ports, pairs = vco_devices(Path(env["netlist"]).read_text())
    connections = "outp outn vti vtp vb b0 b1 b2 0 ivco vdd 0".split()
    return [(device, probe(a, ports, connections), probe(b, ports, connections)) for device, a, b in pairs]


# vectors that every run writes beside the stress probes
RUN_VECTORS = {"v(outp)", "v(outn)", "i(vct)", "i(vsupply)", "i(vm_ivco)", "v(vtp)", "v(vti)", "v(vb)",
               "v(xlpf.vp0)"}


def temperature_line(temperature):
    return "" if temperature is None else f".temp {temperature}"


def write_setup(env, folder, temperature, supply, params=None, nodesets="", lists=None, flags=()):
    """The setup include that the plain decks name, written into their run folder."""
    # the decks run in a folder of their own, so every path is made absolute
    includes = [Path(env["header"]), Path(env["netlist"]), Path(env["root"]) / "spice" / "coil.spice"]
    lines = [f".include {path.absolute()}" for path in includes]
    if temperature is not None:
        lines.append(temperature_line(temperature))
    lines.append(".param " + " ".join(f"{key}={value}" for key, value in ({"supply": supply} | (params or {})).items()))
    if nodesets:
        lines.append(nodesets)
    control = [f"set {key} = ( {' '.join(str(value) for value in values)} )" for key, values in (lists or {}).items()]
    control += [f"set {flag}" for flag in flags]
    if control:
        lines += [".control", *control, ".endc"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / SETUP).write_text("\n".join(lines) + "\n")


def clear(folder, *patterns):
    """Remove the data files of an earlier run, so a deck that writes none fails."""
    for pattern in patterns:
        for path in Path(folder).glob(pattern):
            path.unlink()


def node_values(path):
    """Node voltages from a print all file, keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no operating point file {path}")
    return spice.measures(path.read_text())


def reference_point(env, name, temperature, supply):
    """Operating point of bias and lpf at this temperature and supply, run in the folder NAME."""
    folder = Path(env["dir"]) / name
    write_setup(env, folder, temperature, supply, {"vti": VTI_MIDDLE})
    clear(folder, "refs.txt")
    spice.run_file(BENCHES / "vco_refs.sp", folder)
    return node_values(folder / "refs.txt")


def cell_params(refs):
    """Parameters that feed the oscillator cell alone as the bias and lpf outputs in refs feed it, vti at mid-window."""
    for node in ("vb", "vtp", "ivco"):
        if node not in refs:
            raise spice.SimulationError(f"the operating point of bias and lpf lacks {node}")
    # the reference point loads ivco with 11k in place of the oscillator's mirror diode
    return {"vti": VTI_MIDDLE, "vb_level": refs["vb"], "vtp_level": refs["vtp"], "ivco_current": refs["ivco"] / 11e3}


def oscillator_points(env, name, bands, temperature, supply, refs):
    """Operating point of the oscillator cell for each band, fed with the bias and lpf outputs in refs."""
    params = cell_params(refs)
    folder = Path(env["dir"]) / name
    write_setup(env, folder, temperature, supply, params, lists={"bands": list(bands)})
    clear(folder, "cell_*.txt")
    spice.run_file(BENCHES / "vco_cell.sp", folder)
    return {band: node_values(folder / f"cell_{band}.txt") for band in bands}


def nodeset_lines(values):
    """.nodeset of every node one level inside bias, lpf and vco, leaving device nodes and branches out."""
    nodes = {name: value for name, value in values.items() if re.fullmatch(r"x(bias|lpf|vco)\.\w+", name)}
    for cell in ("bias", "lpf", "vco"):
        if not any(name.startswith(f"x{cell}.") for name in nodes):
            raise spice.SimulationError(f"the starting point lacks the nodes of {cell}")
    items = [f"v({name})={value:.6g}" for name, value in sorted(nodes.items())]
    return "\n".join(".nodeset " + " ".join(items[start:start + 8]) for start in range(0, len(items), 8))


def band_folder(env, name, band):
    return Path(env["dir"]) / name / f"band_{band}"


def point_file(order):
    """Data file of a band deck's point, counted from 1 in the order of the setup's lists."""
    return f"point_{order}.txt"


def write_band_setup(env, folder, points, temperature, supply, nodesets, vtp_ramp=False, gate_ac=False,
                     time_step=TIME_STEP):
    """Setup of one band's deck: its bits, starting point, points and the vectors that each point writes."""
    bands = {point.band for point in points}
    if len(bands) != 1:
        raise ValueError(f"a deck runs one band, not {sorted(bands)}")
    vectors = set(RUN_VECTORS)
    if vtp_ramp:
        vectors.add("i(vtp_src)")
    for _, a, b in stress_probes(env):
        vectors.update(node for node in (a, b) if node)
    lists = {"vti_values": [point.vti for point in points]}
    if not vtp_ramp:
        lists["vtp_steps"] = [point.vtp_step for point in points]
    lists["vectors"] = sorted(vectors)
    write_setup(env, folder, temperature, supply, {"vti": VTI_MIDDLE, "band": bands.pop(), "time_step": time_step},
                nodesets, lists,
                ["gate_sweep"] if gate_ac else [])


def start_time(time, differential, share=STARTED):
    """Time at which a period's peak first reaches share of the settled peak."""
    edges = crossings_index(time, differential)
    if edges.size < 4:
        raise measure.MeasurementError(f"only {edges.size} periods to follow the start-up")
    peaks = np.maximum.reduceat(differential, edges)[:-1]
    starts = time[edges[:-1]]
    settled = peaks[starts >= SETTLED]
    if settled.size < 2:
        raise measure.MeasurementError("too few settled periods to judge the start-up")
    reached = np.nonzero(peaks >= share * float(np.mean(settled)))[0]
    return float(starts[reached[0]])


def crossings_index(time, value):
    """Sample indices just after each rising zero crossing."""
    above = value >= 0.0
    return np.nonzero(~above[:-1] & above[1:])[0] + 1


def settled_mean(wave, name):
    time = spice.column(wave, "time")
    return float(np.mean(spice.column(wave, name)[time >= SETTLED]))


def differential_output(wave):
    return spice.column(wave, "time"), spice.column(wave, "v(outp)") - spice.column(wave, "v(outn)")


def carrier_frequency(wave):
    """Frequency of a run's settled part, from the rising zero crossings of the differential output."""
    time, differential = differential_output(wave)
    return measure.frequency(time, differential, 0.0, SETTLED)


def analyse(path, probes):
    wave = spice.read_wrdata(path)
    time, differential = differential_output(wave)
    frequency = carrier_frequency(wave)

    settled = time >= SETTLED
    outp = spice.column(wave, "v(outp)")[settled]
    stress = 0.0
    for _, a, b in probes:
        va = spice.column(wave, a) if a else 0.0
        vb = spice.column(wave, b) if b else 0.0
        stress = max(stress, float(np.max(np.abs(va - vb))))
    supply_current = -float(np.mean(spice.column(wave, "i(vsupply)")[settled]))
    return {
        "frequency": frequency,
        "amplitude": float(outp.max() - outp.min()) / 2.0,
        "stress": stress,
        "tail": float(np.mean(spice.column(wave, "i(vct)")[settled])),
        "supply_current": supply_current,
        "ivco": settled_mean(wave, "i(vm_ivco)"),
        "vtp": settled_mean(wave, "v(vtp)"),
        "vp0": settled_mean(wave, "v(xlpf.vp0)"),
        "vb": settled_mean(wave, "v(vb)"),
        "start": start_time(time, differential),
        "wave": wave,
    }


def simulate(env, points, name, temperature=None, supply=None, vtp_ramp=False, gate_ac=False, time_step=TIME_STEP):
    """Run the points at one temperature and supply, one deck a band, and return one result for each.

    Trap integration slows the oscillator by about (2 pi f time_step)^2 / 12, so a table for another
    deck is made at that deck's time step.

    Each band runs in its own folder, NAME/band_B. With gate_ac, the deck of the first band also
    writes gate.txt there for the gate time constants.
    """
    supply = env["vdd"] if supply is None else supply
    bands = list(dict.fromkeys(point.band for point in points))
    refs = reference_point(env, name, temperature, supply)
    starts = oscillator_points(env, name, bands, temperature, supply, refs)
    probes = stress_probes(env)
    deck = BENCHES / ("vco_ramp.sp" if vtp_ramp else "vco_points.sp")
    results = {}
    for band in bands:
        indices = [index for index, point in enumerate(points) if point.band == band]
        folder = band_folder(env, name, band)
        write_band_setup(env, folder, [points[index] for index in indices], temperature, supply,
                         nodeset_lines(refs | starts[band]), vtp_ramp, gate_ac and band == bands[0], time_step)
        clear(folder, "point_*.txt", "gate.txt")
        spice.run_file(deck, folder)
        for order, index in enumerate(indices, start=1):
            results[index] = analyse(folder / point_file(order), probes)
    return [results[index] for index in range(len(points))]


def gate_time_constants(path):
    """Time constants of the main and proportional gate nodes, from the -3 dB point of vb to each gate."""
    wave = spice.read_wrdata(path)
    frequency = spice.column(wave, "frequency")
    taus = []
    for name in ("h_main", "h_prop"):
        gain = spice.column(wave, name)
        # the gain is flat at 1 below the pole and falls through 1/sqrt(2) once
        below = np.nonzero(gain < gain[0] / np.sqrt(2.0))[0]
        if gain[0] < 0.9 or below.size == 0 or below[0] == 0:
            raise measure.MeasurementError(f"{name} has no single pole in the AC sweep")
        index = below[0]
        level = np.log(gain[0] / np.sqrt(2.0))
        corner = np.exp(np.interp(level, np.log(gain[[index, index - 1]]), np.log(frequency[[index, index - 1]])))
        taus.append(1.0 / (2.0 * np.pi * corner))
    return tuple(taus)


def sweep(env, bands=BANDS, vti_values=(WINDOW[0], VTI_MIDDLE, WINDOW[1]), name="sweep",
          temperature=None, supply=None):
    """Frequency in Hz for every band and vti, keyed (band, vti), with vtp at Vp0."""
    points = [Point(band, vti) for band in bands for vti in vti_values]
    results = simulate(env, points, name, temperature, supply)
    return {(point.band, point.vti): result["frequency"] for point, result in zip(points, results)}


def band_curve(table, band):
    vti = np.array(sorted(value for code, value in table if code == band))
    frequency = np.array([table[(band, value)] for value in vti])
    if vti.size < 2:
        raise measure.MeasurementError(f"band {band} has fewer than two points")
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError(f"band {band} does not rise with vti")
    return vti, frequency


def vti_for(table, band, target_hz=TARGET_HZ):
    """vti at which band gives target_hz, extrapolated from the end segment outside the band."""
    vti, frequency = band_curve(table, band)
    if target_hz < frequency[0]:
        low, high = 0, 1
    elif target_hz > frequency[-1]:
        low, high = -2, -1
    else:
        return float(np.interp(target_hz, frequency, vti))
    slope = (vti[high] - vti[low]) / (frequency[high] - frequency[low])
    return float(vti[low] + slope * (target_hz - frequency[low]))


def pick(table, target_hz=TARGET_HZ):
    """Band whose frequency at the middle of the window is nearest target_hz, and its vti for target_hz."""
    bands = sorted({band for band, _ in table})
    middle = {}
    for band in bands:
        vti, frequency = band_curve(table, band)
        middle[band] = float(np.interp(VTI_MIDDLE, vti, frequency))
    band = min(bands, key=lambda code: abs(middle[code] - target_hz))
    return band, vti_for(table, band, target_hz)


RAMP_SOURCE = re.compile(r"^vtp_src\s+vtp\s+0\s+pwl\(([^)]*)\)\s*$", re.IGNORECASE | re.MULTILINE)


def ramp(deck_text):
    """(t0, t1, v0, v1) of the ramp deck's vtp source, which holds v0 to t0 and ramps to v1 at t1."""
    match = RAMP_SOURCE.search(deck_text)
    if not match:
        raise measure.MeasurementError("the ramp deck holds no vtp_src pwl")
    try:
        values = [float(value) for value in match.group(1).split()]
    except ValueError:
        raise measure.MeasurementError(f"unreadable vtp ramp: pwl({match.group(1)})") from None
    if len(values) != 6 or values[0] != 0.0 or values[1] != values[3] or not 0.0 < values[2] < values[4]:
        raise measure.MeasurementError(f"the vtp ramp is not a hold then one ramp: pwl({match.group(1)})")
    return values[2], values[4], values[1], values[5]


def vtp_load(env):
    """Capacitance on vtp from the charge drawn while vtp ramps, with the oscillator running.

    The varactor gates hold their charge through the 1 Mohm bias resistors over the 10 ns ramp,
    so this is the load that the loop sees above a few tens of kHz. lpf's own R and C3 are not in it.
    """
    start, stop, low, high = ramp((BENCHES / "vco_ramp.sp").read_text())
    result = simulate(env, [Point(GAIN_BAND, VTI_MIDDLE)], "vtp_load", vtp_ramp=True)[0]
    wave = result["wave"]
    time = spice.column(wave, "time")
    vtp = spice.column(wave, "v(vtp)")
    edges = measure.crossings(time, spice.column(wave, "v(outp)") - spice.column(wave, "v(outn)"), 0.0, "rise")

    # whole carrier periods only, so the ripple at twice the carrier drops out
    before = edges[(edges > SETTLED - 6e-9) & (edges < start)]
    during = edges[(edges > start + 1e-9) & (edges < stop)]
    if before.size < 3 or during.size < 3:
        raise measure.MeasurementError("too few periods around the vtp ramp")
    drawn = -spice.column(wave, "i(vtp_src)")

    def charge(first, last):
        keep = (time >= first) & (time <= last)
        return float(np.trapezoid(drawn[keep], time[keep]))

    # the source drives vtp directly, so a step far short of the applied ramp means a broken run
    step = float(np.interp(during[-1], time, vtp) - np.interp(during[0], time, vtp))
    applied = (high - low) / (stop - start) * (during[-1] - during[0])
    if not step / applied > 0.5:
        raise measure.MeasurementError(f"vtp moved {step:.4g} V during the ramp, against {applied:.4g} V applied")

    baseline = charge(before[0], before[-1]) / (before[-1] - before[0])
    return (charge(during[0], during[-1]) - baseline * (during[-1] - during[0])) / step


def drift_margin(env, table, band, vti_here):
    """Least distance of the vti for 2.5 GHz from the window edges, here and at the other temperature end.

    The second value repeats this for targets half a bank step either side of the band's middle,
    the worst that the band search can leave.
    """
    middle = {code: float(np.interp(VTI_MIDDLE, *band_curve(table, code))) for code in BANDS}
    half_step = (middle[max(BANDS)] - middle[min(BANDS)]) / (len(BANDS) - 1) / 2.0
    targets = [middle[band] - half_step, middle[band] + half_step]

    tables = [table]
    for end in [end for end in TEMPERATURE_ENDS if end != env["temp"]]:
        for supply in DRIFT_SUPPLIES:
            name = f"drift_{'cold' if end < 0 else 'hot'}_{supply:.2f}".replace(".", "v")
            tables.append(sweep(env, [band], name=name, temperature=end, supply=supply))

    def distance(value):
        return min(value - WINDOW[0], WINDOW[1] - value)

    nominal = min(distance(vti_for(each, band)) for each in tables)
    worst = min(distance(vti_for(each, band, target)) for each in tables for target in targets)
    return nominal, worst


def slope(low, high, key="vtp"):
    """Frequency change over the change of a measured voltage between two runs."""
    span = high[key] - low[key]
    if not abs(span) > 1e-3:
        raise measure.MeasurementError(f"{key} moved {span:.3g} V between the gain points")
    return (high["frequency"] - low["frequency"]) / span


def ripple_pushing(path, frequency, start=SETTLED):
    """Frequency deviation over the supply's tone at frequency, in Hz/V, signed by its part in phase."""
    wave = spice.read_wrdata(path)
    time, differential = differential_output(wave)
    supply = spice.column(wave, "v(vdd)")
    after = time >= start
    angle = 2.0 * np.pi * frequency * (time[after] - start)
    design = np.column_stack([np.ones_like(angle), np.sin(angle), np.cos(angle)])
    level, sine, cosine = np.linalg.lstsq(design, supply[after], rcond=None)[0]
    tone = complex(sine, cosine)
    residual = supply[after] - design @ np.array([level, sine, cosine])
    if not abs(tone) > 0.1 * RIPPLE or np.max(np.abs(residual)) > 0.1 * abs(tone):
        raise measure.MeasurementError(f"vdd carries no clean {frequency / 1e6:.6g} MHz sine after {start:.3g} s")
    gain = measure.fm_deviation(time, differential, frequency, start) / tone
    return abs(gain) * (1.0 if gain.real >= 0 else -1.0)


def supply_pushing(env, name="supply"):
    """Frequency change per volt of vdd, keyed by the supply's frequency in Hz (0 for DC).

    DC comes from two static runs with the supply moved either way, the others from a small
    sine on vdd in vco_supply.sp, band 4 at mid-window. Each folder is NAME_low, NAME_high and NAME.
    """
    vdd = env["vdd"]
    low, high = (simulate(env, [Point(GAIN_BAND, VTI_MIDDLE)], f"{name}_{side}", supply=round(vdd + step, 4))[0]
                 for side, step in (("low", -PUSH_STEP), ("high", PUSH_STEP)))
    pushing = {0.0: (high["frequency"] - low["frequency"]) / (2 * PUSH_STEP)}

    refs = reference_point(env, name, None, vdd)
    start = oscillator_points(env, name, [GAIN_BAND], None, vdd, refs)[GAIN_BAND]
    folder = band_folder(env, name, GAIN_BAND)
    params = {"vti": VTI_MIDDLE, "band": GAIN_BAND, "ripple": RIPPLE, "ripple_start": SETTLED}
    lists = {"ripple_frequencies": list(RIPPLE_FREQUENCIES), "ripple_periods": list(RIPPLE_PERIODS)}
    write_setup(env, folder, None, vdd, params, nodeset_lines(refs | start), lists)
    clear(folder, "supply_*.txt")
    spice.run_file(BENCHES / "vco_supply.sp", folder)
    for order, frequency in enumerate(RIPPLE_FREQUENCIES, start=1):
        pushing[frequency] = ripple_pushing(folder / f"supply_{order}.txt", frequency)
    return pushing


def gate_corner_hz(env, name="gates"):
    """Corner of the slower varactor gate network, band 4 at mid-window, from the gate nodes' AC sweep."""
    simulate(env, [Point(GAIN_BAND, VTI_MIDDLE)], name, gate_ac=True)
    taus = gate_time_constants(band_folder(env, name, GAIN_BAND) / "gate.txt")
    return 1.0 / (2.0 * np.pi * max(taus))


def worst_pushing(pushing):
    """Largest magnitude of the pushing over its frequencies."""
    if not pushing:
        raise measure.MeasurementError("no supply pushing figures")
    return max(abs(value) for value in pushing.values())


def pushing_figures(pushing):
    names = {0.0: "dc", 1e6: "1mhz", 156.25e6: "156mhz"}
    if set(pushing) != set(names):
        raise measure.MeasurementError(f"supply pushing at {sorted(pushing)} Hz, not at DC, 1 and 156.25 MHz")
    figures = {f"pushing_{names[frequency]}_mhz_per_v": value / 1e6 for frequency, value in sorted(pushing.items())}
    figures["pushing_worst_mhz_per_v"] = worst_pushing(pushing) / 1e6
    return figures


def main():
    env = spice.signoff_env()
    vdd = env["vdd"]

    # bands over the window, with the points for Kvi, Kvp, the trim's forced swing and supply pushing
    vti_values = (WINDOW[0], VTI_MIDDLE, WINDOW[1])
    points = [Point(band, vti) for band in BANDS for vti in vti_values]
    gain = {
        "kvi": (Point(GAIN_BAND, VTI_MIDDLE - KVI_STEP), Point(GAIN_BAND, VTI_MIDDLE + KVI_STEP)),
        "kvp": (Point(GAIN_BAND, VTI_MIDDLE, -KVP_STEP), Point(GAIN_BAND, VTI_MIDDLE, KVP_STEP)),
        "force": (Point(GAIN_BAND, VTI_MIDDLE, -FORCE_STEP), Point(GAIN_BAND, VTI_MIDDLE, FORCE_STEP)),
    }
    points += [point for pair in gain.values() for point in pair]
    results = simulate(env, points, "bands", gate_ac=True)
    result = dict(zip(points, results))
    table = {(point.band, point.vti): result[point]["frequency"] for point in points[:len(BANDS) * len(vti_values)]}

    bands = [(min(table[(band, vti)] for vti in vti_values), max(table[(band, vti)] for vti in vti_values))
             for band in BANDS]
    overlap = measure.band_overlap_pct(bands)
    kvi = (result[gain["kvi"][1]]["frequency"] - result[gain["kvi"][0]]["frequency"]) / (2 * KVI_STEP)
    kvp = slope(*(result[point] for point in gain["kvp"]))
    force = slope(*(result[point] for point in gain["force"]))
    # the whole oscillator, with lpf and bias, on a supply moved either way and with a sine on it
    pushing = pushing_figures(supply_pushing(env))
    middle = result[Point(GAIN_BAND, VTI_MIDDLE)]
    band_results = results[:len(table)]
    stress = max(each["stress"] for each in results)
    tau_main, tau_prop = gate_time_constants(band_folder(env, "bands", points[0].band) / "gate.txt")

    cvtp = vtp_load(env)
    band, vti = pick(table)
    margin, worst = drift_margin(env, table, band, vti)

    figures = {
        "f_low_ghz": min(low for low, _ in bands) / 1e9,
        "f_high_ghz": max(high for _, high in bands) / 1e9,
        "overlap_pct": overlap,
        "step_mhz": (bands[7][0] - bands[0][0]) / 7 / 1e6,
        "kvi_mhz_per_v": kvi / 1e6,
        "kvp_mhz_per_v": kvp / 1e6,
        "kvp_force_ratio": force / kvp,
        "cvtp_pf": cvtp * 1e12,
        **pushing,
        "swing_v": middle["amplitude"],
        "stress_v": stress,
        "start_ns": max(each["start"] for each in band_results) * 1e9,
        "tail_ma": middle["tail"] * 1e3,
        "ivco_ua": middle["ivco"] * 1e6,
        "power_mw": middle["supply_current"] * vdd * 1e3,
        "vb_v": middle["vb"],
        "vp0_v": middle["vp0"],
        "gate_tau_main_us": tau_main * 1e6,
        "gate_tau_prop_us": tau_prop * 1e6,
        "band_2g5": band,
        "vti_2g5_v": vti,
        "drift_margin_v": margin,
        "drift_worst_v": worst,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
