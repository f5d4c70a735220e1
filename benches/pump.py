import os
import sys
from pathlib import Path

import numpy as np

from benches import stimulus, vco
from rimtank import measure, spice

BENCHES = Path(__file__).resolve().parent
STANDARD_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# the plain decks repeat the run times, levels and steps below, and the bench's tests check that they agree
REF_PERIOD = 6.4e-9
EDGE = 80e-12
MAX_STEP = 50e-12
# the alignment deck's plain reference, and the divider clock of every deck that runs one
CLOCK_START = 4e-9
ALIGN_STOP = CLOCK_START + 4 * REF_PERIOD
DIV_START = 3e-9
DIV_PERIOD = 800e-12

MIDDLE = 0.85
WINDOW = (0.35, 1.35)
VB_CEILING = 1.6
VB_GUESS = MIDDLE + 0.3
LOCK_CODE = 16
TRIM_CODE = 3
BAND = 4

# The dc currents are read at the window's ends and middle alone. Every point of the sweep needs gmin
# stepping whatever its step, so the sweep takes those three points (at tt, 18 s against 70 s for
# steps of 0.1 V).
DC_STEP = (WINDOW[1] - WINDOW[0]) / 2
SWEEP_TOLERANCE = 1e-3

# fb delay behind refo of each reference cycle in the charge runs
SMALL_OFFSET = 20e-12
LARGE_OFFSET = 200e-12
# the proportional pump's dump node takes about five cycles to leave its operating point
SETTLING_CYCLES = 5
SCHEDULE = (0.0,) * SETTLING_CYCLES + (-SMALL_OFFSET, SMALL_OFFSET, LARGE_OFFSET, -LARGE_OFFSET)
# the last settling cycle is the zero-delay measurement
ZERO_CYCLE = SETTLING_CYCLES - 1
GAIN_OFFSETS = (SMALL_OFFSET, LARGE_OFFSET, -SMALL_OFFSET, -LARGE_OFFSET)
# the scheduled cycles start on fb's first edge, after DIV_START, and the next edge falls after the stop
CHARGE_STOP = DIV_START + len(SCHEDULE) * REF_PERIOD
# The static runs find the integral pump's zero alone, and that pump settles within one cycle of its
# operating point, so they settle for two cycles and skip the gains' long settling. In a mismatch
# sample at slow its net charge held its slope against the delay within 3% from -200 to +200 ps, so
# one delay either side of zero, beyond the limit's 50 ps, brackets the zero.
STATIC_SETTLING_CYCLES = 2
STATIC_OFFSET = 100e-12
STATIC_SCHEDULE = (0.0,) * STATIC_SETTLING_CYCLES + (-STATIC_OFFSET, STATIC_OFFSET)
STATIC_STOP = DIV_START + len(STATIC_SCHEDULE) * REF_PERIOD
# each kind of held-output run: its schedule, its zero-delay cycle and its files
RUNS = {"charge": (SCHEDULE, ZERO_CYCLE, "charge{}.txt"),
        "static": (STATIC_SCHEDULE, STATIC_SETTLING_CYCLES - 1, "static{}.txt")}
# The charge runs hold both outputs, so the oscillator's port loads there only close the circuit,
# and the gain bench, which runs no oscillator deck, gives them these values.
HELD_LOADS = {"vtp": 0.9e-12, "vti": 0.8e-12}
# the middle level first, since the static error is taken there
CHARGE_LEVELS = (MIDDLE, WINDOW[0], WINDOW[1])
METERS = {"int": "i(vint_meter)", "prop": "i(vprop_meter)"}
DIRECTIONS = {"up": 1.0, "dn": -1.0}

# largest distance of a measured fb delay from its placed value
ALIGN_LIMIT = 10e-12
# fb's settled period against the reference period
PERIOD_TOLERANCE = 1e-12

# the tone over the last 4 periods of 10 reads within 0.6 dB of 8 periods of 16 at every corner
SPUR_CYCLES = 10
SPUR_PERIODS = 4
SPUR_STOP = DIV_START + SPUR_CYCLES * REF_PERIOD
FORCE_TIME = 120e-9

# The swing settles in 4 ns. 5 to 14 ns gives the gains within 2% of 10 to 24 ns, and 5 to 10 ns
# within 1.1% of 5 to 14 ns over the 114 runs of this bench at the corners, the crossings and their
# mismatch samples, so the step runs last 10 ns and the ramp run, which needs room for both ramps, 14 ns.
VCO_RUN = 10e-9
RAMP_RUN = 14e-9
VCO_SETTLE = 5e-9
TARGET = 2.5e9
# steps from the loop filter's own Vp0 and Vi0
VCO_POINTS = (("vtp", -0.05), ("vtp", 0.05), ("vti", -0.05), ("vti", 0.05))
RAMPS = {"vtp": (6e-9, 8e-9), "vti": (10e-9, 12e-9)}
RAMP_LEVELS = (-0.05, 0.05)
RAMP_MARGIN = 1e-9


def clock_pwl(rises, vdd, t_stop):
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    points.append((t_stop, 0.0))
    return pwl(points)


def pwl(points):
    return " ".join(f"{time:.6e} {level:.4g}" for time, level in points)


# gate levels guessed when no cell operating point is given
GATE_GUESSES = stimulus.gate_guesses(VB_GUESS)


def setup_text(env, lines):
    return spice.header_lines(env) + "\n".join(lines) + "\n"


def vco_setup(env, nodesets=GATE_GUESSES):
    """Setup include of pump_vco.sp: the corner with the coil, the band, and the starting point."""
    coil = Path(env["root"]) / "spice" / "coil.spice"
    return setup_text(env, [f".include {coil}", f".param band={BAND}", nodesets])


def standard_cells():
    """The kit's standard-cell netlist, which holds the drive's clock buffers."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise spice.SimulationError("PDK_ROOT is not set, so the kit's standard cells cannot be found")
    path = Path(root) / STANDARD_CELLS
    if not path.is_file():
        raise spice.SimulationError(f"no standard-cell netlist at {path}")
    return path


def drive_setup(env, loads=None, code=LOCK_CODE, ref_rises=(), t_stop=None):
    """Setup include of a deck that holds pump_drive.spice, with one placed reference edge for each rise.

    loads, the oscillator's port loads, and the code go to the decks that also hold pump_circuit.spice.
    """
    lines = [f".include {standard_cells()}"]
    if loads is not None:
        lines += [f".param ptrim={code}", f".param load_vtp={loads['vtp']:.4e} load_vti={loads['vti']:.4e}"]
    if len(ref_rises):
        lines.append(f"Vref ref_source 0 pwl({clock_pwl(ref_rises, env['vdd'], t_stop)})")
    return setup_text(env, lines)


def placed_rises(aligned, delays):
    """Rises of the reference source that put fb each delay behind refo, one a cycle of fb from DIV_START on.

    aligned: a settled fb edge and refo's delay behind the source's crossing, as alignment returns them.
    """
    fb_edge, refo_delay = aligned
    first = fb_edge - np.floor((fb_edge - DIV_START) / REF_PERIOD) * REF_PERIOD
    fb = first + REF_PERIOD * np.arange(len(delays))
    # the source crosses vdd/2 halfway up its edge
    rises = fb - np.asarray(delays, dtype=float) - refo_delay - EDGE / 2
    if not rises[0] > 0:
        raise measure.MeasurementError(f"fb's first edge at {first * 1e9:.3f} ns leaves no time for a reference edge")
    return rises


def static_setup(env, loads, aligned):
    return drive_setup(env, loads, LOCK_CODE, placed_rises(aligned, STATIC_SCHEDULE), STATIC_STOP)


def charge_setup(env, loads, aligned):
    return drive_setup(env, loads, LOCK_CODE, placed_rises(aligned, SCHEDULE), CHARGE_STOP)


def spur_setup(env, loads, aligned, offset):
    return drive_setup(env, loads, LOCK_CODE, placed_rises(aligned, [offset] * SPUR_CYCLES), SPUR_STOP)


def force_setup(env, loads):
    return drive_setup(env, loads, TRIM_CODE)


def run_deck(deck, setup, workdir, name=None):
    """Run the plain deck benches/DECK.sp in workdir with its setup include."""
    return spice.run_with_setup(BENCHES / f"{deck}.sp", setup, workdir, name or deck)


def charge_file(index, kind="charge"):
    return RUNS[kind][2].format(index)


def point_frequencies(work):
    frequencies = []
    for index in range(len(VCO_POINTS)):
        wave = spice.read_wrdata(Path(work) / f"vco{index}.txt")
        swing = spice.column(wave, "v(outp)") - spice.column(wave, "v(outn)")
        frequencies.append(measure.frequency(spice.column(wave, "time"), swing, 0.0, VCO_SETTLE))
    return frequencies


def vco_results(work):
    frequencies = point_frequencies(work)
    kvp = (frequencies[1] - frequencies[0]) / (VCO_POINTS[1][1] - VCO_POINTS[0][1])
    kvi = (frequencies[3] - frequencies[2]) / (VCO_POINTS[3][1] - VCO_POINTS[2][1])

    ramp = spice.read_wrdata(work / "ramp.txt")
    t = spice.column(ramp, "time")
    edges = measure.crossings(t, spice.column(ramp, "v(outp)") - spice.column(ramp, "v(outn)"), 0.0, "rise")
    loads = {}
    for node, (start, stop) in RAMPS.items():
        # whole oscillator periods, so the port's ripple current integrates to nothing
        first = edges[edges >= start - RAMP_MARGIN]
        last = edges[edges <= stop + RAMP_MARGIN]
        if first.size == 0 or last.size == 0 or last[-1] <= first[0]:
            raise measure.MeasurementError(f"no oscillation around the {node} ramp")
        if first[0] > start or last[-1] < stop:
            raise measure.MeasurementError(
                f"oscillation from {first[0] * 1e9:.2f} to {last[-1] * 1e9:.2f} ns does not span the {node} ramp")
        current = spice.column(ramp, f"i(v{node})")
        drawn = np.concatenate([[0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)])
        # the source's current runs into its positive node, so the port draws the negative of it
        charge = -(np.interp(last[-1], t, drawn) - np.interp(first[0], t, drawn))
        # the filter's reference sags as the port draws charge, so the step is taken from the port itself
        voltage = spice.column(ramp, f"v({node})")
        step = np.interp(last[-1], t, voltage) - np.interp(first[0], t, voltage)
        if not step > (RAMP_LEVELS[1] - RAMP_LEVELS[0]) / 2:
            raise measure.MeasurementError(f"{node} moved {step * 1e3:.1f} mV over its ramp")
        loads[node] = charge / step
        if not loads[node] > 0:
            raise measure.MeasurementError(f"{node} load is not a capacitance: {loads[node]:.3e} F")
    return kvp, kvi, loads


def references(work):
    """Vp0, Vi0 and vb from the loop filter at the oscillator deck's operating point."""
    data = spice.read_wrdata(Path(work) / "references.txt")
    values = {}
    # vb sits above the window, about 0.3 V over its middle
    for name, vector, low, high in (("vp0", "v(vtp_filter)", *WINDOW), ("vi0", "v(vti_filter)", *WINDOW),
                                    ("vb", "v(vb)", MIDDLE, VB_CEILING)):
        column = spice.column(data, vector)
        if column.size != 1:
            raise measure.MeasurementError(f"{vector}: {column.size} operating points, not one")
        values[name] = float(column[0])
        if not low <= values[name] <= high:
            raise measure.MeasurementError(f"{name} of {values[name]:.3f} V is not a working reference")
    return values


def lock_vti(work, vi0):
    """vti at which the oscillator's band runs at TARGET, on the line through the two vti points about Vi0."""
    frequencies = point_frequencies(work)
    (_, low_step), (_, high_step) = VCO_POINTS[2], VCO_POINTS[3]
    low, high = frequencies[2], frequencies[3]
    if not high > low:
        raise measure.MeasurementError("frequency does not rise with vti")
    vti = vi0 + low_step + (TARGET - low) * (high_step - low_step) / (high - low)
    if not WINDOW[0] <= vti <= WINDOW[1]:
        raise measure.MeasurementError(f"the lock vti of {vti:.3f} V lies outside the window")
    return float(vti)


def offset_at(offsets, vti):
    """Static offset at vti, linear between the charge levels and held beyond them.

    offsets: {level in V: fb delay in s at which the integral pump's net charge a cycle is zero}.
    """
    levels = sorted(offsets)
    values = [offsets[level] for level in levels]
    if len(levels) < 2 or not np.all(np.isfinite(values)) or not np.isfinite(vti):
        raise measure.MeasurementError("the static offset needs two finite levels and a finite vti")
    return float(np.interp(vti, levels, values))


def check_time(t, values):
    if t.shape != values.shape or t.size < 2:
        raise measure.MeasurementError("time and value must be equal vectors of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(values))):
        raise measure.MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise measure.MeasurementError("time runs backwards")


def check_stop(t, stop, name):
    # a run that ends early would measure fewer edges or a shorter tone
    if t[-1] < stop - MAX_STEP:
        raise measure.MeasurementError(f"the {name} run ends at {t[-1] * 1e9:.2f} ns, not {stop * 1e9:.2f} ns")


def alignment(work, vdd):
    """A settled fb edge and refo's delay behind the reference source, both at vdd/2, from the alignment run."""
    wave = spice.read_wrdata(Path(work) / "align.txt")
    t = spice.column(wave, "time")
    check_stop(t, ALIGN_STOP, "alignment")
    level = vdd / 2
    source = measure.crossings(t, spice.column(wave, "v(ref_source)"), level, "rise")
    refo = measure.crossings(t, spice.column(wave, "v(refo)"), level, "rise")
    fb = measure.crossings(t, spice.column(wave, "v(fb)"), level, "rise")

    if fb.size < 3:
        raise measure.MeasurementError(f"only {fb.size} fb edges in the alignment run")
    periods = np.diff(fb[-3:])
    if np.any(np.abs(periods - REF_PERIOD) > PERIOD_TOLERANCE):
        raise measure.MeasurementError("fb's last periods of " + ", ".join(f"{period * 1e9:.4f}" for period in periods)
                                       + " ns are not the reference period")

    if source.size == 0:
        raise measure.MeasurementError("the reference source has no edge in the alignment run")
    later = refo[refo > source[-1]]
    if later.size == 0 or later[0] - source[-1] > REF_PERIOD / 2:
        raise measure.MeasurementError("refo does not follow the reference source's last edge")
    return float(fb[-1]), float(later[0] - source[-1])


def window(t, start, stop, points):
    # a run that stops inside the window would give part of it
    if t[0] > start or t[-1] < stop:
        raise measure.MeasurementError(f"the run covers {t[0] * 1e9:.2f} to {t[-1] * 1e9:.2f} ns, "
                                       f"not the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < points:
        raise measure.MeasurementError(f"too few points from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return inside


def cycle_delays(wave, vdd, cycles):
    """refo's rising edge of every placed cycle, and fb's delay behind it, both crossing vdd/2."""
    t = spice.column(wave, "time")
    refo = measure.crossings(t, spice.column(wave, "v(refo)"), vdd / 2, "rise")
    fb = measure.crossings(t, spice.column(wave, "v(fb)"), vdd / 2, "rise")
    if refo.size != cycles:
        raise measure.MeasurementError(f"{refo.size} refo edges for {cycles} placed cycles")
    return refo, measure.phase_errors(refo, fb)


def cycle_charges(t, current, edges):
    """Net charge of each cycle, over a reference period centred on its refo edge."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    check_time(t, current)
    charges = []
    for edge in edges:
        inside = window(t, edge - REF_PERIOD / 2, edge + REF_PERIOD / 2, 100)
        charges.append(np.trapezoid(current[inside], t[inside]))
    return np.array(charges)


def charge_cycles(work, index, vdd, kind="charge"):
    """Measured fb delay of every cycle of one held-output run, and each pump's charge from the zero-delay cycle on.

    The static runs record the integral pump alone.
    """
    schedule, zero, _ = RUNS[kind]
    wave = spice.read_wrdata(Path(work) / charge_file(index, kind))
    t = spice.column(wave, "time")
    edges, delays = cycle_delays(wave, vdd, len(schedule))
    meters = METERS if kind == "charge" else {"int": METERS["int"]}
    charges = {pump: cycle_charges(t, spice.column(wave, meter), edges[zero:]) for pump, meter in meters.items()}
    return delays, charges


def charge_curve(work, level, pump, vdd, kind="charge"):
    """A pump's net charge a cycle against the measured fb delay at level, over the cycles from the zero-delay one on.

    Returns (delays, charges), sorted by delay.
    """
    delays, charges = charge_cycles(work, CHARGE_LEVELS.index(level), vdd, kind)
    measured = delays[RUNS[kind][1]:]
    order = np.argsort(measured)
    return measured[order], charges[pump][order]


def alignment_error(delays, placed):
    """Largest distance of a measured fb delay from its placed value."""
    delays = np.asarray(delays, dtype=float)
    placed = np.asarray(placed, dtype=float)
    if delays.shape != placed.shape or delays.size == 0:
        raise measure.MeasurementError(f"{delays.size} measured delays for {placed.size} placed cycles")
    if not np.all(np.isfinite(delays)):
        raise measure.MeasurementError("a measured delay is not finite")
    return float(np.max(np.abs(delays - placed)))


def check_alignment(errors):
    for name, error in errors.items():
        if not error <= ALIGN_LIMIT:
            raise measure.MeasurementError(f"the {name} run's edges lie up to {error * 1e12:.1f} ps from their "
                                           f"placed delays, beyond {ALIGN_LIMIT * 1e12:.0f} ps")


def held_runs(env, loads, work, kind, prefix="pump"):
    """The alignment deck and then the static or the charge deck in work, its reference edges placed from the alignment.

    The charge deck comes with the dc deck, whose currents its gains take. Returns the alignment,
    as placed_rises takes it, and each level's alignment error, which must lie within ALIGN_LIMIT.
    The logs are named after prefix.
    """
    run_deck("pump_align", drive_setup(env), work, f"{prefix}_align")
    aligned = alignment(work, env["vdd"])
    if kind == "charge":
        run_deck("pump_dc", drive_setup(env, loads), work, f"{prefix}_dc")
        run_deck("pump_charge", charge_setup(env, loads, aligned), work, f"{prefix}_charge")
    else:
        run_deck("pump_static", static_setup(env, loads, aligned), work, f"{prefix}_static")
    schedule = RUNS[kind][0]
    errors = {level: alignment_error(charge_cycles(work, index, env["vdd"], kind)[0], schedule)
              for index, level in enumerate(CHARGE_LEVELS)}
    check_alignment({f"{level} V {kind}": error for level, error in errors.items()})
    return aligned, errors


def charge_runs(env, loads, work, prefix="pump"):
    """The alignment, dc and charge decks in work, as held_runs gives them."""
    return held_runs(env, loads, work, "charge", prefix)


def sweep_points(work, name, vectors):
    """Each vector at the window's ends and middle, from the dc sweep in the file name."""
    data = spice.read_wrdata(Path(work) / name)
    sweep = spice.column(data, "v-sweep")
    columns = {vector: spice.column(data, vector) for vector in vectors}
    points = {}
    for voltage in (WINDOW[0], MIDDLE, WINDOW[1]):
        nearest = int(np.argmin(np.abs(sweep - voltage)))
        if abs(sweep[nearest] - voltage) > SWEEP_TOLERANCE:
            raise measure.MeasurementError(f"{name}: the sweep has no point at {voltage} V")
        points[voltage] = {vector: float(values[nearest]) for vector, values in columns.items()}
    return points


def dc_currents(work):
    """Each pump's DC current with its switches held up or down, by pump, level and direction, as a magnitude.

    Returns {(pump, level, "up" or "dn"): current}.
    """
    points = {direction: sweep_points(work, f"dc_{direction}.txt", METERS.values()) for direction in DIRECTIONS}
    currents = {}
    for level in CHARGE_LEVELS:
        for pump, meter in METERS.items():
            for direction, sign in DIRECTIONS.items():
                current = sign * points[direction][level][meter]
                if not current > 0:
                    raise measure.MeasurementError(f"{pump} pump held {direction} at {level} V: "
                                                   f"{current * 1e6:.3f} uA does not flow that way")
                currents[(pump, level, direction)] = current
    return currents


def charge_gains(work, vdd):
    """Charge gain and DC current of each pump, by output level and placed fb delay.

    The gain is the net charge per unit of measured fb delay, from the zero-delay cycle, over
    the DC current in the same direction (up for fb lagging, down for fb leading).
    Returns {(pump, level, delay): (gain, current)}.
    """
    currents = dc_currents(work)
    results = {}
    for index, level in enumerate(CHARGE_LEVELS):
        delays, charges = charge_cycles(work, index, vdd)
        for pump in METERS:
            for delay in GAIN_OFFSETS:
                cycle = SCHEDULE.index(delay)
                step = delays[cycle] - delays[ZERO_CYCLE]
                if not step * delay > 0:
                    raise measure.MeasurementError(f"the {delay * 1e12:.0f} ps cycle at {level} V lies "
                                                   f"{step * 1e12:.1f} ps from the zero-delay cycle")
                dc = currents[(pump, level, "up" if delay > 0 else "dn")]
                gain = (charges[pump][cycle - ZERO_CYCLE] - charges[pump][0]) / step / dc
                results[(pump, level, delay)] = (float(gain), dc)
    return results


def current_ratio(currents, level=MIDDLE):
    """The integral pump's DC current over the proportional pump's unit current at level, each the mean of up and down.

    The proportional pump runs at LOCK_CODE units in the DC runs. The trim sets the proportional
    path alone, so this ratio sets the loop's zero against its bandwidth.
    currents as dc_currents returns them.
    """
    means = {}
    for pump in METERS:
        values = [currents.get((pump, level, direction)) for direction in DIRECTIONS]
        if None in values:
            raise measure.MeasurementError(f"no {pump} pump current both ways at {level} V")
        if not all(np.isfinite(values)) or min(values) <= 0:
            raise measure.MeasurementError(f"the {pump} pump's currents at {level} V are not all positive")
        means[pump] = float(np.mean(values))
    return means["int"] / (means["prop"] / LOCK_CODE)


def farthest_from_one(gains):
    """The gain farthest from 1, with its sign of error kept."""
    gains = np.asarray(list(gains), dtype=float)
    if gains.size == 0:
        raise measure.MeasurementError("no charge gains")
    if not np.all(np.isfinite(gains)):
        raise measure.MeasurementError("a charge gain is not finite")
    return float(gains[np.argmax(np.abs(gains - 1.0))])


def gain_name(pump, level, delay):
    side = "lag" if delay > 0 else "lead"
    return f"{pump}_{side}_{abs(delay) * 1e12:.0f}ps_{level:.2f}".replace(".", "v")


def level_name(name, level):
    return f"{name}_{level:.2f}".replace(".", "v")


def level_offsets(work, vdd, kind="charge"):
    """The integral pump's static offset at each level, as static_error takes it, from the static or charge runs."""
    return {level: measure.static_error(*charge_curve(work, level, "int", vdd, kind)) for level in CHARGE_LEVELS}


def static_error(work, vdd):
    """Static offset at the window's middle, and the worst magnitude over the window, from the static runs.

    The offset at each level is where the integral pump's net charge a cycle crosses zero
    against the measured fb delay, with the pump running and its output held there.
    Returns (middle offset, worst magnitude, {level: offset}).
    """
    levels = {level: measure.static_error(*charge_curve(work, level, "int", vdd, "static")) for level in CHARGE_LEVELS}
    return levels[MIDDLE], max(abs(offset) for offset in levels.values()), levels


def spur_alignment(wave, vdd, offset):
    """Largest distance of the spur run's measured fb delays from the static offset at which they were placed."""
    _, delays = cycle_delays(wave, vdd, SPUR_CYCLES)
    return alignment_error(delays, [offset] * SPUR_CYCLES)


def spur(wave, kvp, kvi):
    """Reference spur in dBc from the vtp and vti ripple over the last periods of the spur run."""
    t = spice.column(wave, "time")
    # the tone is taken back from the last point, so an early end would move it into the settling
    check_stop(t, SPUR_STOP, "spur")
    ripple = [spice.column(wave, "v(vtp)"), spice.column(wave, "v(vti)")]
    return measure.spur_dbc(t, ripple, 1 / REF_PERIOD, [kvp, kvi], periods=SPUR_PERIODS)


def value_at(t, values, time):
    check_time(t, values)
    # np.interp would hold the last value of a run that ends early
    if not t[0] <= time <= t[-1]:
        raise measure.MeasurementError(f"the run covers {t[0] * 1e9:.2f} to {t[-1] * 1e9:.2f} ns, "
                                       f"not {time * 1e9:.2f} ns")
    return float(np.interp(time, t, values))


def forced_levels(work):
    wave = spice.read_wrdata(work / "force.txt")
    t, vtp = spice.column(wave, "time"), spice.column(wave, "v(vtp)")
    return value_at(t, vtp, FORCE_TIME - 1e-9), value_at(t, vtp, 2 * FORCE_TIME - 1e-9)


def oscillator_figures(env, work, name):
    """The oscillator deck from the cells' own operating point (found in the folder NAME).

    Returns (kvp, kvi, loads, the filter's references, lock vti).
    """
    refs = vco.reference_point(env, name, None, env["vdd"])
    cell = vco.oscillator_points(env, name, [BAND], None, env["vdd"], refs)[BAND]
    run_deck("pump_vco", vco_setup(env, vco.nodeset_lines({**refs, **cell})), work)
    kvp, kvi, loads = vco_results(work)
    levels = references(work)
    return kvp, kvi, loads, levels, lock_vti(work, levels["vi0"])


def main():
    env = spice.signoff_env()
    work = Path(env["dir"])
    vdd = env["vdd"]

    kvp, kvi, loads, levels, lock = oscillator_figures(env, work, "pump")

    aligned, align_errors = held_runs(env, loads, work, "static")
    # a pump whose net charge keeps one sign has no static offset, and the spur run needs one: their
    # figures stay unprinted, so their rows fail as unmeasured, and the other figures still print
    try:
        offset, error, offsets = static_error(work, vdd)
    except measure.MeasurementError as problem:
        print(f"pump bench: no static offset, so neither it nor the spur is printed: {problem}", file=sys.stderr)
        offset = None

    if offset is not None:
        run_deck("pump_spur", spur_setup(env, loads, aligned, offset), work)
        wave = spice.read_wrdata(work / "spur.txt")
        spur_error = spur_alignment(wave, vdd, offset)
        check_alignment({"spur": spur_error})
        spur_dbc = spur(wave, kvp, kvi)

    print(f"lock_vti_v = {lock:.4f}")
    for level, value in align_errors.items():
        print(f"{level_name('align_error_ps', level)} = {value * 1e12:.3f}")
    if offset is not None:
        print(f"static_error_ps = {error * 1e12:.3f}")
        print(f"static_offset_ps = {offset * 1e12:.3f}")
        print(f"static_offset_lock_ps = {abs(offset_at(offsets, lock)) * 1e12:.3f}")
        for level in WINDOW:
            print(f"{level_name('static_offset_ps', level)} = {offsets[level] * 1e12:.3f}")
        print(f"align_error_ps_spur = {spur_error * 1e12:.3f}")
        print(f"spur_dbc = {spur_dbc:.2f}")
    print(f"kvp_mhz_per_v = {kvp / 1e6:.2f}")
    print(f"kvi_mhz_per_v = {kvi / 1e6:.2f}")
    print(f"vtp_load_pf = {loads['vtp'] * 1e12:.3f}")
    print(f"vti_load_pf = {loads['vti'] * 1e12:.3f}")
    for name, value in levels.items():
        print(f"{name}_v = {value:.4f}")


def gain_main():
    """The gain bench: each pump's charge gains and DC currents, without the oscillator."""
    env = spice.signoff_env()
    work = Path(env["dir"])

    _, align_errors = charge_runs(env, HELD_LOADS, work)
    currents = dc_currents(work)
    gains = charge_gains(work, env["vdd"])

    for level, value in align_errors.items():
        print(f"{level_name('align_error_ps', level)} = {value * 1e12:.3f}")
    for (pump, level, delay), (gain, _) in gains.items():
        print(f"charge_gain_{gain_name(pump, level, delay)} = {gain:.4f}")
    for (pump, level, direction), current in currents.items():
        print(f"{level_name(f'dc_current_{pump}_{direction}_ua', level)} = {current * 1e6:.3f}")
    print(f"charge_gain_worst = {farthest_from_one(gain for gain, _ in gains.values()):.4f}")
    print(f"int_to_unit_ratio = {current_ratio(currents):.4f}")


if __name__ == "__main__":
    try:
        gain_main() if "--gains" in sys.argv[1:] else main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
