"""Oscillator phase noise at 1 MHz offset, and the gain of tail current shaping.

Every figure here is an estimate from the ISF and .noise, because ngspice has no
periodic noise analysis. The tail capacitor's effect follows the IEEE conference
paper on integrated LC oscillators, section V.A (tail current shaping).
"""

import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from benches import vco
from rimtank import measure, noise, spice

BENCHES = Path(__file__).resolve().parent
OFFSET = 1e6
BAND = 4
GAIN_STEP = 0.02
GAIN_TIME_STEP = 8e-12
POINTS = 12
SETTLED = 8e-9

# kick trains, as in phasenoise_kick.sp
KICKS_TANK = 20
KICKS_TAIL = 10
SETTLE = 7.5e-9
WIDTH = 6e-12
EDGE = 4e-12
SLOT_PERIODS = 8
# kick charge as a share of the tank's charge swing, small enough to stay linear
KICK_SHARE = 0.01
# crossings read for each state, before the next kick
WINDOW_PERIODS = 3
# largest share of the total that devices with negative kit noise may carry
NEGATIVE_SHARE = 0.01

GROUPS = (
    ("cross pair", "pair"),
    ("tail device", "tail"),
    ("tail bias", "bias"),
    ("coil", "coil"),
    ("bank and tank capacitors", "bank"),
    ("varactor gate resistors", "gate"),
    ("vb buffer and lpf", "lpf"),
    ("divider and buffer loads", "loads"),
)


# netlist copy with probe ports

def vco_topology(netlist_text):
    """Nets and devices of the vco cell that the bench needs.

    Returns a dict with the tail net, the varactor gate nets of each path side (main_p, main_n,
    prop_p, prop_n, a list each), the nets that bias the gates through their resistors, the tail
    capacitor's name, and each device's (model, nets).
    """
    ports, lines = spice.subcircuit(netlist_text, "vco")
    devices = {}
    for line in lines:
        tokens = line.lower().split()
        model = next((index for index, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        devices[tokens[0]] = (tokens[model], tokens[1:model])
    if "outp" not in ports or "outn" not in ports:
        raise spice.SimulationError("the vco cell has no outp and outn ports")

    pair = [name for name, (model, nets) in devices.items()
            if "fet" in model and {nets[0], nets[1]} == {"outp", "outn"}]
    tails = {devices[name][1][2] for name in pair}
    if len(pair) != 2 or len(tails) != 1:
        raise spice.SimulationError("no cross-coupled pair with one common source in the vco cell")
    tail = tails.pop()
    ground = ports[-1]
    tail_caps = [name for name, (model, nets) in devices.items()
                 if "cap_mim" in model and set(nets[:2]) == {tail, ground}]
    if len(tail_caps) != 1:
        raise spice.SimulationError(f"expected one MIM from {tail} to {ground}, found {len(tail_caps)}")

    # a path may hold several varactors on one side, each on its own gate net
    gates = {}
    for name, (model, nets) in devices.items():
        if "cap_var" not in model:
            continue
        gate, well = nets[0], nets[1]
        path = {"vti": "main", "vtp": "prop"}.get(well)
        coupling = [other for other, (kind, terminals) in devices.items()
                    if "cap_mim" in kind and gate in terminals[:2]]
        sides = {terminal for other in coupling for terminal in devices[other][1][:2]} & {"outp", "outn"}
        if path is None or len(sides) != 1:
            raise spice.SimulationError(f"varactor {name} is not coupled to one tank node with vti or vtp as its well")
        side = gates.setdefault(f"{path}_{'p' if sides.pop() == 'outp' else 'n'}", [])
        if gate not in side:
            side.append(gate)
    if sorted(gates) != ["main_n", "main_p", "prop_n", "prop_p"]:
        raise spice.SimulationError(f"varactor gates found: {sorted(gates)}")

    # the far ends of the gate resistors, where they are not ports, carry the gate bias
    gate_nets = {net for side in gates.values() for net in side}
    bias_nets = {net for model, nets in devices.values() if "res" in model and gate_nets & set(nets[:2])
                 for net in nets[:2]} - gate_nets - set(ports)
    return {"ports": ports, "tail": tail, "gates": gates, "bias_nets": bias_nets, "tail_cap": tail_caps[0],
            "devices": devices}


def gate_ports(topology):
    """Port of each path side in vco_probe, and the lines that make it.

    A side with one gate brings that net out. A side with several brings out their mean through a noiseless
    controlled source, so each gate enters the frequency noise at an equal share of the side's gain, because
    the gain runs measure only the sum.
    """
    ground = topology["ports"][-1]
    ports, lines = [], []
    for key in ("main_p", "main_n", "prop_p", "prop_n"):
        nets = topology["gates"][key]
        if len(nets) == 1:
            ports.append(nets[0])
            continue
        mean = f"{key}_mean"
        controls = " ".join(f"{net} {ground}" for net in nets)
        weights = " ".join(f"{1.0 / len(nets):.9g}" for _ in nets)
        lines.append(f"e{key}_mean {mean} {ground} poly({len(nets)}) {controls} 0 {weights}")
        ports.append(mean)
    return ports, lines


def probe_netlist(netlist_text, shaped=True):
    """The netlist with vco_probe added: the vco cell with its tail and varactor gates as ports.

    With shaped false the tail-shaping MIM is left out of vco_probe.
    """
    topology = vco_topology(netlist_text)
    gates, means = gate_ports(topology)
    extra = [topology["tail"], *gates]
    _, lines = spice.subcircuit(netlist_text, "vco")
    body = [line for line in lines if shaped or line.split()[0].lower() != topology["tail_cap"]] + means
    probe = [f".subckt vco_probe {' '.join(topology['ports'] + extra)}", *body, ".ends vco_probe"]
    return netlist_text.rstrip() + "\n\n* vco with probe ports, written by the phase-noise bench\n" + "\n".join(probe) + "\n"


def tank_nodesets(env):
    """.nodeset of the bias, lpf and vco cells inside the bench's tank, from their own operating points.

    Without it the operating point needs gmin stepping, which drives the varactor model
    out of range (cosh).
    """
    refs = vco.reference_point(env, "phasenoise", None, env["vdd"])
    cell = vco.oscillator_points(env, "phasenoise", [BAND], None, env["vdd"], refs)[BAND]
    return vco.nodeset_lines({**refs, **cell}).replace("v(x", "v(xtank.x")


def write_include(folder, env, netlist, params, stage, nodesets):
    """phasenoise.inc for the next deck, and a copy named after the stage to rerun it by hand."""
    lines = [f".include {env['header']}", f".include {netlist}",
             f".include {Path(env['root']) / 'spice' / 'coil.spice'}", nodesets]
    lines += [f".param {name}={value:.9g}" for name, value in params.items()]
    text = "\n".join(lines) + "\n"
    (Path(folder) / "phasenoise.inc").write_text(text)
    (Path(folder) / f"{stage}.inc").write_text(text)


def coil_inductance(root):
    text = (Path(root) / "spice" / "coil.spice").read_text()
    match = re.search(r"ldiff\s*=\s*([0-9.]+)n", text)
    if not match:
        raise spice.SimulationError("no ldiff in the coil model")
    return float(match.group(1)) * 1e-9


# waveform measurements

def tank_crossings(wave):
    time = spice.column(wave, "time")
    differential = spice.column(wave, "v(outp)") - spice.column(wave, "v(outn)")
    return measure.crossings(time, differential, 0.0, "rise")


def kick_shifts(crossings, starts, period, window_periods=WINDOW_PERIODS):
    """Time shift of the zero crossings caused by each kick, and the kick's phase.

    starts: the time at which each kick begins, rising. The state after kick k is read
    from the crossings in the window before kick k + 1 (before the end of the record for
    the last), the state before the first kick likewise. Each pair of windows is fitted
    with one common period and an offset each, so a slow drift of the period drops out.
    Every window holds the same number of crossings, so a period that drifts linearly
    in time (the bias still settling) cancels exactly.
    Returns (shift in s, phase in rad of each kick's start after the last rising crossing).
    """
    crossings = np.asarray(crossings, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if starts.size < 1 or np.any(np.diff(starts) <= 0):
        raise measure.MeasurementError("kick times must rise")
    if not period > 0:
        raise measure.MeasurementError("period must be positive")
    ends = np.append(starts, crossings[-1] + period / 2)
    if np.any(np.diff(ends) < (window_periods + 1.5) * period):
        raise measure.MeasurementError("kicks lie closer than their crossing windows and a period to settle")
    windows = []
    for end in ends:
        # the same count in every window, so a period that drifts linearly drops out of the fit
        inside = crossings[crossings < end][-window_periods:]
        if inside.size < window_periods or inside[0] < end - (window_periods + 0.5) * period:
            raise measure.MeasurementError(f"crossings missing in the {window_periods} periods before {end:.4g} s")
        windows.append(inside)

    anchor = windows[0][0]
    shifts = []
    for before, after in zip(windows[:-1], windows[1:]):
        index = np.concatenate([np.round((before - anchor) / period), np.round((after - anchor) / period)])
        design = np.zeros((index.size, 3))
        design[:, 0] = index
        design[: before.size, 1] = 1.0
        design[before.size:, 2] = 1.0
        solution = np.linalg.lstsq(design, np.concatenate([before, after]), rcond=None)[0]
        shifts.append(solution[2] - solution[1])

    phases = []
    for start in starts:
        previous = crossings[crossings < start]
        if previous.size == 0:
            raise measure.MeasurementError("a kick comes before the first crossing")
        phases.append(2.0 * math.pi * ((start - previous[-1]) / period % 1.0))
    return np.array(shifts), np.array(phases)


def kick_starts(period):
    slot_tank = SLOT_PERIODS * period + period / KICKS_TANK
    slot_tail = SLOT_PERIODS * period + period / KICKS_TAIL
    tank = SETTLE + slot_tank * np.arange(KICKS_TANK)
    start_tail = SETTLE + KICKS_TANK * slot_tank
    tail = start_tail + slot_tail * np.arange(KICKS_TAIL)
    return tank, tail


def frequency_gains(folder):
    """Frequency, differential amplitude and the gains of vti, vtp and vb in Hz/V and of the tail current in Hz/A.

    The tail's gain is taken over the measured change of the centre tap's current between the runs
    with the tail current 1% up and 1% down.
    """
    def run(name):
        wave = spice.read_wrdata(Path(folder) / f"gain_{name}.txt")
        time = spice.column(wave, "time")
        differential = spice.column(wave, "v(outp)") - spice.column(wave, "v(outn)")
        return wave, time >= SETTLED, measure.frequency(time, differential, 0.0, SETTLED)

    def tail_current(wave, settled):
        return float(np.mean(spice.column(wave, "i(v.xtank.vct)")[settled]))

    wave, settled, base = run("base")
    differential = (spice.column(wave, "v(outp)") - spice.column(wave, "v(outn)"))[settled]
    gains = {name: (run(name)[2] - base) / GAIN_STEP for name in ("vti", "vtp", "vb")}

    current = tail_current(wave, settled)
    (up, up_settled, f_up), (down, down_settled, f_down) = run("tail_up"), run("tail_down")
    step = tail_current(up, up_settled) - tail_current(down, down_settled)
    # the deck moves the tail by 1% either way
    if not (current > 0 and 0.01 < step / current < 0.03):
        raise measure.MeasurementError(f"the tail runs moved the centre tap's {current:.4g} A by {step:.4g} A, "
                                       "not by 2%")
    gains["tail"] = (f_up - f_down) / step
    return base, float(np.ptp(differential)) / 2.0, gains


def isf_pushing(phase, response):
    """Frequency change per ampere of tail current that the tail's ISF predicts, in Hz/A.

    response is the phase per charge kicked into the tail node (rad/C). A steady current into
    that node takes the same current from the pair, so its dc part acts with the sign reversed.
    """
    _, mean = noise.isf_statistics(phase, response)
    return -mean / (2.0 * math.pi)


def modulation_flicker(points, gain, topology, groups=("tail", "bias")):
    """L at 1 MHz of each group's flicker taken as frequency modulation of the tail current, linear.

    points: the noise data of each frozen point with the tail alone weighted at 1 rad/C, so that each
    device's density is its noise current into the held tail. gain: the tail's pushing in Hz/A.
    A device's slow current is its noise times the mean over the cycle of its density's root.
    """
    roots = {}
    for index, data in enumerate(points):
        frequency = spice.column(data, "frequency")
        if frequency.size < 1 or abs(frequency[0] / OFFSET - 1) > 0.01:
            raise measure.MeasurementError("a frozen point's noise misses the offset")
        for (device, component), column in noise_contributions(data, set()).items():
            if component == "1overf" and group_of(device, topology) in groups:
                roots.setdefault(device, np.zeros(len(points)))[index] = math.sqrt(column[0])
    table = {group: 0.0 for group in groups}
    for device, values in roots.items():
        table[group_of(device, topology)] += noise.modulation(gain ** 2 * float(np.mean(values)) ** 2, OFFSET)
    if not all(value > 0 for value in table.values()):
        raise measure.MeasurementError(f"no flicker from {', '.join(group for group, value in table.items() if not value > 0)}")
    return table


def trap_corrected(frequency, step=GAIN_TIME_STEP):
    """Frequency of the oscillator with trap integration's slowing at a fixed step taken out.

    Trap runs a resonator slow by about (w h)^2 / 12, 0.13% at 8 ps, which would make the
    kick trains walk unevenly around the cycle.
    """
    return frequency / (1.0 - (2.0 * math.pi * frequency * step) ** 2 / 12.0)


def isf(folder, slot_period, charge):
    """Kick responses h = dphi/dq in rad/C for outp and the tail, with their phases.

    slot_period is the period that the deck's kick trains were laid out with; the
    period of the record itself is read before the first kick.
    """
    wave = spice.read_wrdata(Path(folder) / "kick.txt")
    crossings = tank_crossings(wave)
    tank, tail = kick_starts(slot_period)
    before = crossings[(crossings > SETTLE - 3e-9) & (crossings < SETTLE)]
    if before.size < 4:
        raise measure.MeasurementError("too few crossings before the first kick")
    period = float(np.polyfit(np.arange(before.size), before, 1)[0])
    shifts, phases = kick_shifts(crossings, np.concatenate([tank, tail]), period)
    # the kick's centre is where its charge lands
    phases = phases + 2.0 * math.pi * (EDGE + (WIDTH + EDGE) / 2.0) / period
    response = -2.0 * math.pi * shifts / period / charge
    count = tank.size
    return {"tank": (phases[:count], response[:count]), "tail": (phases[count:], response[count:]), "wave": wave,
            "crossings": crossings, "period": period}


def frozen_points(kick):
    """Voltages of outp, outn and the tail at evenly spread phases of the last cycle before the kicks."""
    crossings = kick["crossings"]
    period = kick["period"]
    start = crossings[crossings < SETTLE - period][-1]
    times = start + period * np.arange(POINTS) / POINTS
    wave = kick["wave"]
    time = spice.column(wave, "time")
    return {node: np.interp(times, time, spice.column(wave, f"v({node})")) for node in ("outp", "outn", "tail")}


# noise results

NOISE_NAME = re.compile(r"^onoise[._]([a-z]+)\.(.+)$")


def noise_contributions(data, negative=None):
    """Density of every device's noise at the output, keyed (device, component).

    ngspice names a contribution onoise.m.PATH.COMPONENT for a MOSFET and
    onoise_r.PATH_COMPONENT for a resistor; the kit's model instance at the end of
    a MOSFET's path is dropped, so the key is the instance in the cell. The kit gives
    a fully-on switch a negative channel noise; with a set in negative, such a
    device is counted at its magnitude and named there, otherwise it fails.
    """
    values = {}
    for name, column in data.items():
        match = NOISE_NAME.match(name)
        if not match:
            continue
        kind, rest = match.groups()
        if kind == "m":
            path, _, component = rest.rpartition(".")
            parts = path.split(".")
            if len(parts) > 1 and parts[-1].startswith("m"):
                parts = parts[:-1]
        else:
            path, _, component = rest.rpartition("_")
            parts = path.split(".")
        if not path or not component:
            continue
        column = np.asarray(column, dtype=float)
        if not np.all(np.isfinite(column)):
            raise measure.MeasurementError(f"{name} holds a value that is not finite")
        key = (".".join(parts), component)
        if np.any(column < 0):
            if negative is None:
                raise measure.MeasurementError(f"{name} is negative, as the kit gives for a fully-on switch")
            negative.add(key[0])
            column = np.abs(column)
        values[key] = values.get(key, 0.0) + column
    if not values:
        raise measure.MeasurementError("no device noise contributions in the noise data")
    return values


def group_of(device, topology):
    """Budget group of a device path below the bench's tank (xtank....)."""
    parts = device.split(".")
    if parts[0] == "xtank":
        parts = parts[1:]
    if not parts:
        return "loads"
    cell = parts[0]
    if cell == "xcoil":
        return "coil"
    if cell in ("xbias", "xiref_p", "xiref_i"):
        return "bias"
    if cell == "xlpf":
        return "lpf"
    if cell != "xvco" or len(parts) < 2:
        return "loads"
    model, nets = topology["devices"].get(parts[1], ("", []))
    tail = topology["tail"]
    gates = {net for side in topology["gates"].values() for net in side}
    if "fet" in model and {nets[0], nets[1]} == {"outp", "outn"}:
        return "pair"
    if "fet" in model and nets[0] == tail:
        return "tail"
    if "res" in model and gates & set(nets[:2]):
        return "gate"
    if topology.get("bias_nets", set()) & set(nets):
        return "gate"
    if "fet" in model and "ibias" in nets or ("res" in model and "ibias" in nets):
        return "bias"
    return "bank"


def held_sign(device, topology, weights):
    """Sign over the cycle of a device's effective ISF at low frequency.

    A MOSFET whose drain and source are both held (tank nodes, tail, rails) takes
    h(source) - h(drain); everything else reaches the tank through the tail device.
    """
    parts = device.split(".")
    if parts[0] == "xtank":
        parts = parts[1:]
    held = {"outp": weights["outp"], "outn": weights["outn"], topology["tail"]: weights["tail"]}
    if len(parts) >= 2 and parts[0] == "xvco":
        model, nets = topology["devices"].get(parts[1], ("", []))
        if "fet" in model and len(nets) >= 3:
            zero = np.zeros_like(weights["outp"])
            drain, source = held.get(nets[0]), held.get(nets[2])
            if nets[0] in held or nets[2] in held:
                return (source if source is not None else zero) - (drain if drain is not None else zero)
    return weights["tail"]


def phase_noise(topology, weights, points, gate_data, negative):
    """L at 1 MHz by source, {(group, mechanism): L}, linear.

    points: the noise data of each frozen point, rows at 1 MHz and at the carrier.
    Devices whose noise the kit gives negative are added to the set negative.
    """
    omega = 2.0 * math.pi * OFFSET
    table = {}

    def add(group, mechanism, value):
        table[(group, mechanism)] = table.get((group, mechanism), 0.0) + value

    white = {}
    flicker = {}
    for index, data in enumerate(points):
        frequency = spice.column(data, "frequency")
        if frequency.size != 2 or not frequency[0] < frequency[1]:
            raise measure.MeasurementError("a frozen point's noise needs the offset and the carrier")
        for (device, component), column in noise_contributions(data, negative).items():
            if component == "1overf":
                flicker.setdefault(device, np.zeros(len(points)))[index] += column[0]
            else:
                white.setdefault(device, np.zeros(len(points)))[index] += column[1]

    # white noise near the carrier, every harmonic band counted at its density there
    for device, values in white.items():
        add(group_of(device, topology), "white", float(np.mean(values)) / (2.0 * omega ** 2))

    # flicker through the dc part of the effective ISF; the gates and vb count as modulation
    for device, values in flicker.items():
        group = group_of(device, topology)
        if group in ("gate", "lpf"):
            continue
        add(group, "flicker", noise.signed_flicker(values, held_sign(device, topology, weights), OFFSET))

    # frequency modulation by the varactor gates and vb
    frequency = spice.column(gate_data, "frequency")
    at = int(np.argmin(np.abs(np.log(frequency / OFFSET))))
    if abs(frequency[at] / OFFSET - 1) > 0.01:
        raise measure.MeasurementError("the gate noise sweep misses 1 MHz")
    for (device, _), column in noise_contributions(gate_data, negative).items():
        add(group_of(device, topology), "modulation", noise.modulation(float(column[at]), OFFSET))

    # a device with negative noise must stay too small to move the total
    suspect = sum(value for device, values in white.items() if device in negative
                  for value in [float(np.mean(values)) / (2.0 * omega ** 2)])
    if suspect > NEGATIVE_SHARE * sum(table.values()):
        raise measure.MeasurementError(f"devices with negative noise ({', '.join(sorted(negative))}) "
                                       f"carry {100 * suspect / sum(table.values()):.2g}% of the total")
    return table


def point_params(frequency, values):
    """Parameters of the noise deck: the carrier, the point count and each point's NAME_J, point by point.

    values: an array over the points for each of vp, vn, vt, hp, hn and ht.
    """
    counts = {len(column) for column in values.values()}
    if len(counts) != 1 or not counts.pop():
        raise spice.SimulationError("the frozen points need one value of each parameter at every point")
    count = len(next(iter(values.values())))
    params = {"f0": frequency, "points": count}
    for j in range(count):
        params.update({f"{name}_{j}": column[j] for name, column in values.items()})
    return params


def read_points(folder, count):
    return [spice.read_wrdata(Path(folder) / f"noise_point_{j}.txt") for j in range(count)]


def analyse_core(env, shaped, nodesets):
    folder = Path(env["dir"]) / ("shaped" if shaped else "unshaped")
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = Path(env["netlist"]).read_text()
    topology = vco_topology(netlist_text)
    netlist = folder / "netlist.spice"
    netlist.write_text(probe_netlist(netlist_text, shaped))

    # frequency and gains
    write_include(folder, env, netlist, {}, "gain", nodesets)
    spice.run_file(BENCHES / "phasenoise_gain.sp", folder)
    layout_frequency, amplitude, gains = frequency_gains(folder)
    period = 1.0 / trap_corrected(layout_frequency)

    # impulse sensitivity
    inductance = coil_inductance(env["root"])
    omega0 = 2.0 * math.pi / period
    # a single-ended node of the differential tank holds 2 / (w0^2 Ldiff), so a kick of
    # charge_swing into outp alone moves the differential voltage by its amplitude
    charge_swing = 2.0 * amplitude / (omega0 ** 2 * inductance)
    charge = KICK_SHARE * charge_swing
    write_include(folder, env, netlist, {"t0": period, "qtank": charge, "qtail": charge}, "kick", nodesets)
    spice.run_file(BENCHES / "phasenoise_kick.sp", folder)
    kick = isf(folder, period, charge)
    frequency = 1.0 / kick["period"]

    # device noise at frozen points of the cycle
    theta = 2.0 * math.pi * np.arange(POINTS) / POINTS
    tank_phase, tank_response = kick["tank"]
    tail_phase, tail_response = kick["tail"]
    weights = {
        "outp": noise.periodic(tank_phase, tank_response, theta),
        "outn": noise.periodic(tank_phase, tank_response, theta + math.pi),
        "tail": noise.periodic(tail_phase, tail_response, theta),
    }
    frozen = frozen_points(kick)
    values = {"vp": frozen["outp"], "vn": frozen["outn"], "vt": frozen["tail"],
              "hp": weights["outp"], "hn": weights["outn"], "ht": weights["tail"]}
    write_include(folder, env, netlist, point_params(frequency, values), "noise", nodesets)
    for j in range(POINTS):
        (folder / f"noise_point_{j}.txt").unlink(missing_ok=True)
    spice.run_file(BENCHES / "phasenoise_noise.sp", folder)
    points = read_points(folder, POINTS)

    # frequency noise of the gates, each at half its control node's gain with the sign reversed
    gate_gains = {"kmain": -gains["vti"] / 2.0, "kprop": -gains["vtp"] / 2.0}
    write_include(folder, env, netlist, gate_gains, "gates", nodesets)
    spice.run_file(BENCHES / "phasenoise_gates.sp", folder)
    gate_data = spice.read_wrdata(folder / "noise_gates.txt")
    negative = set()
    table = phase_noise(topology, weights, points, gate_data, negative)

    # phase noise against offset: white falls as 1/f^2, flicker as 1/f^3, the gates with their own spectrum
    offsets = spice.column(gate_data, "frequency")
    white = sum(value for (_, mechanism), value in table.items() if mechanism == "white")
    flicker = sum(value for (_, mechanism), value in table.items() if mechanism == "flicker")
    gates = spice.column(gate_data, "onoise_spectrum")
    single_sideband = white * (OFFSET / offsets) ** 2 + flicker * (OFFSET / offsets) ** 3 + gates / (2.0 * offsets ** 2)

    tank_rms, tank_dc = noise.isf_statistics(tank_phase, tank_response * charge_swing)
    tail_rms, tail_dc = noise.isf_statistics(tail_phase, tail_response * charge_swing)
    return {
        "frequency": frequency, "amplitude": amplitude, "gains": gains, "table": table,
        "isf": {"tank_rms": tank_rms, "tank_dc": tank_dc, "tail_rms": tail_rms, "tail_dc": tail_dc},
        "kicks": kick, "charge_swing": charge_swing, "folder": folder,
        "spectrum": (offsets, single_sideband), "negative": negative,
        "topology": topology, "netlist": netlist, "points": values,
    }


def tail_modulation(env, core, nodesets):
    """The tail and tail-bias flicker as frequency modulation at the tail's static pushing, an estimate.

    Reruns the frozen points in the core's folder tail_fm with the tail alone weighted, and returns
    {group: L at 1 MHz} beside the same groups' ISF figures.
    """
    folder = Path(core["folder"]) / "tail_fm"
    folder.mkdir(parents=True, exist_ok=True)
    weights = dict(core["points"])
    weights.update({"hp": np.zeros(POINTS), "hn": np.zeros(POINTS), "ht": np.ones(POINTS)})
    write_include(folder, env, core["netlist"], point_params(core["frequency"], weights), "noise", nodesets)
    for j in range(POINTS):
        (folder / f"noise_point_{j}.txt").unlink(missing_ok=True)
    spice.run_file(BENCHES / "phasenoise_noise.sp", folder)
    fm = modulation_flicker(read_points(folder, POINTS), core["gains"]["tail"], core["topology"])
    isf = {group: core["table"].get((group, "flicker"), 0.0) for group in fm}
    return fm, isf


def oscillator_source(env):
    """The shaped oscillator's own phase noise as a jitter budget source, an estimate.

    Runs the bench's decks in env's run folder and returns ("oscillator", (f, S_phi))
    with S_phi = 2 L(f) in rad^2/Hz from 10 kHz to 20 MHz, and the analysis itself.
    """
    core = analyse_core(env, True, tank_nodesets(env))
    return budget_source(core), core


def budget_source(core):
    """A core's phase noise as the jitter budget's oscillator source, S_phi = 2 L(f) in rad^2/Hz."""
    offsets, single_sideband = core["spectrum"]
    return "oscillator", (offsets, 2.0 * single_sideband)


def total(table):
    return sum(table.values())


def write_table(path, core, reference):
    names = dict((key, label) for label, key in GROUPS)
    rows = sorted(core["table"].items(), key=lambda item: -item[1])
    whole = total(core["table"])
    lines = [
        "Phase noise at 1 MHz by source, an estimate (ISF and .noise), oscillator alone",
        "",
        "| Source | Mechanism | L at 1 MHz (dBc/Hz) | Share (%) | Without tail capacitor (dBc/Hz) |",
        "|---|---|---|---|---|",
    ]
    for (group, mechanism), value in rows:
        other = reference["table"].get((group, mechanism), 0.0)
        other_text = f"{noise.dbc(other):.1f}" if other > 0 else "none"
        value_text = f"{noise.dbc(value):.1f}" if value > 0 else "none"
        lines.append(f"| {names.get(group, group)} | {mechanism} | {value_text} | {100 * value / whole:.1f} | {other_text} |")
    lines.append(f"| all | | {noise.dbc(whole):.1f} | 100 | {noise.dbc(total(reference['table'])):.1f} |")
    lines += ["", "| Impulse sensitivity | With tail capacitor | Without |", "|---|---|---|"]
    for key in ("tank_rms", "tank_dc", "tail_rms", "tail_dc"):
        lines.append(f"| {key.replace('_', ' ')} | {core['isf'][key]:.4f} | {reference['isf'][key]:.4f} |")
    Path(path).write_text("\n".join(lines) + "\n")


def by_group(table):
    groups = {}
    for (group, _), value in table.items():
        groups[group] = groups.get(group, 0.0) + value
    return groups


def main():
    env = spice.signoff_env()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    nodesets = tank_nodesets(env)
    shaped = analyse_core(env, True, nodesets)
    unshaped = analyse_core(env, False, nodesets)
    modulated, through_isf = tail_modulation(env, shaped, nodesets)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime - start.ru_utime) + (used.ru_stime - start.ru_stime)

    write_table(Path(env["dir"]) / "phasenoise_sources.md", shaped, unshaped)
    with_cap = noise.dbc(total(shaped["table"]))
    without_cap = noise.dbc(total(unshaped["table"]))
    figures = {
        "pn_1mhz_dbc": with_cap,
        "shaping_gain_db": without_cap - with_cap,
        "pn_unshaped_1mhz_dbc": without_cap,
        "f0_ghz": shaped["frequency"] / 1e9,
        "swing_v": shaped["amplitude"],
        "isf_rms": shaped["isf"]["tank_rms"],
        "isf_dc": shaped["isf"]["tank_dc"],
        "isf_tail_rms": shaped["isf"]["tail_rms"],
        "kvb_mhz_per_v": shaped["gains"]["vb"] / 1e6,
        "tail_pushing_mhz_per_ma": shaped["gains"]["tail"] / 1e9,
        "tail_pushing_isf_mhz_per_ma": isf_pushing(*shaped["kicks"]["tail"]) / 1e9,
    }
    for group in ("tail", "bias"):
        figures[f"pn_{group}_flicker_fm_dbc"] = noise.dbc(modulated[group])
        figures[f"pn_{group}_flicker_isf_dbc"] = noise.dbc(through_isf[group])
    groups = sorted(by_group(shaped["table"]).items(), key=lambda item: -item[1])
    for group, value in groups[:3]:
        figures[f"pn_{group}_dbc"] = noise.dbc(value)
    figures["cpu_s"] = cpu
    print("phase noise figures are estimates from the ISF and .noise (no periodic noise analysis)")
    for name in sorted(shaped["negative"] | unshaped["negative"]):
        print(f"note: the kit gives {name} negative channel noise (a fully-on switch), counted at its magnitude")
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"phasenoise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
