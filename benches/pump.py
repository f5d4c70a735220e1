import sys
from pathlib import Path

import numpy as np

from benches import stimulus, vco
from rimtank import measure, spice

BENCHES = Path(__file__).resolve().parent

# the plain decks repeat the run times, levels and steps below, and the bench's tests check that they agree
REF_PERIOD = 6.4e-9
EDGE = 100e-12
CLOCK_START = 4e-9
MAX_STEP = 20e-12

MIDDLE = 0.85
WINDOW = (0.35, 1.35)
VB_CEILING = 1.6
VB_GUESS = MIDDLE + 0.3
LOCK_CODE = 16
TRIM_CODE = 3
BAND = 4

# the window's ends and middle, the only points read
LEAK_STEP = (WINDOW[1] - WINDOW[0]) / 2
LEAK_TOLERANCE = 1e-3

# fb delay of each reference cycle in the charge runs
SMALL_OFFSET = 20e-12
LARGE_OFFSET = 200e-12
PLATEAU_OFFSET = 2e-9
# the proportional pump's dump node takes about five cycles to leave its operating point
SETTLING_CYCLES = 5
SCHEDULE = (0.0,) * SETTLING_CYCLES + (-SMALL_OFFSET, 0.0, SMALL_OFFSET, -LARGE_OFFSET, LARGE_OFFSET, -PLATEAU_OFFSET, PLATEAU_OFFSET)
OFFSETS = (-LARGE_OFFSET, -SMALL_OFFSET, 0.0, SMALL_OFFSET, LARGE_OFFSET)
GAIN_OFFSETS = (SMALL_OFFSET, LARGE_OFFSET, -SMALL_OFFSET, -LARGE_OFFSET)
# after the leading edge of a plateau cycle, once the switching has settled
PLATEAU_WINDOW = (1.0e-9, 1.8e-9)
# the middle level first, since the static error is taken there
CHARGE_LEVELS = (MIDDLE, WINDOW[0], WINDOW[1])
METERS = {"int": "i(vint_meter)", "prop": "i(vprop_meter)"}

# the tone over the last 4 periods of 10 reads within 0.6 dB of 8 periods of 16 at every corner
SPUR_CYCLES = 10
SPUR_PERIODS = 4
SPUR_STOP = CLOCK_START + SPUR_CYCLES * REF_PERIOD
FORCE_TIME = 120e-9

# the swing settles in 4 ns, and 5 to 14 ns gives the gains within 2% of 10 to 24 ns
VCO_RUN = 14e-9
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


def pump_setup(env, loads, code, fb_delays=(), t_stop=None):
    """Setup include of a deck that holds pump_circuit.spice, with one clock edge for each fb delay."""
    vdd = env["vdd"]
    lines = [f".param ptrim={code}", f".param load_vtp={loads['vtp']:.4e} load_vti={loads['vti']:.4e}"]
    if fb_delays:
        ref_rises = [CLOCK_START + index * REF_PERIOD for index in range(len(fb_delays))]
        fb_rises = [rise + delay for rise, delay in zip(ref_rises, fb_delays)]
        lines += [f"Vref ref_source 0 pwl({clock_pwl(ref_rises, vdd, t_stop)})",
                  f"Vfb fb_source 0 pwl({clock_pwl(fb_rises, vdd, t_stop)})"]
    return setup_text(env, lines)


def static_setup(env, loads):
    return pump_setup(env, loads, LOCK_CODE, SCHEDULE, CLOCK_START + len(SCHEDULE) * REF_PERIOD)


def spur_setup(env, loads, offset):
    return pump_setup(env, loads, LOCK_CODE, [offset] * SPUR_CYCLES, SPUR_STOP)


def force_setup(env, loads):
    return pump_setup(env, loads, TRIM_CODE)


def run_deck(deck, setup, workdir, name=None):
    """Run the plain deck benches/DECK.sp in workdir with its setup include."""
    return spice.run_with_setup(BENCHES / f"{deck}.sp", setup, workdir, name or deck)


def charge_file(index):
    return f"charge{index}.txt"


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


def cycle_edge(cycle):
    return CLOCK_START + cycle * REF_PERIOD


def cycle_of(delay):
    """Last cycle of the schedule with this fb delay."""
    if delay not in SCHEDULE:
        raise measure.MeasurementError(f"no cycle with an fb delay of {delay * 1e12:.0f} ps")
    return len(SCHEDULE) - 1 - SCHEDULE[::-1].index(delay)


def window(t, start, stop, points):
    # a run that stops inside the window would give part of it
    if t[0] > start or t[-1] < stop:
        raise measure.MeasurementError(f"the run covers {t[0] * 1e9:.2f} to {t[-1] * 1e9:.2f} ns, "
                                       f"not the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < points:
        raise measure.MeasurementError(f"too few points from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return inside


def cycle_charges(t, current):
    """Net charge of every cycle of the schedule, over a period centred on its reference edge."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    check_time(t, current)
    charges = []
    for cycle in range(len(SCHEDULE)):
        edge = cycle_edge(cycle)
        inside = window(t, edge - REF_PERIOD / 2, edge + REF_PERIOD / 2, 100)
        charges.append(np.trapezoid(current[inside], t[inside]))
    return np.array(charges)


def plateau(t, current, delay):
    """Mean current inside the long pulse of the plateau cycle whose fb delay is given."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    check_time(t, current)
    cycle = cycle_of(delay)
    leading = cycle_edge(cycle) + min(delay, 0.0)
    inside = window(t, leading + PLATEAU_WINDOW[0], leading + PLATEAU_WINDOW[1], 10)
    return float(np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def charge_gains(work):
    """Charge gain and DC current of each pump, by output level and fb delay.

    The gain is the net charge per unit of fb delay, from the zero-delay cycle,
    over the DC current in the same direction (up for fb lagging, down for fb
    leading).  Returns {(pump, level, delay): (gain, current)}.
    """
    results = {}
    zero = cycle_of(0.0)
    for index, level in enumerate(CHARGE_LEVELS):
        wave = spice.read_wrdata(Path(work) / charge_file(index))
        t = spice.column(wave, "time")
        for pump, meter in METERS.items():
            current = spice.column(wave, meter)
            charges = cycle_charges(t, current)
            up = plateau(t, current, PLATEAU_OFFSET)
            down = -plateau(t, current, -PLATEAU_OFFSET)
            if not (up > 0 and down > 0):
                raise measure.MeasurementError(f"{pump} pump at {level} V: plateau currents {up:.3e} A up and "
                                               f"{down:.3e} A down do not both flow")
            for delay in GAIN_OFFSETS:
                dc = up if delay > 0 else down
                gain = (charges[cycle_of(delay)] - charges[zero]) / delay / dc
                results[(pump, level, delay)] = (float(gain), dc)
    return results


def current_ratio(gains, level=MIDDLE):
    """The integral pump's DC current over the proportional pump's unit current at level, each the mean of up and down.

    The proportional pump runs at LOCK_CODE units in the charge runs. The trim sets the proportional
    path alone, so this ratio sets the loop's zero against its bandwidth.
    gains as charge_gains returns them.
    """
    means = {}
    for pump in METERS:
        currents = [gains[key][1] for key in gains if key[0] == pump and key[1] == level]
        if not currents:
            raise measure.MeasurementError(f"no {pump} pump current at {level} V")
        if not all(np.isfinite(currents)) or min(currents) <= 0:
            raise measure.MeasurementError(f"the {pump} pump's currents at {level} V are not all positive")
        # up and down each appear once per delay of their sign, so the plain mean weighs them alike
        means[pump] = float(np.mean(currents))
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


def static_error(work):
    """Static offset at the window's middle, and the worst magnitude over the window.

    The offset at each level is where the integral pump's net charge a cycle
    crosses zero, with the pump running and its output held there.  The held
    leakage at the window's ends, shifted onto the middle's charges, is taken
    as well.  Returns (middle offset, worst magnitude, {level: offset}, held).
    """
    leak = spice.read_wrdata(Path(work) / "leak.txt")
    sweep = spice.column(leak, "v-sweep")
    leakage = spice.column(leak, "i(vint_meter)")
    held = {}
    for voltage in (WINDOW[0], MIDDLE, WINDOW[1]):
        nearest = int(np.argmin(np.abs(sweep - voltage)))
        if abs(sweep[nearest] - voltage) > LEAK_TOLERANCE:
            raise measure.MeasurementError(f"leakage sweep has no point at {voltage} V")
        held[voltage] = float(leakage[nearest])

    offsets = np.array(OFFSETS)
    levels = {}
    for index, level in enumerate(CHARGE_LEVELS):
        wave = spice.read_wrdata(Path(work) / charge_file(index))
        every = cycle_charges(spice.column(wave, "time"), spice.column(wave, METERS["int"]))
        charges = np.array([every[cycle_of(offset)] for offset in OFFSETS])
        levels[level] = measure.static_error(offsets, charges)
        if level == MIDDLE:
            middle = charges
    worst = max(abs(offset) for offset in levels.values())

    # held-off current at the window ends, beyond what the middle already holds
    for voltage in WINDOW:
        extra = (held[voltage] - held[MIDDLE]) * REF_PERIOD
        worst = max(worst, abs(measure.static_error(offsets, middle + extra)))
    return levels[MIDDLE], worst, levels, held


def spur(wave, kvp, kvi):
    """Reference spur in dBc from the vtp and vti ripple over the last periods of the spur run."""
    t = spice.column(wave, "time")
    # the tone is taken back from the last point, so an early end would move it into the settling
    if t[-1] < SPUR_STOP - MAX_STEP:
        raise measure.MeasurementError(f"the spur run ends at {t[-1] * 1e9:.2f} ns, not {SPUR_STOP * 1e9:.2f} ns")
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

    kvp, kvi, loads, levels, lock = oscillator_figures(env, work, "pump")

    run_deck("pump_static", static_setup(env, loads), work)
    gains = charge_gains(work)
    # a pump whose net charge keeps one sign has no static offset, and the spur run needs one: their
    # figures stay unprinted, so their rows fail as unmeasured, and the other figures still print
    try:
        offset, error, offsets, held = static_error(work)
    except measure.MeasurementError as problem:
        print(f"pump bench: no static offset, so neither it nor the spur is printed: {problem}", file=sys.stderr)
        offset = None

    if offset is not None:
        run_deck("pump_spur", spur_setup(env, loads, offset), work)
        spur_dbc = spur(spice.read_wrdata(work / "spur.txt"), kvp, kvi)

    run_deck("pump_force", force_setup(env, loads), work)
    force_up, force_dn = forced_levels(work)

    print(f"lock_vti_v = {lock:.4f}")
    if offset is not None:
        print(f"static_error_ps = {error * 1e12:.3f}")
        print(f"static_offset_ps = {offset * 1e12:.3f}")
        print(f"static_offset_lock_ps = {abs(offset_at(offsets, lock)) * 1e12:.3f}")
        for level in WINDOW:
            print(f"static_offset_ps_{level:.2f}".replace(".", "v") + f" = {offsets[level] * 1e12:.3f}")
        print(f"held_current_pa = {max(abs(value) for value in held.values()) * 1e12:.3f}")
        print(f"spur_dbc = {spur_dbc:.2f}")
    print(f"kvp_mhz_per_v = {kvp / 1e6:.2f}")
    print(f"kvi_mhz_per_v = {kvi / 1e6:.2f}")
    print(f"vtp_load_pf = {loads['vtp'] * 1e12:.3f}")
    print(f"vti_load_pf = {loads['vti'] * 1e12:.3f}")
    for name, value in levels.items():
        print(f"{name}_v = {value:.4f}")
    print(f"vtp_force_up_v = {force_up:.4f}")
    print(f"vtp_force_dn_v = {force_dn:.4f}")
    print(f"vtp_force_step_v = {(force_up - force_dn) / 2:.4f}")
    for (pump, level, delay), (gain, _) in gains.items():
        print(f"charge_gain_{gain_name(pump, level, delay)} = {gain:.4f}")
    for (pump, level, delay), (_, current) in gains.items():
        if abs(delay) == SMALL_OFFSET:
            direction = "up" if delay > 0 else "dn"
            print(f"dc_current_{pump}_{direction}_ua_{level:.2f}".replace(".", "v") + f" = {current * 1e6:.3f}")
    print(f"charge_gain_worst = {farthest_from_one(gain for gain, _ in gains.values()):.4f}")
    print(f"int_to_unit_ratio = {current_ratio(gains):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
