import re
from pathlib import Path

import numpy as np
import pytest

from benches import pump
from rimtank import spice
from rimtank.measure import MeasurementError

PERIOD = pump.REF_PERIOD
OSCILLATOR = 2.5e9
KVP = 245e6
KVI = 65e6
LOADS = {"vtp": 0.9e-12, "vti": 0.3e-12}
I_PUMP = 160e-6
VP0 = 0.80
RESET = 120e-12
ENV = {"vdd": 1.8, "header": "header.spice", "netlist": "cells.spice", "root": "."}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def plain_deck(name):
    return (pump.BENCHES / f"{name}.sp").read_text()


def number(text):
    """A SPICE number, with its scale suffix."""
    if text[-1].lower() in SCALE:
        return float(text[:-1]) * SCALE[text[-1].lower()]
    return float(text)


def tran_stops(deck):
    return [number(stop) for stop in re.findall(r"^tran \S+ (\S+)", deck, re.M)]


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.12g", header=" ".join(names), comments=" ")
    return path


def write_all(work, waves):
    for name, columns in waves.items():
        write_wrdata(Path(work) / name, columns)


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A kit named by PDK_ROOT that holds the standard-cell netlist."""
    cells = tmp_path / "pdk" / pump.STANDARD_CELLS
    cells.parent.mkdir(parents=True)
    cells.write_text("* standard cells\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return cells


# oscillator gains and control-port loads

def tank(time, frequency, amplitude=0.45):
    # start-up at 90 % of the frequency, over before the settling time
    phase = np.where(time < 4e-9, 0.9 * frequency * time, frequency * time)
    swing = amplitude * np.sin(2 * np.pi * phase)
    return {"v(outp)": 1.8 + swing, "v(outn)": 1.8 - swing}


def point_frequency(node, step, kvp=KVP, kvi=KVI):
    return OSCILLATOR + (kvp if node == "vtp" else kvi) * step


def vco_waves(kvp=KVP, kvi=KVI, loads=LOADS, sign=1.0, ripple=100e-6, quiet_after=None, sag=1.0):
    time = np.arange(0.0, pump.VCO_RUN, 5e-12)
    waves = {}
    for index, (node, step) in enumerate(pump.VCO_POINTS):
        waves[f"vco{index}.txt"] = {"time": time} | tank(time, point_frequency(node, step, kvp, kvi))

    time = np.arange(0.0, pump.RAMP_RUN, 5e-12)
    amplitude = 0.45 if quiet_after is None else np.where(time < quiet_after, 0.45, 0.0)
    ramp = {"time": time} | tank(time, OSCILLATOR, amplitude)
    low, high = pump.RAMP_LEVELS
    for node, (start, stop) in pump.RAMPS.items():
        # a raised-cosine ramp, so the sampled current integrates to the full step
        inside = np.clip((time - start) / (stop - start), 0.0, 1.0)
        slope = (high - low) * np.pi / (2 * (stop - start)) * np.sin(np.pi * inside)
        # the varactor current at the oscillator frequency, which cancels only over whole periods
        carrier = ripple * np.sin(2 * np.pi * OSCILLATOR * time + 0.3)
        # the source delivers the ramp's charge, so its current reads negative
        ramp[f"i(v{node})"] = -sign * loads[node] * slope + carrier
        ramp[f"v({node})"] = 0.85 + low + sag * (high - low) * (1 - np.cos(np.pi * inside)) / 2
    waves["ramp.txt"] = ramp
    waves["references.txt"] = reference_columns()
    return waves


def reference_columns(vp0=0.80, vi0=0.85, vb=1.15):
    return {"v(vtp_filter)": np.array([vp0]), "v(vti_filter)": np.array([vi0]), "v(vb)": np.array([vb]),
            "v(ivco)": np.array([0.7]), "v(idiv)": np.array([0.6])}


@pytest.mark.parametrize("kvp, kvi", [(KVP, KVI), (KVI, KVP)])
def test_gains_and_loads(tmp_path, kvp, kvi):
    write_all(tmp_path, vco_waves(kvp, kvi))
    measured_kvp, measured_kvi, loads = pump.vco_results(tmp_path)
    assert measured_kvp == pytest.approx(kvp, rel=1e-3)
    assert measured_kvi == pytest.approx(kvi, rel=1e-3)
    assert loads["vtp"] == pytest.approx(LOADS["vtp"], rel=1e-3, abs=0)
    assert loads["vti"] == pytest.approx(LOADS["vti"], rel=1e-3, abs=0)


def test_loads_follow_each_port(tmp_path):
    write_all(tmp_path, vco_waves(loads={"vtp": 0.25e-12, "vti": 1.5e-12}))
    _, _, loads = pump.vco_results(tmp_path)
    assert loads["vtp"] == pytest.approx(0.25e-12, rel=1e-3, abs=0)
    assert loads["vti"] == pytest.approx(1.5e-12, rel=1e-3, abs=0)


def test_load_follows_the_port_step(tmp_path):
    # the port moves 80 % of the source's step while drawing the same charge
    write_all(tmp_path, vco_waves(sag=0.8))
    _, _, loads = pump.vco_results(tmp_path)
    assert loads["vtp"] == pytest.approx(LOADS["vtp"] / 0.8, rel=1e-3, abs=0)
    assert loads["vti"] == pytest.approx(LOADS["vti"] / 0.8, rel=1e-3, abs=0)


def test_port_that_does_not_move_fails(tmp_path):
    write_all(tmp_path, vco_waves(sag=0.1))
    with pytest.raises(MeasurementError, match="moved"):
        pump.vco_results(tmp_path)


def test_load_that_delivers_charge_fails(tmp_path):
    write_all(tmp_path, vco_waves(sign=-1.0))
    with pytest.raises(MeasurementError, match="not a capacitance"):
        pump.vco_results(tmp_path)


@pytest.mark.parametrize("quiet_after", [0.0, 9e-9], ids=["no_oscillation", "stops_before_vti_ramp"])
def test_loads_without_oscillation_fail(tmp_path, quiet_after):
    write_all(tmp_path, vco_waves(quiet_after=quiet_after))
    with pytest.raises(MeasurementError, match="no oscillation"):
        pump.vco_results(tmp_path)


def test_stopped_oscillator_at_one_point_fails(tmp_path):
    waves = vco_waves()
    time = waves["vco2.txt"]["time"]
    waves["vco2.txt"] |= tank(time, OSCILLATOR, np.where(time < 4e-9, 0.45, 0.0))
    write_all(tmp_path, waves)
    with pytest.raises(MeasurementError):
        pump.vco_results(tmp_path)


def test_garbled_or_missing_vco_file_fails(tmp_path):
    waves = vco_waves()
    del waves["vco3.txt"]
    write_all(tmp_path, waves)
    with pytest.raises(spice.SimulationError):
        pump.vco_results(tmp_path)
    (tmp_path / "vco3.txt").write_text(" time v(outp) v(outn)\n 0 1.8 1.8\n 1e-12 1.8\n")
    with pytest.raises(spice.SimulationError):
        pump.vco_results(tmp_path)


@pytest.mark.parametrize("file, vector", [("vco1.txt", "v(outp)"), ("ramp.txt", "v(outn)"), ("ramp.txt", "i(vvtp)"),
                                          ("ramp.txt", "v(vtp)")])
def test_vector_that_is_not_finite_fails(tmp_path, file, vector):
    waves = vco_waves()
    # at 7 ns, inside the settled run and the vtp charge window
    waves[file][vector][1400] = np.nan
    write_all(tmp_path, waves)
    with pytest.raises(MeasurementError):
        pump.vco_results(tmp_path)


@pytest.mark.parametrize("quiet", [(0.0, 7e-9), (11e-9, pump.RAMP_RUN)],
                         ids=["starts_in_vtp_ramp", "stops_in_vti_ramp"])
def test_oscillation_that_does_not_span_a_ramp_fails(tmp_path, quiet):
    waves = vco_waves()
    time = waves["ramp.txt"]["time"]
    waves["ramp.txt"] |= tank(time, OSCILLATOR, np.where((time >= quiet[0]) & (time < quiet[1]), 0.0, 0.45))
    write_all(tmp_path, waves)
    with pytest.raises(MeasurementError, match="does not span"):
        pump.vco_results(tmp_path)


# lock vti and the static offset there

def test_lock_vti_on_the_line_through_the_vti_points(tmp_path):
    waves = vco_waves()
    # the band runs 20 MHz slow at Vi0, so the lock lies 20 MHz / Kvi above it
    for index, (node, step) in enumerate(pump.VCO_POINTS):
        waves[f"vco{index}.txt"] |= tank(waves[f"vco{index}.txt"]["time"], point_frequency(node, step) - 20e6)
    write_all(tmp_path, waves)
    assert pump.lock_vti(tmp_path, 0.80) == pytest.approx(0.80 + 20e6 / KVI, abs=1e-4)


def test_lock_vti_with_frequency_falling_or_beyond_the_window_fails(tmp_path):
    write_all(tmp_path, vco_waves(kvi=-KVI))
    with pytest.raises(MeasurementError, match="does not rise"):
        pump.lock_vti(tmp_path, 0.85)
    write_all(tmp_path, vco_waves())
    with pytest.raises(MeasurementError, match="outside the window"):
        pump.lock_vti(tmp_path, 1.40)


def test_lock_vti_without_its_points_fails(tmp_path):
    waves = vco_waves()
    del waves["vco3.txt"]
    write_all(tmp_path, waves)
    with pytest.raises(spice.SimulationError):
        pump.lock_vti(tmp_path, 0.85)


@pytest.mark.parametrize("vti, offset", [(0.85, 8e-12), (1.10, 18e-12), (0.60, -2e-12), (1.40, 28e-12), (0.30, -12e-12)])
def test_offset_between_the_levels(vti, offset):
    offsets = {0.35: -12e-12, 0.85: 8e-12, 1.35: 28e-12}
    assert pump.offset_at(offsets, vti) == pytest.approx(offset, abs=1e-16)


@pytest.mark.parametrize("offsets, vti", [({0.85: 8e-12}, 0.85), ({0.35: np.nan, 0.85: 8e-12}, 0.85),
                                          ({0.35: 1e-12, 0.85: 8e-12}, np.nan)])
def test_offset_of_one_level_or_garbage_fails(offsets, vti):
    with pytest.raises(MeasurementError):
        pump.offset_at(offsets, vti)


# references from the loop filter

@pytest.mark.parametrize("vp0, vi0, vb", [(0.80, 0.85, 1.15), (0.90, 0.82, 0.98)])
def test_references_of_the_filter(tmp_path, vp0, vi0, vb):
    write_wrdata(tmp_path / "references.txt", reference_columns(vp0, vi0, vb))
    assert pump.references(tmp_path) == pytest.approx({"vp0": vp0, "vi0": vi0, "vb": vb}, abs=1e-9)


@pytest.mark.parametrize("columns", [
    reference_columns(vb=0.0),
    reference_columns(vp0=1.79),
    {name: np.array([value[0], value[0]]) for name, value in reference_columns().items()},
    {name: value for name, value in reference_columns().items() if name != "v(vb)"},
], ids=["dead_vb", "vp0_at_the_rail", "two_points", "no_vb"])
def test_references_that_are_garbled_fail(tmp_path, columns):
    write_wrdata(tmp_path / "references.txt", columns)
    with pytest.raises((MeasurementError, spice.SimulationError)):
        pump.references(tmp_path)


def test_references_without_their_file_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        pump.references(tmp_path)


# alignment, static phase offset, dc currents and charge gains

VDD = ENV["vdd"]
FB_FIRST = pump.DIV_START + 0.53e-9
REFO_DELAY = 180e-12
CURRENTS = {"int": (160e-6, 150e-6), "prop": (250e-6, 240e-6)}
EQUAL = {"int": (I_PUMP, I_PUMP), "prop": (I_PUMP, I_PUMP)}
CYCLES = len(pump.SCHEDULE)
STATIC_CYCLES = len(pump.STATIC_SCHEDULE)
STOPS = {"charge": pump.CHARGE_STOP, "static": pump.STATIC_STOP}


def corners(edges, high, ramp):
    """Corners of a waveform whose pulses cross half of high at each (rise, fall), with linear edges of ramp."""
    times, values = [0.0], [0.0]
    for rise, fall in edges:
        times += [rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        values += [0.0, high, high, 0.0]
    return np.array(times), np.array(values)


def clock(rises, ramp=40e-12):
    return corners([(rise, rise + PERIOD / 2) for rise in rises], VDD, ramp)


def sampled(stop, waves, step=10e-12):
    """Columns of piecewise-linear waves {vector: (corner times, values)}, sampled on a grid that holds every corner."""
    grid = np.arange(0.0, stop, step)
    for times, _ in waves.values():
        grid = np.union1d(grid, times)
    grid = np.append(grid[(grid >= 0.0) & (grid < stop)], stop)
    return {"time": grid} | {vector: np.interp(grid, times, values) for vector, (times, values) in waves.items()}


def align_columns(delay=REFO_DELAY, fb_first=FB_FIRST, fb_period=PERIOD, stop=pump.ALIGN_STOP):
    source = pump.CLOCK_START + pump.EDGE / 2 + PERIOD * np.arange(4)
    fb = fb_first + fb_period * np.arange(5)
    return sampled(stop, {"v(ref_source)": clock(source, pump.EDGE), "v(refo)": clock(source + delay),
                          "v(fb)": clock(fb[fb < stop - 100e-12])})


def fb_edges(count, fb_first=FB_FIRST):
    return fb_first + PERIOD * np.arange(count)


def charge_columns(centre=3e-12, errors=None, gains=None, currents=CURRENTS, stop=None, kind="charge"):
    """The pump currents, refo and fb of one held-output run of kind, over its schedule.

    fb lies the scheduled delay plus errors[cycle] behind refo. Both pump pulses end RESET
    after the later edge, and dn's end lies centre later, so with equal currents the net
    charge of a cycle is I (delay - centre). gains maps (pump, delay) to a stretch of the
    leading pulse by (gain - 1) times the delay, which scales that cycle's extra charge by gain.
    The up and dn currents of a pump are its entry in currents. The static runs record the
    integral pump alone.
    """
    schedule = pump.RUNS[kind][0]
    meters = pump.METERS if kind == "charge" else {"int": pump.METERS["int"]}
    errors = np.zeros(len(schedule)) if errors is None else np.asarray(errors, dtype=float)
    gains = gains or {}
    fb = fb_edges(len(schedule))
    delays = np.array(schedule) + errors
    refo = fb - delays
    waves = {"v(refo)": clock(refo), "v(fb)": clock(fb)}
    pulses = {}
    for name, meter in meters.items():
        up, dn = [], []
        for scheduled, delay, ref_edge, fb_edge in zip(schedule, delays, refo, fb):
            clear = max(ref_edge, fb_edge) + RESET
            stretch = (gains.get((name, scheduled), 1.0) - 1.0) * abs(delay)
            up.append((ref_edge - (stretch if delay > 0 else 0.0), clear))
            dn.append((fb_edge - (stretch if delay < 0 else 0.0), clear + centre))
        pulses[meter] = (corners(up, currents[name][0], 5e-12), corners(dn, currents[name][1], 5e-12))
    columns = sampled(STOPS[kind] if stop is None else stop,
                      waves | {f"{meter} {side}": wave for meter, pair in pulses.items()
                               for side, wave in zip(("up", "dn"), pair)})
    for meter in meters.values():
        columns[meter] = columns.pop(f"{meter} up") - columns.pop(f"{meter} dn")
    return columns


def charge_waves(centre=3e-12, errors=(None, None, None), kind="charge", **options):
    return {pump.charge_file(index, kind): charge_columns(centre, errors[index], kind=kind, **options)
            for index in range(len(pump.CHARGE_LEVELS))}


def dc_waves(currents=CURRENTS, levels=None):
    """The dc runs' files, each pump's up and dn current at every level, or scaled by level in levels."""
    levels = levels or {}
    sweep = np.array([pump.WINDOW[0], pump.MIDDLE, pump.WINDOW[1]])
    waves = {}
    for index, (direction, sign) in enumerate(pump.DIRECTIONS.items()):
        waves[f"dc_{direction}.txt"] = {"v-sweep": sweep} | {
            meter: sign * np.array([currents[name][index] * levels.get((name, level, direction), 1.0) for level in sweep])
            for name, meter in pump.METERS.items()}
    return waves


def static_waves(centre=3e-12, **options):
    """The static deck's files, one static run at each level."""
    return charge_waves(centre, kind="static", **options)


def gain_waves(centre=3e-12, **options):
    """The gain bench's files: the dc runs and the charge runs."""
    return dc_waves(options.get("currents", CURRENTS)) | charge_waves(centre, **options)


def test_alignment_of_a_known_drive(tmp_path):
    write_all(tmp_path, {"align.txt": align_columns()})
    fb, delay = pump.alignment(tmp_path, VDD)
    assert fb == pytest.approx(FB_FIRST + 4 * PERIOD, abs=1e-15)
    assert delay == pytest.approx(REFO_DELAY, abs=1e-15)


def test_alignment_follows_the_drive(tmp_path):
    write_all(tmp_path, {"align.txt": align_columns(delay=260e-12, fb_first=FB_FIRST + 1.1e-9)})
    fb, delay = pump.alignment(tmp_path, VDD)
    assert fb == pytest.approx(FB_FIRST + 1.1e-9 + 3 * PERIOD, abs=1e-15)
    assert delay == pytest.approx(260e-12, abs=1e-15)


@pytest.mark.parametrize("columns, message", [
    (align_columns(fb_period=PERIOD + 5e-12), "not the reference period"),
    (align_columns(fb_period=2 * PERIOD), "not the reference period"),
    (align_columns(fb_period=3 * PERIOD), "only 2 fb edges"),
    (align_columns(stop=pump.ALIGN_STOP - 3e-9), "ends at"),
    (align_columns(delay=PERIOD), "does not follow"),
], ids=["fb_off_period", "fb_divides_by_sixteen", "fb_divides_by_twenty_four", "short", "refo_missing"])
def test_alignment_that_is_off_or_short_fails(tmp_path, columns, message):
    write_all(tmp_path, {"align.txt": columns})
    with pytest.raises(MeasurementError, match=message):
        pump.alignment(tmp_path, VDD)


def test_alignment_without_its_file_or_a_vector_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        pump.alignment(tmp_path, VDD)
    columns = align_columns()
    del columns["v(refo)"]
    write_all(tmp_path, {"align.txt": columns})
    with pytest.raises(spice.SimulationError, match="lacks"):
        pump.alignment(tmp_path, VDD)


@pytest.mark.parametrize("fb_first", [FB_FIRST, pump.DIV_START + 2.9e-9])
def test_placed_rises_put_fb_the_scheduled_delay_behind_refo(fb_first):
    # the settled edge is the align run's fourth fb edge, and the schedule starts on fb's first
    rises = pump.placed_rises((fb_first + 4 * PERIOD, REFO_DELAY), pump.SCHEDULE)
    refo = rises + pump.EDGE / 2 + REFO_DELAY
    assert fb_edges(CYCLES, fb_first) - refo == pytest.approx(pump.SCHEDULE, abs=1e-15)


def test_placed_rises_without_room_for_the_first_edge_fail():
    with pytest.raises(MeasurementError, match="no time"):
        pump.placed_rises((FB_FIRST + 4 * PERIOD, FB_FIRST), pump.SCHEDULE)


def setup_rises(setup):
    numbers = [float(item) for item in re.search(r"^Vref ref_source 0 pwl\((.*)\)$", setup, re.M).group(1).split()]
    times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    rises = times[:-1][(values[:-1] == 0) & (values[1:] > 0)]
    falls = times[:-1][(values[:-1] > 0) & (values[1:] == 0)]
    assert np.all(np.diff(times) >= 0)
    assert times[1:][(values[:-1] == 0) & (values[1:] > 0)] - rises == pytest.approx(pump.EDGE, abs=1e-16)
    assert falls - rises == pytest.approx(PERIOD / 2, abs=1e-16)
    return rises, times[-1]


@pytest.mark.parametrize("write, kind", [(pump.static_setup, "static"), (pump.charge_setup, "charge")])
def test_held_setups_place_their_schedule(kit, write, kind):
    schedule = pump.RUNS[kind][0]
    setup = write(ENV, LOADS, (FB_FIRST + 4 * PERIOD, REFO_DELAY))
    rises, stop = setup_rises(setup)
    assert fb_edges(len(schedule)) - (rises + pump.EDGE / 2 + REFO_DELAY) == pytest.approx(schedule, abs=1e-15)
    assert stop == pytest.approx(STOPS[kind])
    assert f".include {kit}" in setup.splitlines()
    assert f".param ptrim={pump.LOCK_CODE}" in setup.splitlines()


def test_force_setup_takes_the_trim_code_and_no_reference(kit):
    # the model bench forces vtp with this setup, at the trim's code and with the clocks quiet
    setup = pump.force_setup(ENV, LOADS)
    check_setup(setup, LOADS, pump.TRIM_CODE)
    assert "Vref" not in setup
    assert f".include {kit}" in setup.splitlines()


def test_setup_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        pump.drive_setup(ENV)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="no standard-cell netlist"):
        pump.drive_setup(ENV)


@pytest.mark.parametrize("kind, pumps", [("charge", ["int", "prop"]), ("static", ["int"])])
def test_delays_and_charges_of_every_cycle(tmp_path, kind, pumps):
    schedule, zero, _ = pump.RUNS[kind]
    errors = np.linspace(-3e-12, 5e-12, len(schedule))
    write_all(tmp_path, {pump.charge_file(0, kind): charge_columns(errors=errors, currents=EQUAL, kind=kind)})
    delays, charges = pump.charge_cycles(tmp_path, 0, VDD, kind)
    assert delays == pytest.approx(np.array(schedule) + errors, abs=1e-15)
    assert sorted(charges) == pumps
    for name in pumps:
        assert charges[name] == pytest.approx(I_PUMP * (delays[zero:] - 3e-12), rel=1e-9, abs=1e-22)


def test_each_kind_of_held_run_has_its_own_files():
    assert [pump.charge_file(index) for index in range(3)] == ["charge0.txt", "charge1.txt", "charge2.txt"]
    assert [pump.charge_file(index, "static") for index in range(3)] == ["static0.txt", "static1.txt", "static2.txt"]


def test_charge_window_is_whole_and_centred_on_refo():
    # one pulse 3 ns before each edge and one 3 ns after it, both inside the window
    edges = fb_edges(CYCLES) + 0.7e-9
    time = np.linspace(0.0, pump.CHARGE_STOP, 40001)
    current = np.zeros_like(time)
    signs = np.arange(1, CYCLES + 1) * (-1.0) ** np.arange(CYCLES)
    for edge, sign in zip(edges, signs):
        before = np.abs(time - edge + 3e-9) < 50e-12
        after = np.abs(time - edge - 3e-9) < 50e-12
        current += sign * 10e-6 * (before + 2.0 * after)
    assert pump.cycle_charges(time, current, edges) == pytest.approx(signs * 10e-6 * 100e-12 * 3.0, rel=0.05, abs=0)


def test_charge_window_with_too_few_points_fails():
    wave = charge_columns()
    sparse = wave["time"][::400]
    with pytest.raises(MeasurementError, match="too few points"):
        pump.cycle_charges(sparse, np.interp(sparse, wave["time"], wave["i(vint_meter)"]), fb_edges(CYCLES))


def test_charge_window_before_the_run_starts_fails():
    wave = charge_columns()
    late = wave["time"] >= FB_FIRST + 2 * PERIOD
    with pytest.raises(MeasurementError, match="the run covers"):
        pump.cycle_charges(wave["time"][late], wave["i(vint_meter)"][late], fb_edges(CYCLES))


def test_charge_of_a_run_whose_time_runs_backwards_fails():
    wave = charge_columns()
    time = wave["time"].copy()
    time[2000], time[2001] = time[2001], time[2000]
    with pytest.raises(MeasurementError, match="backwards"):
        pump.cycle_charges(time, wave["i(vint_meter)"], fb_edges(CYCLES))


@pytest.mark.parametrize("drop", ["refo", "fb"])
def test_charge_run_with_a_missing_edge_fails(tmp_path, drop):
    wave = charge_columns()
    # the third cycle's pulse never reaches vdd/2
    inside = np.abs(wave["time"] - fb_edges(CYCLES)[2] - PERIOD / 4) < PERIOD / 4 + 100e-12
    wave[f"v({drop})"][inside] = np.minimum(wave[f"v({drop})"][inside], 0.4 * VDD)
    write_all(tmp_path, {pump.charge_file(0): wave})
    with pytest.raises(MeasurementError):
        pump.charge_cycles(tmp_path, 0, VDD)


@pytest.mark.parametrize("errors, error", [
    ([0, 1e-12, -4e-12, 2e-12, 0, 3e-12, 0, 0, 0], 4e-12),
    ([0, -1e-12, 4e-12, -2e-12, 0, -3e-12, 0, 0, 0], 4e-12),
    ([0, 0, 0, 0, 0, 0, 0, 0, -9.5e-12], 9.5e-12),
    ([12e-12, 0, 0, 0, 0, 0, 0, 0, 0], 12e-12),
])
def test_alignment_error_is_the_largest_distance_either_way(errors, error):
    delays = np.array(pump.SCHEDULE) + np.array(errors)
    assert pump.alignment_error(delays, pump.SCHEDULE) == pytest.approx(error, abs=1e-16)


@pytest.mark.parametrize("errors, passes", [({"a": 9.9e-12, "b": 2e-12}, True), ({"a": 2e-12, "b": 10.1e-12}, False),
                                            ({"a": 10.1e-12, "b": 2e-12}, False), ({"a": np.nan}, False)])
def test_alignment_beyond_the_limit_fails(errors, passes):
    if passes:
        pump.check_alignment(errors)
    else:
        with pytest.raises(MeasurementError, match="placed delays"):
            pump.check_alignment(errors)


@pytest.mark.parametrize("delays, placed", [(np.zeros(3), pump.SCHEDULE), (np.array([0, np.nan] + [0] * (CYCLES - 2)),
                                             pump.SCHEDULE), (np.zeros(0), ())], ids=["short", "not_finite", "none"])
def test_alignment_error_of_garbled_delays_fails(delays, placed):
    with pytest.raises(MeasurementError):
        pump.alignment_error(delays, placed)


def test_dc_sweeps_hold_the_window_ends_and_middle():
    found = re.findall(r"^dc Vvti (\S+) (\S+) (\S+)$", plain_deck("pump_dc"), re.M)
    assert len(found) == 2
    for start, stop, written in found:
        points = np.arange(float(start), float(stop) + float(written) / 2, float(written))
        assert float(written) == pytest.approx(pump.DC_STEP, abs=1e-12)
        for level in (pump.WINDOW[0], pump.MIDDLE, pump.WINDOW[1]):
            assert np.min(np.abs(points - level)) < 1e-9


@pytest.mark.parametrize("shift", [2e-3, -2e-3])
def test_dc_sweep_off_its_points_fails(tmp_path, shift):
    waves = dc_waves()
    waves["dc_up.txt"]["v-sweep"] = waves["dc_up.txt"]["v-sweep"] + shift
    write_all(tmp_path, waves)
    with pytest.raises(MeasurementError, match="no point at"):
        pump.dc_currents(tmp_path)


# the pump running at each end of the window, on top of the middle's offset of 3 ps
@pytest.mark.parametrize("low, high, worst", [
    (-30e-12, 45e-12, 45e-12),
    (45e-12, -30e-12, 45e-12),
    (-50e-12, 20e-12, 50e-12),
    (20e-12, -50e-12, 50e-12),
    (1e-12, -2e-12, 3e-12),
    (-90e-12, 60e-12, 90e-12),
])
def test_static_error_takes_the_worst_level(tmp_path, low, high, worst):
    waves = {}
    for index, centre in enumerate((3e-12, low, high)):
        waves[pump.charge_file(index, "static")] = charge_columns(centre, currents=EQUAL, kind="static")
    write_all(tmp_path, waves)
    offset, error, levels = pump.static_error(tmp_path, VDD)
    assert offset == pytest.approx(3e-12, abs=1e-15)
    assert error == pytest.approx(worst, abs=1e-15)
    assert levels == pytest.approx({pump.MIDDLE: 3e-12, pump.WINDOW[0]: low, pump.WINDOW[1]: high}, abs=1e-15)


# cycles that land off their schedule: the zero lies at the centre of the measured delays, and
# taken against the scheduled delays it would lie elsewhere
@pytest.mark.parametrize("centre, errors", [
    (3e-12, [0, 6e-12, -7e-12, 4e-12]),
    (-12e-12, [0, -5e-12, 8e-12, -3e-12]),
    (30e-12, [0, 2e-12, 9e-12, -8e-12]),
])
def test_static_offset_is_taken_against_the_measured_delays(tmp_path, centre, errors):
    write_all(tmp_path, static_waves(centre, errors=(errors,) * 3, currents=EQUAL))
    offset, error, levels = pump.static_error(tmp_path, VDD)
    assert offset == pytest.approx(centre, abs=1e-15)
    assert error == pytest.approx(abs(centre), abs=1e-15)


@pytest.mark.parametrize("kind", ["charge", "static"])
def test_settling_cycles_are_not_measured(tmp_path, kind):
    waves = gain_waves(currents=EQUAL) if kind == "charge" else static_waves(currents=EQUAL)
    # a dump node still drifting until the zero-delay cycle, far larger than any measured charge
    zero = pump.RUNS[kind][1]
    for index in range(len(pump.CHARGE_LEVELS)):
        columns = waves[pump.charge_file(index, kind)]
        drifting = columns["time"] < fb_edges(zero)[-1] + PERIOD / 2
        for meter in pump.METERS.values():
            if meter in columns:
                columns[meter] = columns[meter] + np.where(drifting, 50e-6, 0.0)
    write_all(tmp_path, waves)
    if kind == "charge":
        gains = pump.charge_gains(tmp_path, VDD)
        assert all(gain == pytest.approx(1.0, abs=2e-3) for gain, _ in gains.values())
    else:
        assert pump.static_error(tmp_path, VDD)[0] == pytest.approx(3e-12, abs=1e-15)
    assert pump.level_offsets(tmp_path, VDD, kind)[pump.MIDDLE] == pytest.approx(3e-12, abs=1e-15)


def test_level_offsets_come_from_the_runs_of_their_kind(tmp_path):
    centres = {"charge": (3e-12, -10e-12, 25e-12), "static": (6e-12, 14e-12, -21e-12)}
    waves = {}
    for kind, values in centres.items():
        for index, centre in enumerate(values):
            waves[pump.charge_file(index, kind)] = charge_columns(centre, currents=EQUAL, kind=kind)
    write_all(tmp_path, waves)
    for kind, values in centres.items():
        expected = dict(zip(pump.CHARGE_LEVELS, values))
        assert pump.level_offsets(tmp_path, VDD, kind) == pytest.approx(expected, abs=1e-15)
    # the charge runs by default, as the model takes them
    assert pump.level_offsets(tmp_path, VDD) == pytest.approx(dict(zip(pump.CHARGE_LEVELS, centres["charge"])),
                                                             abs=1e-15)


def test_charge_of_one_sign_fails(tmp_path):
    write_all(tmp_path, static_waves(centre=300e-12) | gain_waves(centre=-300e-12))
    with pytest.raises(MeasurementError, match="one sign"):
        pump.static_error(tmp_path, VDD)
    with pytest.raises(MeasurementError, match="one sign"):
        pump.level_offsets(tmp_path, VDD)


@pytest.mark.parametrize("name", ["static0.txt", "static2.txt"])
def test_static_vector_that_is_not_finite_fails(tmp_path, name):
    waves = static_waves()
    # a point inside the window of the zero-delay cycle
    zero = pump.RUNS["static"][1]
    index = np.searchsorted(waves[name]["time"], fb_edges(STATIC_CYCLES)[zero])
    waves[name]["i(vint_meter)"][index] = np.nan
    write_all(tmp_path, waves)
    with pytest.raises(MeasurementError):
        pump.static_error(tmp_path, VDD)


@pytest.mark.parametrize("missing", ["static0.txt", "static1.txt", "static2.txt"])
def test_missing_static_file_fails(tmp_path, missing):
    # the charge runs' files hold no static run
    waves = static_waves() | charge_waves()
    del waves[missing]
    write_all(tmp_path, waves)
    with pytest.raises(spice.SimulationError):
        pump.static_error(tmp_path, VDD)


def test_static_run_that_ends_inside_the_last_window_fails(tmp_path):
    waves = static_waves()
    waves["static0.txt"] = charge_columns(stop=fb_edges(STATIC_CYCLES)[-1] + 1e-9, kind="static")
    write_all(tmp_path, waves)
    with pytest.raises(MeasurementError, match="the run covers"):
        pump.static_error(tmp_path, VDD)


# dc currents

def test_dc_currents_of_each_pump_level_and_direction(tmp_path):
    scaled = {("int", 0.35, "up"): 1.1, ("prop", 1.35, "dn"): 0.7, ("prop", 0.85, "up"): 1.3}
    write_all(tmp_path, dc_waves(levels=scaled))
    currents = pump.dc_currents(tmp_path)
    assert len(currents) == 2 * len(pump.CHARGE_LEVELS) * 2
    for (name, level, direction), current in currents.items():
        expected = CURRENTS[name][0 if direction == "up" else 1] * scaled.get((name, level, direction), 1.0)
        assert current == pytest.approx(expected, rel=1e-9), (name, level, direction)


@pytest.mark.parametrize("change", ["swapped", "int_only_sinks", "prop_dead_down"])
def test_dc_current_the_wrong_way_fails(tmp_path, change):
    waves = dc_waves()
    if change == "swapped":
        waves = {"dc_up.txt": waves["dc_dn.txt"], "dc_dn.txt": waves["dc_up.txt"]}
    elif change == "int_only_sinks":
        waves["dc_up.txt"]["i(vint_meter)"][1] = -10e-6
    else:
        waves["dc_dn.txt"]["i(vprop_meter)"][2] = 0.0
    write_all(tmp_path, waves)
    with pytest.raises(MeasurementError, match="does not flow"):
        pump.dc_currents(tmp_path)


@pytest.mark.parametrize("missing", ["dc_up.txt", "dc_dn.txt"])
def test_dc_current_without_a_run_fails(tmp_path, missing):
    waves = dc_waves()
    del waves[missing]
    write_all(tmp_path, waves)
    with pytest.raises(spice.SimulationError):
        pump.dc_currents(tmp_path)


def test_dc_current_of_a_garbled_or_short_sweep_fails(tmp_path):
    waves = dc_waves()
    del waves["dc_dn.txt"]["i(vprop_meter)"]
    write_all(tmp_path, waves)
    with pytest.raises(spice.SimulationError, match="lacks"):
        pump.dc_currents(tmp_path)
    waves = dc_waves()
    waves["dc_up.txt"] = {name: values[:2] for name, values in waves["dc_up.txt"].items()}
    write_all(tmp_path, waves)
    with pytest.raises(MeasurementError, match="no point at 1.35"):
        pump.dc_currents(tmp_path)


# charge gains

def test_charge_gains_of_settled_pumps(tmp_path):
    write_all(tmp_path, gain_waves())
    gains = pump.charge_gains(tmp_path, VDD)
    assert len(gains) == 2 * len(pump.CHARGE_LEVELS) * len(pump.GAIN_OFFSETS)
    for (name, level, delay), (gain, current) in gains.items():
        assert gain == pytest.approx(1.0, abs=2e-3)
        assert current == pytest.approx(CURRENTS[name][0 if delay > 0 else 1], rel=1e-9)


@pytest.mark.parametrize("name, delay, gain", [
    ("int", pump.SMALL_OFFSET, 1.65),
    ("int", -pump.LARGE_OFFSET, 0.8),
    ("prop", -pump.SMALL_OFFSET, 1.2),
    ("prop", pump.LARGE_OFFSET, 0.5),
])
def test_charge_gain_of_one_pump_and_direction(tmp_path, name, delay, gain):
    write_all(tmp_path, gain_waves(gains={(name, delay): gain}))
    gains = pump.charge_gains(tmp_path, VDD)
    for key, (measured, _) in gains.items():
        expected = gain if key[0] == name and key[2] == delay else 1.0
        assert measured == pytest.approx(expected, abs=3e-3), key


def test_charge_gain_is_taken_over_the_measured_delays(tmp_path):
    # the 20 ps cycles land 6 ps off their schedule, which would read as gains of 1.3 and 0.7
    errors = np.zeros(CYCLES)
    errors[pump.SCHEDULE.index(pump.SMALL_OFFSET)] = 6e-12
    errors[pump.SCHEDULE.index(-pump.SMALL_OFFSET)] = 6e-12
    write_all(tmp_path, gain_waves(errors=(errors,) * 3))
    assert all(gain == pytest.approx(1.0, abs=2e-3) for gain, _ in pump.charge_gains(tmp_path, VDD).values())


@pytest.mark.parametrize("name, level, direction, scale", [
    ("int", pump.MIDDLE, "up", 2.0), ("prop", pump.WINDOW[0], "dn", 0.5), ("int", pump.WINDOW[1], "dn", 1.25)])
def test_charge_gain_takes_the_dc_current_of_its_direction_and_level(tmp_path, name, level, direction, scale):
    waves = gain_waves() | dc_waves(levels={(name, level, direction): scale})
    write_all(tmp_path, waves)
    for (pump_name, gain_level, delay), (gain, current) in pump.charge_gains(tmp_path, VDD).items():
        chosen = (pump_name, gain_level, "up" if delay > 0 else "dn") == (name, level, direction)
        assert gain == pytest.approx(1.0 / scale if chosen else 1.0, abs=2e-3), (pump_name, gain_level, delay)
        assert current == pytest.approx(CURRENTS[pump_name][0 if delay > 0 else 1] * (scale if chosen else 1.0),
                                        rel=1e-9)


def test_charge_gain_at_one_level(tmp_path):
    waves = gain_waves()
    # the low end alone at half gain
    waves[pump.charge_file(1)] = charge_columns(gains={("int", pump.SMALL_OFFSET): 0.5})
    write_all(tmp_path, waves)
    gains = pump.charge_gains(tmp_path, VDD)
    assert gains[("int", pump.WINDOW[0], pump.SMALL_OFFSET)][0] == pytest.approx(0.5, abs=3e-3)
    assert gains[("int", pump.MIDDLE, pump.SMALL_OFFSET)][0] == pytest.approx(1.0, abs=3e-3)
    assert gains[("int", pump.WINDOW[1], pump.SMALL_OFFSET)][0] == pytest.approx(1.0, abs=3e-3)


def test_charge_gain_of_a_cycle_on_the_wrong_side_fails(tmp_path):
    errors = np.zeros(CYCLES)
    errors[pump.SCHEDULE.index(pump.SMALL_OFFSET)] = -25e-12
    write_all(tmp_path, gain_waves(errors=(errors,) * 3))
    with pytest.raises(MeasurementError, match="from the zero-delay cycle"):
        pump.charge_gains(tmp_path, VDD)


@pytest.mark.parametrize("missing", ["charge1.txt", "charge2.txt", "dc_up.txt"])
def test_charge_gain_without_a_run_fails(tmp_path, missing):
    waves = gain_waves()
    del waves[missing]
    write_all(tmp_path, waves)
    with pytest.raises(spice.SimulationError):
        pump.charge_gains(tmp_path, VDD)


def test_charge_gain_of_a_garbled_run_fails(tmp_path):
    waves = gain_waves()
    del waves["charge2.txt"]["i(vprop_meter)"]
    write_all(tmp_path, waves)
    with pytest.raises(spice.SimulationError, match="lacks"):
        pump.charge_gains(tmp_path, VDD)
    (tmp_path / "charge2.txt").write_text(" time i(vint_meter) i(vprop_meter) v(refo) v(fb)\n"
                                          " 0 1e-6 1e-6 0 0\n 1e-12 oops 2e-6 0 0\n")
    with pytest.raises(spice.SimulationError):
        pump.charge_gains(tmp_path, VDD)


@pytest.mark.parametrize("gains, worst", [
    ([1.05, 0.92], 0.92),
    ([0.92, 1.05], 0.92),
    ([1.12, 0.95], 1.12),
    ([0.95, 1.12], 1.12),
    ([1.0], 1.0),
    ([0.99, 1.3, 0.65, 1.01], 0.65),
])
def test_farthest_from_one(gains, worst):
    assert pump.farthest_from_one(gains) == worst


@pytest.mark.parametrize("gains", [[], [1.0, np.nan], [np.inf, 1.0]])
def test_farthest_from_one_of_nothing_or_garbage_fails(gains):
    with pytest.raises(MeasurementError):
        pump.farthest_from_one(gains)


def ratio_currents(prop_up, prop_dn, int_up, int_dn, level=pump.MIDDLE):
    """dc currents with the given values at level, and others elsewhere."""
    currents = {}
    for name, up, dn in (("prop", prop_up, prop_dn), ("int", int_up, int_dn)):
        currents |= {(name, level, "up"): up, (name, level, "dn"): dn,
                     (name, pump.WINDOW[0], "up"): 3 * up, (name, pump.WINDOW[0], "dn"): 3 * dn}
    return currents


def test_current_ratio_of_the_design():
    # 250 uA of the proportional pump at its lock code is 15.625 uA a unit, and 78.125 uA is five units
    assert pump.current_ratio(ratio_currents(250e-6, 250e-6, 78.125e-6, 78.125e-6)) == pytest.approx(5.0, rel=1e-12)


@pytest.mark.parametrize("up, dn", [(80e-6, 76e-6), (76e-6, 80e-6)])
def test_current_ratio_takes_the_mean_of_up_and_down_either_way(up, dn):
    assert pump.current_ratio(ratio_currents(250e-6, 250e-6, up, dn)) == pytest.approx(78e-6 / 15.625e-6, rel=1e-12)


def test_current_ratio_catches_a_mirror_four_times_wide():
    assert pump.current_ratio(ratio_currents(250e-6, 250e-6, 312.5e-6, 312.5e-6)) == pytest.approx(20.0, rel=1e-12)
    # a proportional pump twice as strong halves it
    assert pump.current_ratio(ratio_currents(500e-6, 500e-6, 78.125e-6, 78.125e-6)) == pytest.approx(2.5, rel=1e-12)


@pytest.mark.parametrize("currents", [
    {key: value for key, value in ratio_currents(250e-6, 250e-6, 78e-6, 78e-6).items() if key[0] != "int"},
    {key: value for key, value in ratio_currents(250e-6, 250e-6, 78e-6, 78e-6).items() if key[1] != pump.MIDDLE},
    {key: value for key, value in ratio_currents(250e-6, 250e-6, 78e-6, 78e-6).items() if key[2] != "dn"},
    ratio_currents(250e-6, np.nan, 78e-6, 78e-6),
    ratio_currents(250e-6, 250e-6, 78e-6, 0.0),
    {},
])
def test_current_ratio_of_missing_or_garbled_currents_fails(currents):
    with pytest.raises(MeasurementError):
        pump.current_ratio(currents)


def test_gain_names():
    assert pump.gain_name("int", 0.35, 20e-12) == "int_lag_20ps_0v35"
    assert pump.gain_name("prop", 1.35, -200e-12) == "prop_lead_200ps_1v35"
    assert pump.level_name("dc_current_int_dn_ua", 0.85) == "dc_current_int_dn_ua_0v85"


# forced levels

def force_columns(up=1.25, dn=0.45, stop=2 * pump.FORCE_TIME, tau=5e-9):
    time = np.arange(0.0, stop + 50e-12, 100e-12)
    rising = up - (up - VP0) * np.exp(-time / tau)
    turn = up - (up - VP0) * np.exp(-pump.FORCE_TIME / tau)
    falling = dn + (turn - dn) * np.exp(-(time - pump.FORCE_TIME) / tau)
    return {"time": time, "v(vtp)": np.where(time <= pump.FORCE_TIME, rising, falling)}


@pytest.mark.parametrize("up, dn", [(1.25, 0.45), (1.05, 0.62)])
def test_forced_levels(tmp_path, up, dn):
    write_all(tmp_path, {"force.txt": force_columns(up, dn)})
    assert pump.forced_levels(tmp_path) == pytest.approx((up, dn), abs=1e-4)


def test_missing_force_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        pump.forced_levels(tmp_path)


def test_force_run_that_is_not_finite_fails(tmp_path):
    wave = force_columns()
    wave["v(vtp)"][-100:] = np.nan
    write_all(tmp_path, {"force.txt": wave})
    with pytest.raises(MeasurementError):
        pump.forced_levels(tmp_path)


def test_force_run_that_ends_early_fails(tmp_path):
    write_all(tmp_path, {"force.txt": force_columns(stop=1.5 * pump.FORCE_TIME)})
    with pytest.raises(MeasurementError):
        pump.forced_levels(tmp_path)


def test_force_run_that_starts_late_fails(tmp_path):
    wave = force_columns()
    late = wave["time"] >= 2 * pump.FORCE_TIME - 0.5e-9
    write_all(tmp_path, {"force.txt": {name: values[late] for name, values in wave.items()}})
    with pytest.raises(MeasurementError, match="the run covers"):
        pump.forced_levels(tmp_path)


# printed figures

RIPPLE = {"v(vtp)": 1e-3, "v(vti)": 0.2e-3}


def spur_columns(ripple=RIPPLE, offset=3e-12, errors=None, stop=pump.SPUR_STOP):
    fb = fb_edges(pump.SPUR_CYCLES)
    refo = fb - offset - (np.zeros(fb.size) if errors is None else np.asarray(errors, dtype=float))
    columns = sampled(stop, {"v(refo)": clock(refo), "v(fb)": clock(fb)}, step=20e-12)
    tone = np.cos(2 * np.pi * columns["time"] / PERIOD)
    return columns | {vector: 0.85 + size * tone for vector, size in ripple.items()}


def expected_spur(ripple=RIPPLE):
    # narrowband FM: each port's ripple times its gain, in phase, over the reference frequency
    return 20 * np.log10((KVP * ripple["v(vtp)"] + KVI * ripple["v(vti)"]) * PERIOD / 2)


@pytest.mark.parametrize("ripple", [RIPPLE, {"v(vtp)": 0.1e-3, "v(vti)": 2e-3}])
def test_spur_of_a_known_ripple(ripple):
    assert pump.spur(spur_columns(ripple), KVP, KVI) == pytest.approx(expected_spur(ripple), abs=1e-3)


def test_spur_follows_the_gains():
    # twice both gains is twice the deviation, so 6 dB more
    assert pump.spur(spur_columns(), 2 * KVP, 2 * KVI) == pytest.approx(expected_spur() + 20 * np.log10(2), abs=1e-3)


def test_spur_run_that_ends_early_fails():
    with pytest.raises(MeasurementError, match="ends at"):
        pump.spur(spur_columns(stop=pump.SPUR_STOP - PERIOD), KVP, KVI)


@pytest.mark.parametrize("vector", ["time", "v(vtp)", "v(vti)"])
def test_spur_of_a_garbled_run_fails(vector):
    missing = spur_columns()
    del missing[vector]
    with pytest.raises(spice.SimulationError, match="lacks"):
        pump.spur(missing, KVP, KVI)
    not_finite = spur_columns()
    not_finite[vector][-5] = np.inf
    with pytest.raises(MeasurementError, match="not finite"):
        pump.spur(not_finite, KVP, KVI)


@pytest.mark.parametrize("offset, errors, error", [
    (3e-12, None, 0.0),
    (-14e-12, [0, 0, 2e-12, 0, 0, -5e-12, 0, 0, 0, 1e-12], 5e-12),
    (25e-12, [0, 0, -2e-12, 0, 0, 5e-12, 0, 0, 0, 7e-12], 7e-12),
])
def test_spur_alignment_against_the_offset(offset, errors, error):
    assert pump.spur_alignment(spur_columns(offset=offset, errors=errors), VDD, offset) == pytest.approx(error, abs=1e-15)


def test_spur_alignment_of_a_short_run_fails():
    with pytest.raises(MeasurementError, match="refo edges"):
        pump.spur_alignment(spur_columns(stop=fb_edges(pump.SPUR_CYCLES)[-2] + 1e-9), VDD, 3e-12)


class PumpRuns:
    """Stands in for spice.run_file and writes the prepared files that each deck asks for."""

    def __init__(self, waves):
        self.waves = waves
        self.decks = {}
        self.setups = {}

    def __call__(self, deck, workdir, name=None):
        deck_text = Path(deck).read_text()
        include = re.search(r"^\.include (\S+_setup\.spice)$", deck_text, re.M).group(1)
        self.decks[name] = deck_text
        self.setups[name] = (Path(workdir) / include).read_text()
        for file in re.findall(r"^wrdata (\S+)", deck_text, re.M):
            if file in self.waves:
                write_wrdata(Path(workdir) / file, self.waves[file])
        return ""


# each level's cycles off their schedule by up to 2, 4 and 6 ps, in the static and in the charge runs
STATIC_ERRORS = tuple(np.array([0, 1, -1, 2]) * scale * 1e-12 for scale in (1, 2, -3))
LEVEL_ERRORS = tuple(np.array([0, 1, -1, 0, 0, 2, -2, 1, 0]) * scale * 1e-12 for scale in (1, 2, -3))
# the integral pump's zero at each level, the middle first
STATIC_CENTRES = (3e-12, -2e-12, 5e-12)


def bench_waves(errors=STATIC_ERRORS, spur_errors=None, centres=STATIC_CENTRES):
    """The pump bench's files, with equal integral currents so that each level's offset is its centre."""
    waves = vco_waves() | {"align.txt": align_columns()}
    for index, centre in enumerate(centres):
        waves[pump.charge_file(index, "static")] = charge_columns(centre, errors[index], currents=EQUAL, kind="static")
    return waves | {"spur.txt": spur_columns(errors=spur_errors)}


def gain_bench_waves(errors=LEVEL_ERRORS, gains=None, levels=None):
    return {"align.txt": align_columns()} | dc_waves(levels=levels) | charge_waves(errors=errors, gains=gains)


def run_main(tmp_path, monkeypatch, capsys, runs, bench=pump.main):
    env = {"dir": str(tmp_path), "vdd": VDD, "root": ".", "header": "header.spice", "netlist": "cells.spice"}
    monkeypatch.setattr(spice, "signoff_env", lambda: env)
    monkeypatch.setattr(spice, "run_file", runs)
    monkeypatch.setattr(pump.vco, "reference_point", lambda *args: {"vb": 1.15, "vtp": 0.85, "ivco": 1.0})
    monkeypatch.setattr(pump.vco, "oscillator_points", lambda env, name, bands, *args: {band: {} for band in bands})
    monkeypatch.setattr(pump.vco, "nodeset_lines", lambda values: ".nodeset v(xvco.gmp)=1.35")
    bench()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def check_setup(setup, loads, code):
    for node, load in loads.items():
        value = float(re.search(rf"\bload_{node}=(\S+)", setup).group(1))
        assert value == pytest.approx(load, rel=1e-2, abs=0)
    assert re.search(r"^\.param ptrim=(\d+)$", setup, re.M).group(1) == str(code)


def check_placed(setup, delays):
    rises, _ = setup_rises(setup)
    assert fb_edges(len(delays)) - (rises + pump.EDGE / 2 + REFO_DELAY) == pytest.approx(delays, abs=1e-15)


def check_plain_alignment(setup, kit):
    assert "Vref" not in setup and "ptrim" not in setup
    assert f".include {kit}" in setup.splitlines()


# the worst level at either end of the window, with either sign, or the middle itself
@pytest.mark.parametrize(
    "centres, worst",
    [
        ((3e-12, -2e-12, 5e-12), 5.0),
        ((3e-12, -7e-12, 5e-12), 7.0),
        ((3e-12, 1e-12, -2e-12), 3.0),
    ],
    ids=["high_end", "low_end", "middle"],
)
def test_main_prints_the_signoff_figures(tmp_path, monkeypatch, capsys, kit, centres, worst):
    runs = PumpRuns(bench_waves(centres=centres))
    printed = run_main(tmp_path, monkeypatch, capsys, runs)
    assert printed == pytest.approx({
        "static_error_ps": worst,
        "static_offset_ps": 3.0,
        "lock_vti_v": 0.85,
        "static_offset_lock_ps": 3.0,
        "static_offset_ps_0v35": centres[1] * 1e12,
        "static_offset_ps_1v35": centres[2] * 1e12,
        "align_error_ps_0v85": 2.0,
        "align_error_ps_0v35": 4.0,
        "align_error_ps_1v35": 6.0,
        "align_error_ps_spur": 0.0,
        "spur_dbc": expected_spur(),
        "kvp_mhz_per_v": 245.0,
        "kvi_mhz_per_v": 65.0,
        "vtp_load_pf": 0.9,
        "vti_load_pf": 0.3,
        "vp0_v": 0.80,
        "vi0_v": 0.85,
        "vb_v": 1.15,
    }, rel=2e-3, abs=2e-3)
    assert list(runs.decks) == ["pump_vco", "pump_align", "pump_static", "pump_spur"]

    # the measured loads and the codes reach the pump decks, and each clocked deck places its edges from the alignment
    for name in ("pump_static", "pump_spur"):
        check_setup(runs.setups[name], LOADS, pump.LOCK_CODE)
    check_placed(runs.setups["pump_static"], pump.STATIC_SCHEDULE)
    check_placed(runs.setups["pump_spur"], [3e-12] * pump.SPUR_CYCLES)
    check_plain_alignment(runs.setups["pump_align"], kit)


# the integral pump's 200 ps lag stretched, its dn current at 0.35 V raised, and the proportional pump's
# dn current at 1.35 V scaled
@pytest.mark.parametrize("stretch, scale, worst", [(1.1, 0.8, 1.25), (1.3, 1 / 0.9, 1.3), (1.1, 1.6, 0.625),
                                                   (0.7, 0.8, 0.7)])
def test_gain_main_prints_the_gains_and_currents(tmp_path, monkeypatch, capsys, kit, stretch, scale, worst):
    levels = {("prop", pump.WINDOW[1], "dn"): scale, ("int", pump.WINDOW[0], "dn"): 1.2}
    runs = PumpRuns(gain_bench_waves(gains={("int", pump.LARGE_OFFSET): stretch}, levels=levels))
    printed = run_main(tmp_path, monkeypatch, capsys, runs, pump.gain_main)

    def gain(name, level, delay):
        scaled = levels.get((name, level, "up" if delay > 0 else "dn"), 1.0)
        return (stretch if (name, delay) == ("int", pump.LARGE_OFFSET) else 1.0) / scaled

    def current(name, level, direction):
        return CURRENTS[name][0 if direction == "up" else 1] * levels.get((name, level, direction), 1.0)

    assert printed == pytest.approx({
        "align_error_ps_0v85": 2.0,
        "align_error_ps_0v35": 4.0,
        "align_error_ps_1v35": 6.0,
        "charge_gain_worst": worst,
        # at mid-window, the integral pump's 155 uA over the proportional pump's mean of 250 and 240 uA at its
        # lock code of 16
        "int_to_unit_ratio": 155.0 / (245.0 / 16),
    } | {f"charge_gain_{pump.gain_name(name, level, delay)}": gain(name, level, delay) for name in pump.METERS
         for level in pump.CHARGE_LEVELS for delay in pump.GAIN_OFFSETS}
      | {pump.level_name(f"dc_current_{name}_{direction}_ua", level): current(name, level, direction) * 1e6
         for name in pump.METERS for level in pump.CHARGE_LEVELS for direction in pump.DIRECTIONS}, rel=3e-3, abs=3e-3)
    assert list(runs.decks) == ["pump_align", "pump_dc", "pump_charge"]

    # the held runs take the bench's own loads, and no oscillator deck runs
    for name in ("pump_dc", "pump_charge"):
        check_setup(runs.setups[name], pump.HELD_LOADS, pump.LOCK_CODE)
    check_placed(runs.setups["pump_charge"], pump.SCHEDULE)
    check_plain_alignment(runs.setups["pump_align"], kit)
    assert "Vref" not in runs.setups["pump_dc"]


@pytest.mark.parametrize("bench", ["main", "gain_main"])
@pytest.mark.parametrize("level", range(3))
def test_bench_with_a_level_off_its_schedule_fails(tmp_path, monkeypatch, capsys, kit, bench, level):
    errors = [values.copy() for values in (STATIC_ERRORS if bench == "main" else LEVEL_ERRORS)]
    # a lag cycle lands 11 ps off at one level
    schedule, lag = (pump.STATIC_SCHEDULE, pump.STATIC_OFFSET) if bench == "main" else (pump.SCHEDULE, pump.SMALL_OFFSET)
    errors[level][schedule.index(lag)] = 11e-12
    waves = bench_waves(errors=tuple(errors)) if bench == "main" else gain_bench_waves(errors=tuple(errors))
    with pytest.raises(MeasurementError, match="placed delays"):
        run_main(tmp_path, monkeypatch, capsys, PumpRuns(waves), getattr(pump, bench))


def test_main_with_the_spur_off_its_offset_fails(tmp_path, monkeypatch, capsys, kit):
    spur_errors = np.where(np.arange(pump.SPUR_CYCLES) == 7, -12e-12, 0.0)
    with pytest.raises(MeasurementError, match="the spur run's edges"):
        run_main(tmp_path, monkeypatch, capsys, PumpRuns(bench_waves(spur_errors=spur_errors)))


def test_spur_that_is_not_finite_fails(tmp_path, monkeypatch, capsys, kit):
    waves = bench_waves()
    waves["spur.txt"]["v(vti)"][-20] = np.nan
    with pytest.raises(MeasurementError):
        run_main(tmp_path, monkeypatch, capsys, PumpRuns(waves))


@pytest.mark.parametrize(
    "bench, file, vector",
    [("main", "vco1.txt", "v(outn)"), ("main", "ramp.txt", "i(vvti)"), ("main", "align.txt", "v(fb)"),
     ("main", "static0.txt", "i(vint_meter)"), ("main", "static1.txt", "v(fb)"),
     ("main", "static2.txt", "v(refo)"), ("main", "spur.txt", "v(vtp)"), ("main", "spur.txt", "v(fb)"),
     ("gain_main", "align.txt", "v(ref_source)"),
     ("gain_main", "dc_up.txt", "i(vprop_meter)"), ("gain_main", "dc_dn.txt", "i(vint_meter)"),
     ("gain_main", "charge0.txt", "i(vint_meter)"), ("gain_main", "charge1.txt", "i(vprop_meter)"),
     ("gain_main", "charge2.txt", "v(refo)")],
)
def test_missing_vector_fails(tmp_path, monkeypatch, capsys, kit, bench, file, vector):
    waves = bench_waves() if bench == "main" else gain_bench_waves()
    del waves[file][vector]
    with pytest.raises((spice.SimulationError, MeasurementError)):
        run_main(tmp_path, monkeypatch, capsys, PumpRuns(waves), getattr(pump, bench))


def test_main_without_a_static_offset_prints_the_rest(tmp_path, monkeypatch, capsys, kit):
    # an integral pump whose net charge keeps one sign has no static offset, and the spur run needs one
    def no_offset(work, vdd):
        raise MeasurementError("net charge keeps one sign over the offsets tried")

    monkeypatch.setattr(pump, "static_error", no_offset)
    runs = PumpRuns(bench_waves())
    printed = run_main(tmp_path, monkeypatch, capsys, runs)
    assert list(runs.decks) == ["pump_vco", "pump_align", "pump_static"]
    for name in ("static_error_ps", "static_offset_ps", "static_offset_lock_ps", "static_offset_ps_0v35",
                 "static_offset_ps_1v35", "align_error_ps_spur", "spur_dbc"):
        assert name not in printed
    assert printed["align_error_ps_1v35"] == pytest.approx(6.0, abs=1e-3)
    assert printed["vtp_load_pf"] == pytest.approx(0.9, abs=2e-3)
    assert printed["kvi_mhz_per_v"] == pytest.approx(65.0, rel=2e-3)


@pytest.mark.parametrize("kind, decks", [("charge", ["model_align", "model_dc", "model_charge"]),
                                         ("static", ["model_align", "model_static"])])
def test_held_runs_name_their_logs_for_the_caller(tmp_path, monkeypatch, kit, kind, decks):
    runs = PumpRuns(bench_waves() | gain_bench_waves())
    monkeypatch.setattr(spice, "run_file", runs)
    aligned, errors = pump.held_runs(dict(ENV, dir=str(tmp_path)), LOADS, tmp_path, kind, "model")
    assert list(runs.decks) == decks
    assert aligned == pytest.approx((FB_FIRST + 4 * PERIOD, REFO_DELAY), abs=1e-15)
    assert errors == pytest.approx(dict(zip(pump.CHARGE_LEVELS, (2e-12, 4e-12, 6e-12))), abs=1e-15)


def test_charge_runs_are_the_held_charge_runs(tmp_path, monkeypatch, kit):
    runs = PumpRuns(gain_bench_waves())
    monkeypatch.setattr(spice, "run_file", runs)
    pump.charge_runs(dict(ENV, dir=str(tmp_path)), LOADS, tmp_path, "model")
    assert list(runs.decks) == ["model_align", "model_dc", "model_charge"]
    check_setup(runs.setups["model_charge"], LOADS, pump.LOCK_CODE)


def test_oscillator_deck_carries_the_cells_own_starting_point():
    setup = pump.vco_setup(ENV, ".nodeset v(xvco.gmp_low)=0.95")
    assert ".nodeset v(xvco.gmp_low)=0.95" in setup.splitlines()
    assert f".param band={pump.BAND}" in setup.splitlines()
    assert ".include header.spice" in setup and "coil.spice" in setup


# plain decks against the bench's own times, levels and shared circuit

DRIVEN = ("pump_align", "pump_dc", "pump_static", "pump_charge", "pump_spur", "pump_force")
CLOCKED = ("pump_align", "pump_static", "pump_charge", "pump_spur")
# each held-output deck: its tolerance and the vectors of its runs
HELD_DECKS = {"static": ("pump_static", 3, "i(vint_meter) v(refo) v(fb)"),
              "charge": ("pump_charge", 1, "i(vint_meter) i(vprop_meter) v(refo) v(fb)")}


def switch_state(text):
    """Each pfd output's and hold's level, 0 or 1, after its source line and every alter in text."""
    levels = {name: level for name, level in re.findall(r"^V(upb?|dnb?|hold) \S+ 0 (\S+)$", text, re.M)}
    for name, level in re.findall(r"^alter V(upb?|dnb?|hold) dc = (\S+)$", text, re.M):
        levels[name] = level
    return {name: {"0": 0, "{vdd}": 1, "$&vdd": 1}[level] for name, level in levels.items()}


def pulse(deck, source):
    text = re.search(rf"^{source} \S+ 0 pulse\((.*)\)$", deck, re.M).group(1).replace("{vdd}", "1")
    return [number(value) for value in text.split()]


def test_oscillator_deck_steps_and_ramps_are_the_measured_ones():
    deck = plain_deck("pump_vco")
    alters = re.findall(r"^alter @V(vt[pi])\[pwl\] = \[ (.*) \]$", deck, re.M)
    runs = [dict(alters[index:index + 2]) for index in range(0, len(alters), 2)]
    assert len(runs) == len(pump.VCO_POINTS) + 1
    for run, (node, step) in zip(runs, pump.VCO_POINTS):
        other = "vti" if node == "vtp" else "vtp"
        assert [number(value) for value in run[node].split()] == pytest.approx([0, step, pump.VCO_RUN, step])
        assert [number(value) for value in run[other].split()] == pytest.approx([0, 0, pump.VCO_RUN, 0])
    low, high = pump.RAMP_LEVELS
    for node, (start, stop) in pump.RAMPS.items():
        assert [number(value) for value in runs[-1][node].split()] == pytest.approx(
            [0, low, start, low, stop, high, pump.RAMP_RUN, high])
        assert stop + pump.RAMP_MARGIN < pump.RAMP_RUN
    assert tran_stops(deck) == pytest.approx([pump.VCO_RUN] * (len(runs) - 1) + [pump.RAMP_RUN])
    assert re.findall(r"^wrdata (\S+)", deck, re.M) == (
        ["references.txt"] + [f"vco{index}.txt" for index in range(len(pump.VCO_POINTS))] + ["ramp.txt"])


def test_alignment_deck_runs_a_plain_reference_and_the_divider_clock():
    deck = plain_deck("pump_align")
    assert pulse(deck, "Vref") == pytest.approx(
        [0, 1, pump.CLOCK_START, pump.EDGE, pump.EDGE, PERIOD / 2 - pump.EDGE, PERIOD])
    assert tran_stops(deck) == pytest.approx([pump.ALIGN_STOP])
    # default tolerances
    assert not re.search(r"^\.option", deck, re.M | re.I)
    assert re.findall(r"^wrdata (\S+) (.*)$", deck, re.M) == [("align.txt", "v(ref_source) v(refo) v(fb)")]


@pytest.mark.parametrize("name", CLOCKED)
def test_clocked_decks_share_the_divider_clock(name):
    # fb's phase comes from the alignment run, so every deck must start the divider alike
    period = pump.DIV_PERIOD
    assert pulse(plain_deck(name), "Vdiv") == pytest.approx([0, 1, pump.DIV_START, pump.EDGE, pump.EDGE,
                                                             period / 2 - pump.EDGE, period])
    assert pump.REF_PERIOD == pytest.approx(8 * period)


@pytest.mark.parametrize("kind", ["static", "charge"])
def test_held_runs_cover_their_schedule(kind):
    name, trtol, vectors = HELD_DECKS[kind]
    deck = plain_deck(name)
    stop = STOPS[kind]
    assert tran_stops(deck) == pytest.approx([stop] * len(pump.CHARGE_LEVELS))
    assert [number(step) for step in re.findall(r"^tran \S+ \S+ 0 (\S+)$", deck, re.M)] == pytest.approx(
        [pump.MAX_STEP] * len(pump.CHARGE_LEVELS))
    assert re.findall(r"^\.option .*$", deck, re.M) == [f".option method=trap trtol={trtol} chgtol=1e-16 klu"]
    # the first scheduled fb edge lies after the divider starts, so the next one lies after the stop
    assert stop == pytest.approx(pump.DIV_START + len(pump.RUNS[kind][0]) * PERIOD)
    # the reference edges come from the setup include, and the pumps run through every transient
    assert not re.search(r"^Vref ", deck, re.M)
    assert switch_state(deck.split("\ntran ")[0])["hold"] == 0
    files = [pump.charge_file(index, kind) for index in range(len(pump.CHARGE_LEVELS))]
    assert [file for file in re.findall(r"^wrdata (\S+)", deck, re.M) if file != "leak.txt"] == files
    for file, level in zip(files, pump.CHARGE_LEVELS):
        block = deck.split(f"wrdata {file}")[0].rsplit("tran", 1)[0].rsplit("destroy all", 1)[-1]
        assert f"alter Vvti dc = {level}" in block
        assert f"alter Vvtp dc = {level}" in block
        assert f"wrdata {file} {vectors}" in deck.splitlines()


def test_static_deck_runs_only_the_released_pump():
    deck = plain_deck("pump_static")
    assert switch_state(deck) == {"hold": 0}
    assert re.findall(r"^wrdata (\S+)", deck, re.M) == ["static0.txt", "static1.txt", "static2.txt"]
    assert not re.search(r"^dc ", deck, re.M)


@pytest.mark.parametrize("kind, settling", [("charge", pump.SETTLING_CYCLES), ("static", pump.STATIC_SETTLING_CYCLES)])
def test_schedules_measure_zero_and_each_side(kind, settling):
    schedule, zero, _ = pump.RUNS[kind]
    assert schedule[:settling] == (0.0,) * settling
    assert zero == settling - 1
    if kind == "charge":
        assert sorted(schedule[settling:]) == sorted(pump.GAIN_OFFSETS)
    else:
        # one delay either side of zero, beyond the static error's 50 ps limit
        assert sorted(schedule[settling:]) == [-pump.STATIC_OFFSET, pump.STATIC_OFFSET]
        assert pump.STATIC_OFFSET > 50e-12
    assert sorted(pump.GAIN_OFFSETS) == [-pump.LARGE_OFFSET, -pump.SMALL_OFFSET, pump.SMALL_OFFSET, pump.LARGE_OFFSET]


def test_dc_deck_holds_the_pfd_outputs_in_each_state():
    deck = plain_deck("pump_dc")
    assert re.findall(r"^wrdata (\S+) (.*)$", deck, re.M) == [("dc_up.txt", "i(vint_meter) i(vprop_meter)"),
                                                              ("dc_dn.txt", "i(vint_meter) i(vprop_meter)")]
    assert re.findall(r"^\.option .*$", deck, re.M) == [".option klu"]
    assert "tran " not in deck
    blocks = re.split(r"^wrdata .*$", deck, flags=re.M)
    expected = ({"up": 1, "upb": 0, "dn": 0, "dnb": 1, "hold": 0}, {"up": 0, "upb": 1, "dn": 1, "dnb": 0, "hold": 0})
    for index, state in enumerate(expected):
        assert switch_state("".join(blocks[:index + 1])) == state, index
    assert re.search(r"^Vref ref_source 0 0$", deck, re.M) and re.search(r"^Vdiv div_source 0 0$", deck, re.M)
    assert re.search(r"^Evtp vtp 0 vti 0 1$", deck, re.M)


def test_spur_run_ends_at_the_spur_stop():
    deck = plain_deck("pump_spur")
    assert tran_stops(deck) == pytest.approx([pump.SPUR_STOP])
    # default tolerances and the tran line's own step limit
    assert re.findall(r"^\.option .*$", deck, re.M) == [".option method=trap klu"]
    assert len(re.search(r"^tran (.*)$", deck, re.M).group(1).split()) == 2
    assert pump.SPUR_STOP == pytest.approx(pump.DIV_START + pump.SPUR_CYCLES * PERIOD)
    assert re.search(r"^wrdata spur.txt v\(vtp\) v\(vti\) v\(refo\) v\(fb\)$", deck, re.M)


def test_force_deck_switches_at_the_force_time_with_the_clocks_quiet():
    deck = plain_deck("pump_force")
    up = [number(value) for value in re.search(r"^Vforce_up force_up 0 pwl\((.*)\)$", deck, re.M).group(1)
          .replace("{vdd}", "1").split()]
    assert up == pytest.approx([0, 1, pump.FORCE_TIME, 1, pump.FORCE_TIME + 100e-12, 0])
    assert tran_stops(deck) == pytest.approx([2 * pump.FORCE_TIME])
    assert re.search(r"^Vref ref_source 0 0$", deck, re.M) and re.search(r"^Vdiv div_source 0 0$", deck, re.M)


@pytest.mark.parametrize("name", DRIVEN)
def test_pump_decks_hold_the_shared_circuit_in_one_order(name):
    deck = plain_deck(name)
    includes = re.findall(r"^\.include (\S+)$", deck, re.M)
    expected = [f"{name}_setup.spice", "pump_drive.spice"]
    if name != "pump_align":
        expected.append("pump_circuit.spice")
    # the static, charge and dc decks hold both outputs, so only the spur and force decks need the filter
    if name in ("pump_spur", "pump_force"):
        expected.append("pump_filter.spice")
    assert includes == expected
    assert not re.search(r"^X", deck, re.M | re.I)
    assert not re.search(r"^Vdd ", deck, re.M | re.I)


def test_drive_holds_the_core_paths():
    drive = (pump.BENCHES / "pump_drive.spice").read_text()
    for line in ("Vdd vdd 0 {vdd}",
                 "Xref_buffer ref_source vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
                 "Xrefbuf ref refo clk vdd vss refbuf",
                 "Xdiv_buffer div_source vss vss vdd vdd divclk sky130_fd_sc_hd__clkbuf_4",
                 "Xdiv8 divclk fb vdd vss div8",
                 "Xpfd refo fb up upb dn dnb vdd vss pfd"):
        assert line in drive.splitlines()
    loads = {node: number(value) for node, value in re.findall(r"^C\w+ (\w+) vss (\S+)$", drive, re.M)
             if node not in ("fb",)}
    assert loads == pytest.approx({"refo": 10e-15, "clk": 20e-15, "divclk": 10e-15,
                                   "up": 10e-15, "upb": 10e-15, "dn": 10e-15, "dnb": 10e-15})
    assert sum(number(value) for value in re.findall(r"^C\w+ fb vss (\S+)$", drive, re.M)) == pytest.approx(25e-15)
    stages = re.search(r"^\.ic (.*)$", drive, re.M).group(1).split()
    assert sorted(stage.split("=")[0] for stage in stages) == [f"v(xdiv8.qb{index})" for index in (1, 2, 3)]


def test_circuit_leaves_the_drive_and_filter_to_their_own_files():
    circuit = (pump.BENCHES / "pump_circuit.spice").read_text()
    assert not re.search(r"^X\w* .* (lpf|pfd|refbuf|div8)$", circuit, re.M)
    assert not re.search(r"^V(dd|ss|ref|fb|div) ", circuit, re.M | re.I)
    assert not re.search(r"^R", circuit, re.M | re.I)
    assert re.search(r"^Xlpf vtp vti vb preset vdd vss lpf$", (pump.BENCHES / "pump_filter.spice").read_text(), re.M)
