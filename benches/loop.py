import argparse
import importlib
import os
import sys
from pathlib import Path

import numpy as np

from benches.stimulus import VARACTOR_GATES
from rimtank import measure, spice

CELLS = ("vco", "div2", "c2c", "div8", "refbuf", "pfd", "cp_prop", "cp_int", "lpf", "bias")
DECK = Path(__file__).with_name("loop.sp")
SETUP = "loop_setup.spice"
METERED_CORE = "pll_core_metered.spice"
POWER_DATA = "loop_power.dat"
REST_DATA = "loop_rest.dat"
# the coil's centre tap carries the oscillator's supply current
METERED_BLOCKS = {"coil": "vco", "vco": "vco", "div2": "div2", "c2c_div": "c2c_div", "c2c_out": "c2c_out",
                  "div8": "div8", "refbuf": "refbuf", "pfd": "pfd", "cp_prop": "cp_prop", "cp_int": "cp_int",
                  "lpf": "lpf", "bias": "bias"}
POWER_BLOCKS = tuple(dict.fromkeys(METERED_BLOCKS.values()))
POWER_TOLERANCE = 0.01
REF_PERIOD = 6.4e-9
PHASE_STEP = 500e-12
# loop.sp's time step, at which the loop bench also makes the model's oscillator tables
TIME_STEP = 12e-12
ENABLE_TIME = 80e-9
PRERUN_DELAY = 1e-9
PTRIM = 16
VP0_GUESS = 0.85
VB_GUESS = 1.15
CYCLES = 220
SETTLING_BAND = 20e-12
FINAL_CYCLES = 10
TARGET_HZ = 16 / REF_PERIOD
REST_TOLERANCE = 1e-4
GATE_TOLERANCE = 0.5e-3
PRERUNS = 5
PERIODS = 3
DRIFT_LIMIT_MV = 2.0
SOURCE_STEPPING = ".option gminsteps=0\n"

BEHAVIOURAL_VCO = {"f_center": 2.5e9, "kvi": 65e6, "kvp": 245e6, "band_step": 41e6}


def strip_subcircuits(netlist_text, names):
    """The netlist without the subcircuits that behavioural blocks replace."""
    kept, skipping = [], None
    for line in netlist_text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            if skipping:
                raise spice.SimulationError(f"subcircuit {skipping} has no .ends before {words[1]}")
            if words[1].lower() in names:
                skipping = words[1]
        if not skipping:
            kept.append(line)
        if skipping and keyword == ".ends":
            skipping = None
    if skipping:
        raise spice.SimulationError(f"subcircuit {skipping} has no .ends")
    return "\n".join(kept) + "\n"


def metered_core(core_text):
    """pll_core with each instance's vdd terminal behind a zero-volt meter of its own.

    Every element of the core other than an instance must stay off vdd, so that the meters
    carry the whole supply current of the core.
    """
    lines, inside, metered = [], False, []
    for line in core_text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "pll_core":
            inside = True
        elif keyword == ".ends":
            inside = False
        if not inside or not words or keyword.startswith("*") or keyword == ".subckt":
            lines.append(line)
            continue
        if keyword.startswith("+"):
            raise spice.SimulationError(f"pll_core: continuation lines are not read: {line.strip()}")
        nodes = [word.lower() for word in words[1:]]
        if not keyword.startswith("x"):
            if "vdd" in nodes:
                raise spice.SimulationError(f"pll_core: {words[0]} is on vdd outside every block")
            lines.append(line)
            continue
        instance = keyword[1:]
        if instance not in METERED_BLOCKS:
            raise spice.SimulationError(f"pll_core: instance {words[0]} belongs to no block")
        if "vdd" not in nodes[:-1]:
            raise spice.SimulationError(f"pll_core: instance {words[0]} has no vdd terminal")
        terminal = f"vdd_{instance}"
        lines.append(" ".join([words[0]] + [terminal if node == "vdd" else word
                                            for node, word in zip(nodes[:-1], words[1:-1])] + [words[-1]]))
        lines.append(f"Vmeter_{instance} vdd {terminal} 0")
        metered.append(instance)
    missing = set(METERED_BLOCKS) - set(metered)
    if missing:
        raise spice.SimulationError("pll_core lacks instances " + ", ".join(sorted(missing)))
    return "\n".join(lines) + "\n"


def meter_vector(instance):
    return f"i(v.xcore.vmeter_{instance})"


def block_powers(data, window, vdd):
    """Mean power drawn by each block over the window in mW, the coil counted with the oscillator."""
    time = spice.column(data, "time")
    powers = dict.fromkeys(POWER_BLOCKS, 0.0)
    for instance, block in METERED_BLOCKS.items():
        powers[block] += cycle_mean(time, spice.column(data, meter_vector(instance)), *window) * vdd * 1e3
    return powers


def check_power_sum(powers, total_mw):
    """Fails unless the blocks' powers add up to the supply's within POWER_TOLERANCE."""
    missing = set(POWER_BLOCKS) - set(powers)
    if missing:
        raise measure.MeasurementError("no power for " + ", ".join(sorted(missing)))
    summed = sum(powers.values())
    if not abs(summed - total_mw) <= POWER_TOLERANCE * abs(total_mw):
        raise measure.MeasurementError(f"the blocks draw {summed:.4g} mW and the supply {total_mw:.4g} mW")


def model_includes(env, behavioural, workdir):
    root = Path(env["root"])
    lines = []
    if env.get("header"):
        lines.append(f".include {env['header']}")
        netlist = Path(env["netlist"]).read_text()
        if behavioural:
            netlist = strip_subcircuits(netlist, behavioural)
        cells = Path(workdir).resolve() / "cells.spice"
        cells.write_text(netlist)
        lines.append(f".include {cells}")
    else:
        lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
        lines += [f".lib {lib} {env['process']}", f".temp {env['temp']}", f".param vdd={env['vdd']}"]
    if behavioural:
        lines.append(f".include {root / 'spice/behavioural/digital.spice'}")
        lines += [f".include {root / 'spice/behavioural' / (cell + '.spice')}" for cell in sorted(behavioural)]
    lines.append(f".include {root / 'spice/coil.spice'}")
    core = Path(workdir).resolve() / METERED_CORE
    core.write_text(metered_core((root / "spice/pll_core.spice").read_text()))
    lines.append(f".include {core}")
    return "\n".join(lines)


def setup(includes, start, ref_delay, t_stop, gates=True, rest_vectors=()):
    """The include of benches/loop.sp: corner, cells, codes, start values and the reference's delay.

    gates adds guesses at the transistor oscillator's varactor gates, which the behavioural one lacks.
    start["rest"], where given, holds starting levels of oscillator nodes in place of the guesses.
    rest_vectors are the nodes that the deck writes for the start's rest.
    """
    text = (f"* rimtank loop, band {start['band']}, ptrim {start['ptrim']}\n{includes}\n"
            f".param band={start['band']} ptrim={start['ptrim']} vti_start={start['vti']:.5f} "
            f"vtp_start={start.get('vtp', VP0_GUESS):.5f} vb_guess={start.get('vb', VB_GUESS):.5f}\n"
            f".param ref_delay={ref_delay:.6e} tstop={t_stop:.6e}\n")
    if gates:
        vb = start.get("vb", VB_GUESS)
        levels = start.get("rest", {})
        guesses = [f"{vector}={vb + shift:.5f}" for vector, shift in
                   ((f"v(xcore.xvco.{gate})", shift) for gate, shift in VARACTOR_GATES.items()) if vector not in levels]
        if guesses:
            text += ".nodeset " + " ".join(guesses) + "\n"
        if levels:
            text += ".ic " + " ".join(f"{vector}={level:.6f}" for vector, level in levels.items()) + "\n"
    if rest_vectors:
        text += f".control\nset rest_vectors = ( {' '.join(rest_vectors)} )\n.endc\n"
    return text


def run_deck(setup_text, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / SETUP).write_text(setup_text)
    for stale in (REST_DATA, POWER_DATA):
        (folder / stale).unlink(missing_ok=True)
    spice.run(DECK.read_text(), "loop", folder)
    return spice.read_wrdata(folder / "loop.dat")


def power_data(folder):
    return spice.read_wrdata(Path(folder) / POWER_DATA)


def edges(data, vdd):
    time = spice.column(data, "time")
    ref = measure.crossings(time, spice.column(data, "v(xcore.refo)"), vdd / 2, "rise")
    fb = measure.crossings(time, spice.column(data, "v(fb)"), vdd / 2, "rise")
    return ref, fb


def buffer_delay(refo, source_delay):
    """Delay from the reference source's edges to refo, the PFD's input."""
    if refo.size < 2:
        raise measure.MeasurementError("the reference buffer gave fewer than two edges")
    lags = (refo - source_delay) % REF_PERIOD
    # spread about the first lag, so a delay near a whole period does not wrap
    spread = (lags - lags[0] + REF_PERIOD / 2) % REF_PERIOD - REF_PERIOD / 2
    if np.ptp(spread) > 0.05 * REF_PERIOD:
        raise measure.MeasurementError("the reference buffer's delay is not steady")
    return float((lags[0] + np.median(spread)) % REF_PERIOD)


def reference_delay(fb, refbuf_delay):
    """Delay of the reference source that puts fb PHASE_STEP behind refo at the first edge after the enable.

    fb edges of the open-loop prerun are carried forward at their own period, so the
    oscillator's offset from 2.5 GHz does not add to the step.
    """
    if fb.size < 2:
        raise measure.MeasurementError("the divider gave fewer than two edges before the enable")
    period = fb[-1] - fb[-2]
    if abs(period - REF_PERIOD) > 0.1 * REF_PERIOD:
        raise measure.MeasurementError(f"the divider's period is {period * 1e9:.3f} ns before the enable")
    cycles = np.floor((ENABLE_TIME + PHASE_STEP - fb[-1]) / period) + 1
    first_refo = fb[-1] + cycles * period - PHASE_STEP
    return (first_refo - refbuf_delay) % REF_PERIOD


def cycle_mean(time, values, start, stop):
    """Mean of a waveform from start to stop, by the trapezoid rule."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def behavioural_preset(band=4):
    """Band and vti for 2.5 GHz on the behavioural oscillator's own equation."""
    vco = BEHAVIOURAL_VCO
    offset = vco["band_step"] * (band - 3.5) + vco["f_center"] - 2.5e9
    return {"band": band, "vti": 0.85 - offset / vco["kvi"], "ptrim": PTRIM, "kvi": vco["kvi"],
            "source": "behavioural preset"}


def sweep_preset(env):
    from benches import vco

    table = vco.sweep(env)
    band, vti = vco.pick(table, 2.5e9)
    low, high = vco.WINDOW
    kvi = (table[(band, high)] - table[(band, low)]) / (high - low)
    return {"band": int(band), "vti": float(vti), "ptrim": PTRIM, "kvi": kvi, "source": "oscillator sweep"}


def load_model():
    """benches.model, or None on a revision whose model has no phase step yet."""
    try:
        model = importlib.import_module("benches.model")
    except ModuleNotFoundError as error:
        if error.name != "benches.model":
            raise
        return None
    return model if hasattr(model, "phase_step") else None


def model_response(model, env, fits, started, workdir, cycles=CYCLES):
    """Start of the transistor loop from the model's cold start, and the model's own phase step.

    The transistors start from the band, ptrim and final vti of the cold start with the RTL, and
    the model steps from rest in the same band and ptrim.
    """
    band, vti = int(started["band"]), float(started["vti"])
    # one cycle more, so the last reference edge's feedback edge falls inside the model's run
    ref, fb, _ = model.phase_step(env, fits, started, workdir, step=PHASE_STEP, cycles=cycles + 1)
    kvi = (model.frequency(fits, band, vti + 0.01, fits["vp0"]) - model.frequency(fits, band, vti - 0.01, fits["vp0"])) / 0.02
    # vtp leaves Vp0 for its lock level within a few ns of the enable, while its gates hold their charge
    vp0 = fits["vp0"]
    kvp = (model.frequency(fits, band, vti, vp0 + 0.01) - model.frequency(fits, band, vti, vp0 - 0.01)) / 0.02
    kvp_fast = kvp * model.gate_models(fits)["vtp"].share
    start = {"band": band, "ptrim": int(started["ptrim"]), "vti": vti, "vtp": float(vp0),
             "vb": float(fits["vb"]), "kvi": kvi, "vtp_shift": float(started["vtp_shift"]),
             "target_hz": TARGET_HZ - kvp_fast * started["vtp_shift"], "source": "model cold start with the RTL"}
    ref = np.asarray(ref, dtype=float)
    ref = ref[ref > model.ENABLE_TIME][:cycles]
    if ref.size < cycles:
        raise measure.MeasurementError(f"the model gave {ref.size} reference edges after the enable, not {cycles}")
    return start, measure.step_response(ref, fb, model.ENABLE_TIME)


def vco_node(node, ports):
    """Vector of a node of the oscillator cell as the loop deck names it."""
    return f"v(xcore.{node})" if node in ports else f"v(xcore.xvco.{node})"


def rest_nodes(network, ports):
    """Each varactor gate's vector with its bias node's, from model.gate_network's map."""
    return {vco_node(gate, ports): vco_node(entry["bias"], ports) for gate, entry in sorted(network.items())}


def rest_vectors(nodes):
    return list(dict.fromkeys(["v(xcore.xlpf.vp0)", *nodes, *nodes.values()]))


def divided_period(fb):
    """Mean period of fb over the prerun's last PERIODS periods, checked against the reference's."""
    if fb.size < PERIODS + 1:
        raise measure.MeasurementError(f"the divider gave {fb.size} edges before the enable, "
                                       f"fewer than {PERIODS + 1}")
    period = float(fb[-1] - fb[-1 - PERIODS]) / PERIODS
    if abs(period - REF_PERIOD) > 0.1 * REF_PERIOD:
        raise measure.MeasurementError(f"the divider's period is {period * 1e9:.3f} ns before the enable")
    return period


def rest_state(data, window, nodes):
    """Mean of Vp0, each gate's start and mean offset from its bias node over the window, and the bias nodes' starts.

    Over a prerun a gate keeps most of its charge, so the swing's rectified offset shows on its mean.
    At rest the gate's resistor carries no current and the mean equals the bias node's.
    """
    time = spice.column(data, "time")
    state = {"vp0": cycle_mean(time, spice.column(data, "v(xcore.xlpf.vp0)"), *window), "gates": {}, "bias": {}}
    for gate, bias in nodes.items():
        gate_wave, bias_wave = spice.column(data, gate), spice.column(data, bias)
        state["gates"][gate] = (float(gate_wave[0]), cycle_mean(time, gate_wave - bias_wave, *window))
        state["bias"][bias] = float(bias_wave[0])
    return state


def corrected_start(start, period, state):
    """The start moved towards rest: vti by the period's error through Kvi, vtp to Vp0, each gate against its offset.

    The bias nodes keep the levels of the first prerun, which had no gate held off its bias, since vb
    is filtered through 434 kohm and would take the gates' starting currents for its own level.
    """
    corrected = dict(start)
    corrected["vti"] = start["vti"] + (start.get("target_hz", TARGET_HZ) - 16 / period) / start["kvi"]
    corrected["vtp"] = state["vp0"]
    rest = dict(start.get("rest", {}))
    for bias, level in state["bias"].items():
        rest.setdefault(bias, level)
    rest.update({gate: level - offset for gate, (level, offset) in state["gates"].items()})
    corrected["rest"] = rest
    return corrected


def at_rest(start, period, state):
    """Whether the prerun ran at the start's target, with vtp at Vp0 and every gate at its bias."""
    target = 16 / start.get("target_hz", TARGET_HZ)
    return (abs(period / target - 1) <= REST_TOLERANCE and abs(start.get("vtp", VP0_GUESS) - state["vp0"]) <= GATE_TOLERANCE
            and all(abs(offset) <= GATE_TOLERANCE for _, offset in state["gates"].values()))


def open_loop_run(setup_text, workdir, name="prerun", options=None):
    """An open-loop run up to the enable, and the options that its operating point needed.

    Where gmin stepping drives the kit varactor's cosh out of range, the error voids the run even
    though source stepping then finds the point, so the deck runs again with source stepping alone.
    Options already found are used at once.
    """
    workdir = Path(workdir)
    if options is not None:
        return run_deck(setup_text + options, workdir / name), options
    try:
        return run_deck(setup_text, workdir / name), ""
    except spice.SimulationError as error:
        if "out of range for cosh" not in str(error):
            raise
    print("loop: gmin stepping left the varactor model's range, so the operating point is found "
          "by source stepping alone", file=sys.stderr)
    return run_deck(setup_text + SOURCE_STEPPING, workdir / f"{name}_source"), SOURCE_STEPPING


def settle_start(includes, start, workdir, vdd, gates, nodes):
    """Open-loop preruns that move the start to rest, with the last prerun's data, options and period."""
    vectors = rest_vectors(nodes)
    options = None
    for attempt in range(1, PRERUNS + 1):
        name = f"prerun_{attempt}"
        data, options = open_loop_run(setup(includes, start, PRERUN_DELAY, ENABLE_TIME, gates, vectors), workdir,
                                      name, options)
        folder = Path(workdir) / (name + ("_source" if options else ""))
        _, fb = edges(data, vdd)
        period = divided_period(fb)
        state = rest_state(spice.read_wrdata(folder / REST_DATA), (fb[-1 - PERIODS], fb[-1]), nodes)
        if at_rest(start, period, state):
            # The preruns end up to about 50 ppm off their aim, which the closed loop would take out of vti
            # (about 1 mV at fast), so the step starts with vti moved by that last error through Kvi.
            # The gates and vtp keep the prerun's start, since they alone moved the period by up to 1000 ppm.
            start = dict(start, vti=corrected_start(start, period, state)["vti"])
            return start, data, options, period, attempt
        start = corrected_start(start, period, state)
    raise measure.MeasurementError(f"the oscillator is still {(period / REF_PERIOD - 1) * 1e6:.0f} ppm off 2.5 GHz, "
                                   f"or its gates off rest, after {PRERUNS} preruns")


def transistor_step(env, behavioural, start, workdir, cycles=CYCLES, network=None):
    """Phase step on the loop deck from rest near the start codes, and its figures.

    network: model.gate_network's map of the oscillator's varactor gates, whose charge is set to rest.
    """
    workdir = Path(workdir)
    includes = model_includes(env, behavioural, workdir)
    vdd = env["vdd"]
    gates = "vco" not in behavioural
    ports = spice.subcircuit(Path(env["netlist"]).read_text(), "vco")[0] if gates and network else []
    nodes = rest_nodes(network, ports) if gates and network else {}

    # open-loop preruns up to the enable move the start to rest and place the reference edge
    start, data, options, period, preruns = settle_start(includes, start, workdir, vdd, gates, nodes)
    refo, fb = edges(data, vdd)
    ref_delay = reference_delay(fb, buffer_delay(refo, PRERUN_DELAY))

    # half a period past the last reference edge, so its feedback edge is in the run
    t_stop = ENABLE_TIME + (cycles + 0.5) * REF_PERIOD
    data = run_deck(setup(includes, start, ref_delay, t_stop, gates, rest_vectors(nodes)) + options, workdir / "step")
    ref, fb = edges(data, vdd)
    ref = ref[ref > ENABLE_TIME][:cycles]
    if ref.size < cycles:
        raise measure.MeasurementError(f"{ref.size} reference edges after the enable, not {cycles}")
    times, errors = measure.step_response(ref, fb, ENABLE_TIME)
    np.savetxt(workdir / "phase_error.txt", np.column_stack([times, errors]), header="time error")

    # after a pure phase step vti comes back to its start, so a drift shows a start off frequency
    time = spice.column(data, "time")
    vti = spice.column(data, "v(xcore.vti)")
    last = (ref[-FINAL_CYCLES - 1], ref[-1])
    power_mw = -cycle_mean(time, spice.column(data, "i(vdd)"), *last) * vdd * 1e3

    # behavioural blocks draw next to nothing from vdd, so only the transistor loop is split by block.
    # The blocks fall short of power_mw by the bench's load inverter on clk_out, which is outside the core.
    blocks = {}
    if not behavioural:
        blocks = block_powers(power_data(workdir / "step"), last, vdd)
        check_power_sum(blocks, power_mw)
    return {
        "response": (times, errors),
        "residual_ps": measure.residual(ref, fb, FINAL_CYCLES) * 1e12,
        "power_mw": power_mw,
        "block_power_mw": blocks,
        # vti carries the carrier's ripple, so both ends are cycle means
        "vti_drift_mv": (cycle_mean(time, vti, *last) - cycle_mean(time, vti, ENABLE_TIME - REF_PERIOD, ENABLE_TIME)) * 1e3,
        "start_offset_ppm": (period / REF_PERIOD - 1) * 1e6,
        "start_target_ppm": (TARGET_HZ / start.get("target_hz", TARGET_HZ) - 1) * 1e6,
        "preruns": preruns,
        "vti_start_v": start["vti"],
        "first_error_ps": errors[0] * 1e12,
        "vtp_end_v": cycle_mean(time, spice.column(data, "v(xcore.vtp)"), *last),
    }


def step_figures(response):
    """Overshoot and settling of a phase step, both about the point where the loop comes to rest.

    The transistor loop rests at the integral pump's static offset, and the model at the
    same offset through its PFD, so zero error is not the final value of either. Both start
    at rest and run for the same number of cycles, so the mean of their last cycles is their rest.
    """
    times, errors = response
    rest = measure.rest_point(errors, FINAL_CYCLES)
    about_rest = np.asarray(errors, dtype=float) - rest
    return {
        "peak_ps": measure.overshoot(times, about_rest, SETTLING_BAND, FINAL_CYCLES) * 1e12,
        "settling_us": measure.step_settling(times, about_rest, SETTLING_BAND, FINAL_CYCLES) * 1e6,
        "rest_ps": rest * 1e12,
    }


def figures(env, behavioural, start, predicted, workdir, cycles=CYCLES, network=None):
    """Transistor loop from start, against the model's response where one is given.

    Returns (name, value, run) in printing order, run naming the view that gave the figure.
    """
    view = "behavioural" if behavioural == set(CELLS) else "mixed" if behavioural else "schematic"
    result = transistor_step(env, behavioural, start, workdir, cycles, network)
    names = ("residual_ps", "power_mw", "vti_drift_mv", "start_offset_ppm", "start_target_ppm", "preruns",
             "first_error_ps")
    listed = [(name, result[name], view) for name in names]
    listed += [(f"power_{block}_mw", value, view) for block, value in result["block_power_mw"].items()]
    listed += [(name, start[name], start["source"]) for name in ("band", "ptrim")]
    listed += [("vti_chosen_v", start["vti"], start["source"]), ("vti_start_v", result["vti_start_v"], view),
               ("vtp_end_v", result["vtp_end_v"], view)]
    if "vtp_shift" in start:
        listed.append(("vtp_shift_mv", start["vtp_shift"] * 1e3, "pump deck"))
    # a step that cannot be measured leaves the agreement rows without a figure, and the lock rows stand
    try:
        measured = step_figures(result["response"])
    except measure.MeasurementError as error:
        print(f"loop: the transistors' phase step: {error}", file=sys.stderr)
        return listed
    listed += [(f"{view}_{name}", value, view) for name, value in measured.items()]
    if predicted is None:
        return listed

    # an unsettled model leaves the agreement rows without a figure, and the transistor rows stand
    try:
        model = step_figures(predicted)
    except measure.MeasurementError as error:
        print(f"loop: the model's phase step: {error}", file=sys.stderr)
        return listed
    listed += [(f"model_{name}", value, "model") for name, value in model.items()]
    comparison = "model against schematic"
    listed.append(("peak_error_pct", measure.agreement_pct(model["peak_ps"], measured["peak_ps"]), comparison))
    listed.append(("settling_error_pct", measure.agreement_pct(model["settling_us"], measured["settling_us"]),
                   comparison))
    return listed


def report(listed):
    for name, value, run in listed:
        print(f"{name} = {value:.6g} ({run})")


def behavioural_cells(text):
    """Cells named in a comma-separated list, or every cell for all."""
    cells = set(CELLS) if text == "all" else {cell for cell in text.split(",") if cell}
    unknown = cells - set(CELLS)
    if unknown:
        raise ValueError("unknown cells: " + ", ".join(sorted(unknown)))
    return cells


def bench(env, behavioural, workdir, cycles=CYCLES, fits=None, started=None):
    """Start codes from the model's cold start, or where it cannot serve from a preset, then the transistor loop.

    started: the cold start's codes and final vti, with fits carrying the PFD offset at that vti,
    where the caller has run it already.
    """
    model = None if "vco" in behavioural else load_model()
    predicted = None
    network = None
    if "vco" in behavioural:
        start = behavioural_preset()
    elif model:
        if fits is None:
            fits = model.fit(env, workdir, time_step=TIME_STEP)
        if started is None:
            started, fits = model.loop_start(fits, workdir)
        start, predicted = model_response(model, env, fits, started, workdir, cycles)
        network = model.gate_network(Path(env["netlist"]).read_text())
    else:
        start = sweep_preset(env)

    # the comparison is made only on the whole transistor loop
    return figures(env, behavioural, start, None if behavioural else predicted, workdir, cycles, network)


def pure_step(listed):
    """Fails when vti drifted over the run, since the step then carried a frequency error."""
    drifts = [value for name, value, _ in listed if name == "vti_drift_mv"]
    if len(drifts) != 1:
        raise measure.MeasurementError("the run gave no vti drift")
    if not abs(drifts[0]) <= DRIFT_LIMIT_MV:
        raise measure.MeasurementError(f"vti drifted {drifts[0]:.2f} mV over the run, more than "
                                       f"{DRIFT_LIMIT_MV:g} mV, so the step did not start at rest")


def after_model(env, fits, workdir, cycles=CYCLES):
    """The loop bench's part after the model's fits at the same corner."""
    behavioural = behavioural_cells(os.environ.get("RIMTANK_BEHAVIOURAL", ""))
    listed = bench(env, behavioural, workdir, cycles, fits)
    report(listed)
    try:
        pure_step(listed)
    except measure.MeasurementError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase step of the closed loop on transistors, against the model")
    parser.add_argument("--behavioural", default=os.environ.get("RIMTANK_BEHAVIOURAL", ""),
                        help="comma-separated cells to replace by their behavioural models, or all")
    parser.add_argument("--corner", help="run outside signoff at this process (behavioural blocks only)")
    parser.add_argument("--workdir", default="build/loop")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles after the enable")
    args = parser.parse_args(argv)

    try:
        behavioural = behavioural_cells(args.behavioural)
    except ValueError as error:
        parser.error(str(error))

    if args.corner:
        if behavioural != set(CELLS):
            parser.error("outside signoff every block must be behavioural")
        corners = {"tt": (1.8, 27.0), "ss": (1.71, 125.0), "ff": (1.89, -40.0)}
        vdd, temp = corners[args.corner]
        env = {"root": os.getcwd(), "process": args.corner, "vdd": vdd, "temp": temp}
        workdir = Path(args.workdir)
    else:
        env = spice.signoff_env()
        workdir = Path(env["dir"])
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        listed = bench(env, behavioural, workdir, args.cycles)
        report(listed)
        pure_step(listed)
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
