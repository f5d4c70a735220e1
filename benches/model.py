import argparse
import re
import sys
from pathlib import Path

import numpy as np

from benches import pump, vco
from rimtank import loop as equations
from rimtank import measure, noise, spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "model" / "loop.sp"
GATE_DECK = ROOT / "benches" / "model_gates.sp"
FILTER_DECK = ROOT / "benches" / "model_filter.sp"
OSDI = ROOT / "build" / "model" / "vco.osdi"
LOGIC = ROOT / "build" / "logic" / "rimtank_logic_cosim.so"

N = 16
F_REF = 156.25e6
REF_PERIOD = 1 / F_REF
TARGET_HZ = N * F_REF
BANDS = tuple(range(8))
VTI_GRID = (0.35, 0.6, 0.85, 1.1, 1.35)
VTI_MIDDLE = 0.85
VTP_OFFSETS = (-0.3, -0.15, 0.0, 0.15, 0.3)
# the oscillator tables' time step. Trap slows an oscillator by (w h)^2 / 12, 0.13% at 8 ps; the loop
# bench makes its tables at the loop deck's own step instead, so that they carry the same slowing
TABLE_STEP = 8e-12

# logic constants, as the RTL has them
CLOCK_HZ = F_REF / 2
BAND_CYCLES = 256
TRIM_CYCLES = 512
MEASURE_CODE = 3
GAIN_K = 510

LOCK_CODE = 16
GAIN_DELAYS = (0.0, -20e-12, 0.0, 20e-12, 2e-9)
PLATEAU = (1.0e-9, 1.8e-9)
FILTER_DEVICES = ("xr1", "xc3", "xc1")
CONTROL_PORTS = ("vti", "vtp")

PHASE_LIMIT = 20e-12
ENABLE_TIME = 20e-9
STEP_CYCLES = 220
PHASE_STEP = 500e-12
# the model deck's step settles within 0.9 us (140 cycles) at every corner
COMPARISON_CYCLES = 250
COLD_START = 70e-6
# the cold start's figures are read once a reference cycle; at slow this tolerance in place of the
# deck's 1e-4 halved its run time and moved its lock time by two cycles, with the same codes
COLD_START_RELTOL = 1e-3
LOCK_HOLD = 2e-6
MAX_STEP = 100e-12

# idealised oscillator, pumps at their design currents, loop filter at its design values
NOMINAL = {
    "vdd": 1.8, "vp0": 0.85, "vi0": 0.85, "vb": 1.15,
    "vti_grid": VTI_GRID, "whole_bands": BANDS,
    "table": {band: [TARGET_HZ + 41e6 * (band - 3.5) + 150e6 * (v - 0.85) for v in VTI_GRID] for band in BANDS},
    "vtp_grid": tuple(0.85 + offset for offset in VTP_OFFSETS),
    "vtp_offsets": tuple(240e6 * offset for offset in VTP_OFFSETS),
    "vtp_frequency": TARGET_HZ,
    "kvp": 240e6, "kvi": 150e6, "cvtp": 0.9e-12, "cvti": 1.5e-12, "pfd_offset": 0.0,
    "gates": {"vti": {"conductance": 2 / 1.02e6, "coupling": 5.5e-12},
              "vtp": {"conductance": 2 / 1.02e6, "coupling": 8.5e-12}},
    "iu_p": 15.625e-6, "ii": 80e-6, "gain_p": 1.0, "gain_i": 1.0,
    "r": 3.6e3, "c3": 3e-12, "c1": 24e-12,
    "force_up": 0.85 + 3 * 15.625e-6 * 3.6e3, "force_dn": 0.85 - 3 * 15.625e-6 * 3.6e3,
    "filter": ["R1 vp0 vtp 3.6k", "C3 vtp vss 3p", "C1 vti vss 24p"],
}


def subcircuit_lines(netlist_text, name):
    """Device lines of one subcircuit, continuations joined."""
    return spice.subcircuit(netlist_text, name)[1]


def filter_devices(netlist_text):
    """lpf's R1, C3 and C1 instance lines, as the kit devices that they are."""
    found = {line.split()[0].lower(): line for line in subcircuit_lines(netlist_text, "lpf")}
    missing = [name for name in FILTER_DEVICES if name not in found]
    if missing:
        raise spice.SimulationError("lpf lacks " + ", ".join(missing))
    return [found[name] for name in FILTER_DEVICES]


def preset_paths(lines, ports):
    """Nets that join varactor gates to a switch alone: the preset bypass of the gates' bias resistors.

    Such a net is not a port, holds the drain or source of a MOSFET, and carries nothing else but
    resistors whose other end is a varactor gate.
    """
    gates = {device_nodes(line)[0] for line in lines if "cap_var" in line.lower()}
    uses = {}
    for line in lines:
        nodes = device_nodes(line)
        for position, node in enumerate(nodes):
            uses.setdefault(node, []).append((line.lower(), nodes, position))
    paths = set()
    for net, found in uses.items():
        switched = any("fet" in line and position in (0, 2) for line, _, position in found)
        only_gates = all(("fet" in line and position in (0, 2))
                         or ("res_" in line and position < 2 and nodes[1 - position] in gates)
                         for line, nodes, position in found)
        if net not in ports and switched and only_gates:
            paths.add(net)
    return paths


def gate_network(netlist_text):
    """Each varactor gate of the oscillator, with its coupling capacitor and bias resistor.

    Every cap_var line of the vco subcircuit has its gate first and its control port
    (vti or vtp) second; the gate must carry exactly one cap_mim, whose other end is
    the tank, and exactly one res_, whose other end is the gate's bias node, beside any
    resistor to its preset bypass (preset_paths).  Returns
    {gate: {"port", "tank", "bias", "coupling", "resistor"}}, the last two the device lines.
    """
    ports, lines = spice.subcircuit(netlist_text, "vco")
    devices = [(line, line.split()) for line in lines]
    bypass = preset_paths(lines, [port.lower() for port in ports])
    network = {}
    for line, words in devices:
        if "cap_var" not in line.lower():
            continue
        gate, port = words[1].lower(), words[2].lower()
        if port not in CONTROL_PORTS:
            raise measure.MeasurementError(f"varactor {words[0]} is on {port}, not on vti or vtp")
        couplings = [(found, parts) for found, parts in devices
                     if "cap_mim" in found.lower() and gate in (parts[1].lower(), parts[2].lower())]
        resistors = [(found, parts) for found, parts in devices
                     if "res_" in found.lower() and gate in (parts[1].lower(), parts[2].lower())
                     and not bypass & {parts[1].lower(), parts[2].lower()}]
        if len(couplings) != 1 or len(resistors) != 1:
            raise measure.MeasurementError(f"gate {gate} has {len(couplings)} MIM capacitors and "
                                           f"{len(resistors)} resistors, not one of each")
        (coupling, mim), (resistor, res) = couplings[0], resistors[0]
        tank = mim[2].lower() if mim[1].lower() == gate else mim[1].lower()
        bias = res[2].lower() if res[1].lower() == gate else res[1].lower()
        network[gate] = {"port": port, "tank": tank, "bias": bias, "coupling": coupling, "resistor": resistor}
    missing = [port for port in CONTROL_PORTS if port not in {entry["port"] for entry in network.values()}]
    if missing:
        raise measure.MeasurementError("no varactor gate on " + ", ".join(missing))
    return network


def device_nodes(line):
    """Nodes of a kit device line, before its model name."""
    nodes = []
    for word in line.split()[1:]:
        if "=" in word or word.lower().startswith("sky130"):
            break
        nodes.append(word.lower())
    return nodes


def driven_nodes(deck_text):
    """Nodes that the deck's voltage sources tie to ground."""
    return {match.group(1).lower() for match in re.finditer(r"^V\S+\s+(\S+)\s+0\s", deck_text, re.M | re.I)}


def gate_setup(header, network, deck_text):
    """Setup include of model_gates.sp: the corner's models and each gate's coupling capacitor and resistor.

    Every node of those devices must be driven by one of the deck's sources, or the run would leave it floating.
    """
    devices = [line for gate in sorted(network) for line in (network[gate]["coupling"], network[gate]["resistor"])]
    loose = sorted({node for line in devices for node in device_nodes(line)} - driven_nodes(deck_text) - {"0"})
    if loose:
        raise measure.MeasurementError("the gate deck drives no source on " + ", ".join(loose))
    return "\n".join([f".include {header}", *devices, ""])


def gate_figures(network, values):
    """Bias conductance (S) and coupling (F) of each control port, summed over its gates.

    values: the gate deck's printed g_GATE and c_GATE of every gate.
    """
    figures = {port: {"conductance": 0.0, "coupling": 0.0} for port in CONTROL_PORTS}
    measured = {name[2:] for name in values if name.startswith(("g_", "c_"))}
    unknown = sorted(measured - set(network))
    if unknown:
        raise measure.MeasurementError("the gate deck measures gates that the oscillator lacks: " + ", ".join(unknown))
    for gate in sorted(network):
        if f"g_{gate}" not in values or f"c_{gate}" not in values:
            raise measure.MeasurementError(f"the gate deck gave no figure for gate {gate}")
        conductance, coupling = abs(values[f"g_{gate}"]), abs(values[f"c_{gate}"])
        if not (np.isfinite(conductance) and np.isfinite(coupling) and conductance > 0 and coupling > 0):
            raise measure.MeasurementError(f"gate {gate}: conductance {conductance:.3e} S and coupling "
                                           f"{coupling:.3e} F must both be above zero")
        port = figures[network[gate]["port"]]
        port["conductance"] += conductance
        port["coupling"] += coupling
    return figures


def varactor_parameters(fits):
    """The model deck's gate networks: coupling, bias conductance and varactor of each port.

    The oscillator deck's load on a port is its varactors in series with their coupling
    capacitors, so the varactors are what that load leaves once the coupling is taken out.
    """
    values = {}
    for port in CONTROL_PORTS:
        gate = fits["gates"][port]
        load, coupling = fits["c" + port], gate["coupling"]
        if not 0 < load < coupling:
            raise measure.MeasurementError(f"the load of {load:.3e} F on {port} does not fit behind "
                                           f"{coupling:.3e} F of coupling")
        values[f"cc_{port}"] = coupling
        values[f"gb_{port}"] = gate["conductance"]
        values[f"cv_{port}"] = 1 / (1 / load - 1 / coupling)
    return values


def gate_models(fits):
    """Each control port's gate network as the loop's equations take it, keyed by port."""
    varactors = varactor_parameters(fits)
    return {port: equations.Gate(coupling=varactors[f"cc_{port}"], varactor=varactors[f"cv_{port}"],
                                 conductance=varactors[f"gb_{port}"]) for port in CONTROL_PORTS}


def gate_values(env, workdir):
    network = gate_network(Path(env["netlist"]).read_text())
    setup = gate_setup(env["header"], network, GATE_DECK.read_text())
    return gate_figures(network, spice.measures(spice.run_with_setup(GATE_DECK, setup, workdir)))


def interpolate(x, grid, values):
    """Piecewise-linear through the table, extended along the end segments, as vco.va does."""
    grid = np.asarray(grid, dtype=float)
    values = np.asarray(values, dtype=float)
    segment = int(np.clip(np.searchsorted(grid, x) - 1, 0, grid.size - 2))
    x0, x1 = grid[segment], grid[segment + 1]
    return float(values[segment] + (values[segment + 1] - values[segment]) * (x - x0) / (x1 - x0))


def frequency(fits, band, vti, vtp):
    """Oscillator frequency of the model at a band and control voltages."""
    base = interpolate(vti, fits["vti_grid"], fits["table"][band])
    offset = interpolate(vtp, fits["vtp_grid"], fits["vtp_offsets"])
    return base + offset * (base / fits["vtp_frequency"]) ** 3


def vti_for(fits, band, target_hz=TARGET_HZ):
    """vti at which the band's table meets target_hz with vtp at Vp0, along the end segments outside it."""
    grid = np.asarray(fits["vti_grid"], dtype=float)
    table = np.asarray(fits["table"][band], dtype=float)
    if np.any(np.diff(table) <= 0):
        raise measure.MeasurementError(f"band {band} does not rise with vti")
    segment = int(np.clip(np.searchsorted(table, target_hz) - 1, 0, grid.size - 2))
    f0, f1 = table[segment], table[segment + 1]
    return float(grid[segment] + (grid[segment + 1] - grid[segment]) * (target_hz - f0) / (f1 - f0))


def rest_vti(fits, band):
    """vti at which the model runs at 2.5 GHz in band with vtp at Vp0, its gates at vb."""
    base = TARGET_HZ
    for _ in range(6):
        vti = vti_for(fits, band, base)
        error = TARGET_HZ - frequency(fits, band, vti, fits["vp0"])
        if abs(error) < 1.0:
            return vti
        base += error
    raise measure.MeasurementError(f"band {band} does not settle on 2.5 GHz with vtp at Vp0")


def loop_equations(fits, ptrim, band, vti):
    """The loop's small-signal model at the trimmed code and the locked vti, with the model deck's gate networks."""
    grid = np.asarray(fits["vti_grid"])
    segment = int(np.clip(np.searchsorted(grid, vti) - 1, 0, grid.size - 2))
    table = fits["table"][band]
    kvi = (table[segment + 1] - table[segment]) / (grid[segment + 1] - grid[segment])
    gates = gate_models(fits)
    return equations.Loop(kvp=fits["kvp"], kvi=kvi, r=fits["r"], ip=fits["gain_p"] * fits["iu_p"] * ptrim,
                          ii=fits["gain_i"] * fits["ii"], c1=fits["c1"] + fits["cvti"],
                          cp=fits["c3"] + fits["cvtp"], n=N, f_ref=F_REF, gate_p=gates["vtp"], gate_i=gates["vti"])


# block measurements at the corner

def oscillator_tables(env, workdir, bands, time_step=TABLE_STEP):
    """Frequency of the bands over the vti grid with vtp at Vp0, the bands run whole, and the vtp table near 2.5 GHz.

    The band search and the trim count with vti preset to Vi0, so every band is run at mid-window. The search
    keeps one of the two bands that bracket 2.5 GHz there, so only those are run over the whole grid, and
    every other band takes the shape of the nearest band run whole through its own mid-window point.
    The oscillator bench's decks take vb, Vp0 and the bias currents from the bias and lpf cells,
    and move vtp off Vp0 by a dc current through lpf's R, as the trim's forced pump does.
    """
    local = dict(env, dir=str(workdir))
    middle_index = VTI_GRID.index(VTI_MIDDLE)
    results = vco.simulate(local, [vco.Point(band, VTI_MIDDLE) for band in bands], "model_middle",
                           time_step=time_step)
    middle = {band: result["frequency"] for band, result in zip(bands, results)}
    below = [band for band in bands if middle[band] <= TARGET_HZ]
    above = [band for band in bands if middle[band] > TARGET_HZ]
    whole = sorted(([max(below, key=middle.get)] if below else []) + ([min(above, key=middle.get)] if above else []))
    nearest = min(whole, key=lambda code: abs(middle[code] - TARGET_HZ))

    others = [vti for vti in VTI_GRID if vti != VTI_MIDDLE]
    results = iter(vco.simulate(local, [vco.Point(band, vti) for band in whole for vti in others], "model_bands",
                                           time_step=time_step))
    table = {band: [middle[band] if vti == VTI_MIDDLE else next(results)["frequency"] for vti in VTI_GRID]
             for band in whole}
    for band in bands:
        if band not in whole:
            shape = table[min(whole, key=lambda code: abs(code - band))]
            table[band] = [middle[band] + value - shape[middle_index] for value in shape]

    vti = float(np.clip(vti_for({"vti_grid": VTI_GRID, "table": table}, nearest), VTI_GRID[0], VTI_GRID[-1]))
    results = vco.simulate(local, [vco.Point(nearest, vti, offset) for offset in VTP_OFFSETS], "model_vtp",
                           time_step=time_step)
    vtp = vtp_table([result["vtp"] for result in results], [result["frequency"] for result in results])
    return table, whole, vtp


def vtp_table(vtp, frequencies):
    """Frequency change against the measured vtp, taken from the point at Vp0."""
    vtp = np.asarray(vtp, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vtp.shape != (len(VTP_OFFSETS),) or frequencies.shape != vtp.shape:
        raise measure.MeasurementError(f"the vtp table needs {len(VTP_OFFSETS)} points")
    if np.any(np.diff(vtp) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise measure.MeasurementError("frequency does not rise with vtp")
    centre = frequencies[VTP_OFFSETS.index(0.0)]
    return {"vtp_grid": tuple(float(value) for value in vtp),
            "vtp_offsets": tuple(float(value - centre) for value in frequencies), "vtp_frequency": float(centre)}


def pfd_offset(offsets, vti):
    """Integral pump's static offset at vti, linear between the pump bench's levels and held beyond them.

    offsets: {level in V: fb delay in s at which the pump's net charge a cycle is zero}.
    """
    levels = sorted(offsets)
    values = [offsets[level] for level in levels]
    if len(levels) < 2 or not np.all(np.isfinite(values)) or not np.isfinite(vti):
        raise measure.MeasurementError("the static offset needs two finite levels and a finite vti")
    return float(np.interp(vti, levels, values))


def pump_figures(gains, level=pump.MIDDLE, delay=pump.SMALL_OFFSET):
    """Each pump's charge gain and dc current at the middle of the window, both directions averaged.

    gains as pump.charge_gains returns them: {(pump, level, delay): (gain, dc current)}.
    """
    figures = {}
    for name in ("prop", "int"):
        entries = [gains.get((name, level, sign * delay)) for sign in (1, -1)]
        if None in entries:
            raise measure.MeasurementError(f"no {name} pump gain at {level} V and {delay * 1e12:.0f} ps")
        figures[name] = (float(np.mean([gain for gain, _ in entries])), float(np.mean([dc for _, dc in entries])))
    return figures


def fit(env, workdir, bands=None, offset=True, time_step=TABLE_STEP):
    """Block figures at the corner, measured through the corner's header and netlist.

    Returns a dict: vdd; vp0, vi0, vb (V, from lpf); vti_grid and table (Hz of each
    band at each vti with vtp at Vp0); whole_bands, the bands simulated over the whole
    grid, the others only at mid-window; vtp_grid, vtp_offsets and vtp_frequency (the
    frequency change against vtp near 2.5 GHz, and the frequency where it was
    taken); kvp and kvi (Hz/V, small-signal, band 4 at mid-window, from the pump
    bench's oscillator deck); cvtp and cvti (F, the oscillator's loads on its
    control ports); iu_p (A per code step) and ii (A), the pumps' dc currents;
    gain_p and gain_i, their charge over dc gains; pfd_offset (s), the integral
    pump's static offset at the chosen band's lock vti; force_up and force_dn, vtp
    forced at the trim's measurement code; r, c3 and c1 as lpf's devices give
    them at this corner; gates, each control port's bias conductance and coupling
    to the tank, summed over its varactor gates; filter, lpf's R1, C3 and C1 instance lines, and models,
    the corner's header that they need.  bands limits the oscillator table
    (default every band), and time_step is the oscillator tables' time step.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    bands = list(BANDS if bands is None else bands)
    if pump.TRIM_CODE != MEASURE_CODE:
        raise measure.MeasurementError(f"the pump bench forces at code {pump.TRIM_CODE}, the logic at {MEASURE_CODE}")

    pump.run_deck("pump_vco", pump.vco_setup(env), workdir, "model_ports")
    kvp, kvi, loads = pump.vco_results(workdir)
    references = pump.references(workdir)
    pump.charge_runs(env, loads, workdir, "model")
    gains = pump_figures(pump.charge_gains(workdir, env["vdd"]))
    # only the loop comparison needs the pump's static offset; the cold start takes an ideal PFD
    offsets = pump.level_offsets(workdir, env["vdd"]) if offset else None
    pump.run_deck("pump_force", pump.force_setup(env, loads), workdir, "model_force")
    force_up, force_dn = pump.forced_levels(workdir)
    table, whole, vtp = oscillator_tables(env, workdir, bands, time_step)

    iu_p = gains["prop"][1] / pump.LOCK_CODE
    fits = {
        "vdd": env["vdd"], **references, "vti_grid": VTI_GRID, "table": table, "whole_bands": whole, **vtp,
        "kvp": kvp, "kvi": kvi, "cvtp": loads["vtp"], "cvti": loads["vti"],
        "iu_p": iu_p, "ii": gains["int"][1], "gain_p": gains["prop"][0], "gain_i": gains["int"][0],
        "force_up": force_up, "force_dn": force_dn, "r": (force_up - force_dn) / (2 * MEASURE_CODE * iu_p),
        "filter": filter_devices(Path(env["netlist"]).read_text()), "models": env["header"],
    }
    fits.update(filter_values(env, workdir))
    fits["gates"] = gate_values(env, workdir)
    # the model's PFD takes the offset at the lock vti, which only the cold start finds
    fits["static_offsets"] = offsets
    fits["pfd_offset"] = 0.0
    return fits


def filter_values(env, workdir):
    """C3 and C1 at the corner, from an ac run of lpf's own devices."""
    lines = filter_devices(Path(env["netlist"]).read_text())
    setup = "\n".join([f".include {env['header']}", *lines, ""])
    values = spice.measures(spice.run_with_setup(FILTER_DECK, setup, workdir))
    if "c3" not in values or "c1" not in values:
        raise measure.MeasurementError("filter deck printed no capacitance")
    return {"c3": abs(values["c3"]), "c1": abs(values["c1"])}


# the model deck

def model_card(fits):
    values = {"vdd": fits["vdd"], "vb0": fits["vb"]}
    for index, vti in enumerate(fits["vti_grid"]):
        values[f"vti{index}"] = vti
    for band in BANDS:
        for index, value in enumerate(fits["table"][band]):
            values[f"f{band}_{index}"] = value
    for index, (vtp, offset) in enumerate(zip(fits["vtp_grid"], fits["vtp_offsets"])):
        values[f"vtp{index}"] = vtp
        values[f"df{index}"] = offset
    values["f_vtp"] = fits["vtp_frequency"]
    body = "\n".join(f"+ {name}={value:.9g}" for name, value in values.items())
    return ".model vco_fit vco\n" + body


IDLE_REGISTERS = "\n".join(["* register port idle"] + [f"V{name} {name} 0 0" for name in (
    "reg_we", "reg_addr3", "reg_addr2", "reg_addr1", "reg_addr0",
    *(f"reg_wdata{bit}" for bit in range(7, -1, -1)))])


def parameter_file(fits, run, logic_model=None):
    """Text of parameters.spice for model/loop.sp.

    fits: block figures as fit() returns them, or NOMINAL.  run: the deck's
    parameters to change (band, ptrim, vti_start, ref_delay, stop_time and the
    others listed below), with waveforms to write the full waveforms, logic to
    close the loop through the RTL, stop_at_lock to end the run where the logic
    asserts locked, solver_reltol in place of the deck's relative tolerance, and
    registers, SPICE lines that drive the
    register port's nodes (reg_we, reg_addr3..0, reg_wdata7..0) in place of
    IDLE_REGISTERS.
    """
    values = {
        "vdd": fits["vdd"], "f_ref": F_REF, "ref_delay": 0.0, "clk_delay": 0.2e-9, "ref_step": 0.0, "ref_step_time": 0.0,
        "edge_sharpness": 22.4, "edge_width": 0.02, "state_tau": 20e-12, "reset_tau": 100e-12, "compliance": 0.15,
        "pfd_offset": fits["pfd_offset"],
        "iu_p": fits["iu_p"], "gain_p": fits["gain_p"], "ii": fits["ii"], "gain_i": fits["gain_i"],
        "vp0": fits["vp0"], "vi0": fits["vi0"], "vb0": fits["vb"], "reference_tau": 0.2e-6, "reference_start": 1,
        "preset_ohms": 1e3, "preset_current": 80e-6, **varactor_parameters(fits),
        "band": 4, "ptrim": 16, "vti_start": fits["vi0"], "enable_time": ENABLE_TIME, "reset_time": 50e-9,
        "record_step": REF_PERIOD, "stop_time": 3e-6, "max_step": MAX_STEP,
    }
    unknown = set(run) - set(values) - {"waveforms", "logic", "registers", "stop_at_lock", "solver_reltol"}
    if unknown:
        raise ValueError("unknown model parameters: " + ", ".join(sorted(unknown)))
    values.update({key: value for key, value in run.items() if key in values})
    lines = ["* written by benches/model.py"]
    if fits.get("models"):
        lines.append(f".include {fits['models']}")
    if run.get("waveforms"):
        lines += [".control", "set waveforms", ".endc"]
    if run.get("stop_at_lock"):
        lines += [".control", f"set stop_at_lock = {values['vdd'] / 2:.6g}", ".endc"]
    if run.get("solver_reltol"):
        lines += [".control", f"set solver_reltol = {run['solver_reltol']:.3g}", ".endc"]
    lines += [f".param {name}={value:.9g}" for name, value in values.items()]
    lines += ["", model_card(fits), "", ".subckt model_filter vtp vti vp0 vss", *fits["filter"], ".ends model_filter",
              ""]
    if run.get("logic"):
        if logic_model is None:
            raise ValueError("a run with the logic needs its shared object")
        lines += [f'.model logic_model d_cosim simulation="{logic_model}"', f".include {ROOT / 'model/logic.spice'}"]
        lines.append(run.get("registers", IDLE_REGISTERS))
    else:
        lines.append(f".include {ROOT / 'model/held.spice'}")
    return "\n".join(lines) + "\n"


def run_model(fits, run, workdir, name):
    """Run model/loop.sp in workdir/name with the given run parameters."""
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    if not OSDI.is_file():
        raise spice.SimulationError(f"{OSDI} is missing; make model builds it")
    logic_model = None
    if run.get("logic"):
        if not LOGIC.is_file():
            raise spice.SimulationError(f"{LOGIC} is missing; the logic's make target builds it")
        logic_model = LOGIC
    (folder / "parameters.spice").write_text(parameter_file(fits, run, logic_model))
    # the deck finds the oscillator beside model/, so its copy in the run folder names it in full
    deck = DECK.read_text().replace("../build/model/vco.osdi", str(OSDI))
    return folder, spice.run(deck, "loop", folder)


def phase_step(env, fits, codes, workdir, step=500e-12, cycles=STEP_CYCLES):
    """Phase step of the model without the logic, from rest in the band and ptrim of codes.

    The oscillator starts at its rest vti, where it runs at 2.5 GHz; the pumps are
    enabled at ENABLE_TIME and the first reference edge after it leads the
    feedback edge by step.  Returns (reference edge times, feedback edge times,
    settled vti), times in seconds from the start of the run; pair them with
    rimtank.measure.phase_errors.
    """
    vdd = fits["vdd"]
    vti = rest_vti(fits, codes["band"])
    fb_period = N / TARGET_HZ
    # feedback edges at whole fb periods from zero; the reference edge after the enable leads by step
    first_fb = np.ceil((ENABLE_TIME + step) / fb_period) * fb_period
    run = {"band": codes["band"], "ptrim": codes["ptrim"], "vti_start": vti,
           "ref_delay": (first_fb - step) % REF_PERIOD, "stop_time": ENABLE_TIME + cycles * REF_PERIOD,
           "waveforms": True}
    folder, _ = run_model(fits, run, workdir, "phase_step")
    return step_edges(folder, vdd)


def step_edges(folder, vdd):
    """Reference edges after the enable, feedback edges and the last vti of a phase step's run folder."""
    data = spice.read_wrdata(Path(folder) / "loop.txt")
    time = spice.column(data, "time")
    ref = measure.crossings(time, spice.column(data, "v(ref)"), vdd / 2, "rise")
    fb = measure.crossings(time, spice.column(data, "v(fb)"), vdd / 2, "rise")
    return ref[ref > ENABLE_TIME], fb, float(spice.column(data, "v(vti)")[-1])


def phase_error_record(time, cycles, ref_delay=0.0):
    """Feedback edge less reference edge from the divided phase, wrapped into half a period either way."""
    reference = (np.asarray(time) - ref_delay) * F_REF
    offset = reference - np.asarray(cycles)
    return (offset - np.round(offset)) / F_REF


def lock_time(time, errors, limit=PHASE_LIMIT, hold=LOCK_HOLD):
    """First time after which every error stays within limit, held for at least hold until the end."""
    time = np.asarray(time, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if time.size < 2 or time.shape != errors.shape or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError("phase error record is empty or garbled")
    outside = np.nonzero(np.abs(errors) >= limit)[0]
    settled = time[0] if outside.size == 0 else (time[outside[-1] + 1] if outside[-1] + 1 < time.size else None)
    if settled is None or time[-1] - settled < hold:
        raise measure.MeasurementError(f"the phase error does not stay under {limit * 1e12:.0f} ps "
                                       f"for the last {hold * 1e6:.1f} us")
    return float(settled)


def code_of(record, names, vdd):
    bits = [int(spice.column(record, f"v({name})")[-1] > vdd / 2) for name in names]
    return sum(bit << index for index, bit in enumerate(bits))


def cold_start(fits, workdir, stop=COLD_START):
    """Reset with the references at zero, band search, trim, release and lock, with the logic.

    The run ends where the logic asserts locked, or at stop. Where the phase error has not
    held under PHASE_LIMIT for LOCK_HOLD by the time locked is asserted, it runs again to stop.
    """
    # the lock time is taken about zero error, as the row sets it, so the pfd is ideal here; the
    # integral pump's static offset is judged by the pump bench and by the loop bench's residual
    run = {"logic": True, "reference_start": 0, "vti_start": 0, "stop_time": stop, "record_step": REF_PERIOD,
           "pfd_offset": 0.0, "stop_at_lock": True, "solver_reltol": COLD_START_RELTOL}
    folder, _ = run_model(fits, run, workdir, "cold_start")
    record = cold_start_record(folder, stop)
    time = spice.column(record, "time")
    errors = phase_error_record(time, spice.column(record, "v(cycles)"))
    try:
        settled = lock_time(time, errors)
    except measure.MeasurementError:
        if time[-1] > stop - REF_PERIOD:
            raise
        folder, _ = run_model(fits, dict(run, stop_at_lock=False), workdir, "cold_start_whole")
        record = cold_start_record(folder, stop)
        time = spice.column(record, "time")
        errors = phase_error_record(time, spice.column(record, "v(cycles)"))
        settled = lock_time(time, errors)

    vdd = fits["vdd"]
    return {"lock_us": settled * 1e6,
            "band": code_of(record, ("b0", "b1", "b2"), vdd),
            "ptrim": code_of(record, ("p0", "p1", "p2", "p3", "p4"), vdd),
            "locked": int(spice.column(record, "v(locked)")[-1] > vdd / 2),
            "cal_fail": int(spice.column(record, "v(cal_fail)")[-1] > vdd / 2),
            "vti": float(spice.column(record, "v(vti)")[-1]),
            "stop_us": float(time[-1]) * 1e6}


def cold_start_record(folder, stop):
    """The cold start's record up to stop."""
    record = spice.read_wrdata(Path(folder) / "record.txt")
    # linearize runs one grid step past the stop time
    inside = spice.column(record, "time") <= stop
    return {name: values[inside] for name, values in record.items()}


def prop_charge(workdir, delay, vdd):
    """Net charge a cycle of the proportional pump at the lock code with fb delay behind refo, from the pump deck.

    Linear between the measured delays of the static run at the middle of the window, and held beyond them.
    """
    delays, charges = pump.charge_curve(workdir, pump.MIDDLE, "prop", vdd)
    if not np.all(np.isfinite(charges)):
        raise measure.MeasurementError("the proportional pump's charges are not finite")
    return float(np.interp(delay, delays, charges))


def loop_start(fits, workdir):
    """Band and ptrim that the logic chose in the cold start, vti at its end, and vtp's shift in lock.

    The loop rests with fb behind ref by the integral pump's static offset, where the proportional
    pump's net charge a cycle is not zero, so vtp rests off Vp0 by R times that current (vtp_shift).
    Also returns the fits with the model's PFD offset, the integral pump's static offset at that vti.
    """
    started = cold_start(fits, workdir)
    if "vti" not in started:
        raise measure.MeasurementError("the cold start gave no final vti")
    vti = started["vti"]
    offsets = fits.get("static_offsets")
    if not offsets:
        raise measure.MeasurementError("the fits hold no static offsets of the integral pump")
    offset = pfd_offset(offsets, vti)
    shift = fits["r"] * prop_charge(workdir, offset, fits["vdd"]) / REF_PERIOD * started["ptrim"] / pump.LOCK_CODE
    return dict(started, vtp_shift=shift), dict(fits, pfd_offset=offset)


def jitter(env, workdir, model, ptrim, cvtp, oscillator=None):
    """Integrated jitter of the trimmed loop from the noise budget, an estimate, and its table by source.

    oscillator: the oscillator's budget source where the caller has analysed it already, by default
    the shaped core's from the phase-noise bench's decks run in workdir.
    """
    from benches import noise_budget, phasenoise

    Path(workdir).mkdir(parents=True, exist_ok=True)
    if oscillator is None:
        oscillator, _ = phasenoise.oscillator_source(dict(env, dir=str(workdir)))
    sources, _ = noise.measure_sources(env, Path(workdir) / "noise_sources", ptrim, cvtp, noise_budget.ON_TIME)
    sigma = noise.switching_jitter(noise_budget.EDGE_CAPACITANCE, noise_budget.EDGE_SLEW, env["temp"])
    sources["oscillator"] = oscillator
    sources["reference path"] = ("reference", noise.reference_density([sigma] * noise_budget.EDGES, F_REF))
    return noise.budget(model, sources)


def supply_jitter(env, workdir, model):
    """Jitter from white noise on vdd, an estimate, with the supply pushing measured in workdir for it."""
    local = dict(env, dir=str(workdir))
    pushing = vco.supply_pushing(local)
    source = noise.supply_source(pushing, vco.gate_corner_hz(local))
    total, _ = noise.budget(model, {"supply": source})
    return total, pushing


def lock_figures(fits, started):
    """The loop's small-signal model at the cold start's codes, and the model bench's figures."""
    if started["band"] not in fits["whole_bands"]:
        raise measure.MeasurementError(f"the logic chose band {started['band']}, which the oscillator tables hold "
                                       f"at mid-window only (whole: {', '.join(map(str, fits['whole_bands']))})")
    model = loop_equations(fits, started["ptrim"], started["band"], vti_for(fits, started["band"]))
    figures = {
        "lock_us": started["lock_us"],
        "band": started["band"],
        "ptrim": started["ptrim"],
        "locked": started["locked"],
        "cal_fail": started["cal_fail"],
        "bw_mhz": equations.bandwidth_hz(model) / 1e6,
        "pm_deg": equations.phase_margin_deg(model),
        "fc_mhz": equations.crossover_hz(model) / 1e6,
        "fz_mhz": model.zero_hz / 1e6,
        "pole_mhz": model.pole_hz / 1e6,
        "gate_share_vti": model.gate_i.share,
        "gate_share_vtp": model.gate_p.share,
    }
    return model, figures


def equation_step(model, cycles=COMPARISON_CYCLES, step=PHASE_STEP):
    """The equations' phase error at each reference edge after a phase step, from the step itself."""
    times = np.arange(cycles) * REF_PERIOD
    return times, np.concatenate([[step], equations.step_response(model, times[1:], step)])


def step_figures(times, errors):
    return {"peak_ps": measure.overshoot(times, errors) * 1e12, "settling_us": measure.step_settling(times, errors) * 1e6}


def step_comparison(env, fits, started, model, workdir, cycles=COMPARISON_CYCLES):
    """Overshoot and settling of a phase step, the model deck's against the loop's equations.

    The deck steps from the cold start's codes and final vti, with an ideal pfd as there, so both
    responses settle about zero error.
    """
    figures = {f"equations_{name}": value for name, value in step_figures(*equation_step(model, cycles)).items()}
    codes = {"band": started["band"], "ptrim": started["ptrim"], "vti": started["vti"]}
    ref, fb, _ = phase_step(env, fits, codes, workdir, step=PHASE_STEP, cycles=cycles + 1)
    if ref.size < cycles:
        raise measure.MeasurementError(f"the model gave {ref.size} reference edges after the enable, not {cycles}")
    deck = step_figures(*measure.step_response(ref[:cycles], fb, ENABLE_TIME))
    figures.update({f"model_{name}": value for name, value in deck.items()})
    figures["equations_peak_error_pct"] = measure.agreement_pct(deck["peak_ps"], figures["equations_peak_ps"])
    figures["equations_settling_error_pct"] = measure.agreement_pct(deck["settling_us"], figures["equations_settling_us"])
    return figures


def jitter_figures(total, table, supply=None, pushing=None):
    """Figures of the jitter budget; the supply's share is printed beside it and is not in jitter_ps."""
    figures = {"jitter_ps": total * 1e12}
    for name, value in table.items():
        figures["jitter_" + name.replace(" ", "_").lower() + "_fs"] = value * 1e15
    if supply is not None:
        if "jitter_supply_fs" in figures:
            raise measure.MeasurementError("the clean-supply budget already holds a source named supply")
        figures["jitter_supply_fs"] = supply * 1e15
        figures.update(vco.pushing_figures(pushing))
    return figures


def forced_figures(fits):
    """vtp forced up and down at the trim's measurement code, which must stay inside the control window, and half their distance."""
    up, dn = fits["force_up"], fits["force_dn"]
    if not (np.isfinite(up) and np.isfinite(dn)):
        raise measure.MeasurementError(f"forced levels {up} and {dn} V are not finite")
    return {"vtp_force_up_v": up, "vtp_force_dn_v": dn, "vtp_force_step_v": (up - dn) / 2}


def main():
    parser = argparse.ArgumentParser(description="behavioural loop model at the corner")
    parser.add_argument("--loop", action="store_true", help="go on to the transistor loop and the comparison")
    args = parser.parse_args()
    env = spice.signoff_env()
    workdir = Path(env["dir"])

    if args.loop:
        from benches import loop
    # the loop bench's tables carry the trap slowing of the loop deck's step
    fits = fit(env, workdir, offset=args.loop, time_step=loop.TIME_STEP if args.loop else TABLE_STEP)
    names = ("vp0", "vi0", "vb", "kvp", "kvi", "cvtp", "cvti", "iu_p", "ii", "gain_p", "gain_i", "r", "c3", "c1")
    for name in names:
        print(f"fit_{name} = {fits[name]:.6g}")
    for name, value in forced_figures(fits).items():
        print(f"{name} = {value:.4f}")

    if args.loop:
        return loop.after_model(env, fits, workdir)

    started = cold_start(fits, workdir)
    model, figures = lock_figures(fits, started)
    figures["cold_start_stop_us"] = started["stop_us"]
    # an unsettled step leaves the comparison without figures, and the rows stand
    try:
        figures.update(step_comparison(env, fits, started, model, workdir))
    except measure.MeasurementError as error:
        print(f"model bench: the phase step against the equations: {error}", file=sys.stderr)
    # the specification sets jitter at the slow corner
    if env["corner"] == "slow":
        total, table = jitter(env, workdir / "jitter", model, started["ptrim"], fits["cvtp"])
        supply, pushing = supply_jitter(env, workdir / "supply", model)
        print("jitter is an estimate from the noise budget, not from a noise simulation of the loop")
        print(f"the supply line takes {noise.SUPPLY_DENSITY ** 0.5 * 1e9:.0f} nV/rtHz white on vdd from "
              f"{noise.SUPPLY_BAND[0] / 1e3:.0f} kHz to {noise.SUPPLY_BAND[1] / 1e6:.0f} MHz, and jitter_ps leaves it out")
        figures.update(jitter_figures(total, table, supply, pushing))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
