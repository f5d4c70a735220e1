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
HELD = {0.35: 0.30e-6, 0.85: 0.05e-6, 1.35: -0.075e-6}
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


@pytest.mark.parametrize("quiet", [(0.0, 7e-9), (11e-9, pump.VCO_RUN)],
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


# static phase offset, leakage and charge gains

CURRENTS = {"int": (160e-6, 150e-6), "prop": (250e-6, 240e-6)}


def schedule_columns(centre=3e-12, step=10e-12, stop=None, gains=None, currents=CURRENTS):
    """Each pump's current over the charge schedule.

    Both pulses end RESET after the later edge, and dn's end lies centre later,
    so with equal currents the net charge of a cycle is I (delay - centre).
    gains maps (pump, delay) to a stretch of the leading pulse by (gain - 1)
    times the delay, which scales that cycle's extra charge by gain.  The up
    and dn currents of a pump are its entry in currents.
    """
    gains = gains or {}
    if stop is None:
        stop = pump.CLOCK_START + len(pump.SCHEDULE) * PERIOD
    columns = {}
    grid = np.arange(0.0, stop, step)
    for name, meter in pump.METERS.items():
        up_current, down_current = currents[name]
        up, dn = [], []
        for cycle, delay in enumerate(pump.SCHEDULE):
            ref = pump.CLOCK_START + cycle * PERIOD
            fb = ref + delay
            clear = max(ref, fb) + RESET
            stretch = (gains.get((name, delay), 1.0) - 1.0) * abs(delay)
            up.append((ref - (stretch if delay > 0 else 0.0), clear))
            dn.append((fb - (stretch if delay < 0 else 0.0), clear + centre))
        up_t, up_i = pulse_corners(up, up_current)
        dn_t, dn_i = pulse_corners(dn, down_current)
        grid = np.union1d(grid, np.concatenate([up_t, dn_t]))
        columns[meter] = (up_t, up_i, dn_t, dn_i)
    grid = grid[(grid >= 0.0) & (grid <= stop)]
    result = {"time": grid}
    for meter, (up_t, up_i, dn_t, dn_i) in columns.items():
        result[meter] = np.interp(grid, up_t, up_i) - np.interp(grid, dn_t, dn_i)
    return result


def pulse_corners(pulses, current):
    times, values = [0.0], [0.0]
    for start, end in pulses:
        times += [start - 2.5e-12, start + 2.5e-12, end - 2.5e-12, end + 2.5e-12]
        values += [0.0, current, current, 0.0]
    return np.array(times), np.array(values)


def charge_waves(centre=3e-12, **options):
    return {pump.charge_file(index): schedule_columns(centre, **options) for index in range(len(pump.CHARGE_LEVELS))}


def leak_columns(held=HELD, top=pump.WINDOW[1]):
    sweep = np.round(np.arange(pump.WINDOW[0], top + 1e-6, pump.LEAK_STEP), 6)
    return {"v-sweep": sweep, "i(vint_meter)": np.interp(sweep, list(held), list(held.values()))}


def test_charge_of_every_cycle():
    wave = schedule_columns(currents={"int": (I_PUMP, I_PUMP), "prop": (I_PUMP, I_PUMP)})
    charges = pump.cycle_charges(wave["time"], wave["i(vint_meter)"])
    assert charges == pytest.approx([I_PUMP * (delay - 3e-12) for delay in pump.SCHEDULE], abs=1e-20)


def test_charge_window_is_whole_and_centred():
    # one pulse 3 ns before each edge and one 3 ns after it, both inside the window
    time = np.linspace(0.0, pump.CLOCK_START + len(pump.SCHEDULE) * PERIOD, 40001)
    current = np.zeros_like(time)
    signs = np.arange(1, len(pump.SCHEDULE) + 1) * (-1.0) ** np.arange(len(pump.SCHEDULE))
    for cycle, sign in enumerate(signs):
        edge = pump.CLOCK_START + cycle * PERIOD
        before = np.abs(time - edge + 3e-9) < 50e-12
        after = np.abs(time - edge - 3e-9) < 50e-12
        current += sign * 10e-6 * (before + 2.0 * after)
    whole = 10e-6 * 100e-12 * 3.0
    assert pump.cycle_charges(time, current) == pytest.approx(signs * whole, rel=0.05, abs=0)


def test_charge_window_with_too_few_points_fails():
    wave = schedule_columns(step=200e-12)
    sparse = wave["time"][::40]
    with pytest.raises(MeasurementError, match="too few points"):
        pump.cycle_charges(sparse, np.interp(sparse, wave["time"], wave["i(vint_meter)"]))


def test_charge_window_before_the_run_starts_fails():
    wave = schedule_columns()
    late = wave["time"] >= pump.CLOCK_START + 2 * PERIOD
    with pytest.raises(MeasurementError, match="the run covers"):
        pump.cycle_charges(wave["time"][late], wave["i(vint_meter)"][late])


def test_leakage_sweep_holds_the_window_ends_and_middle():
    deck = plain_deck("pump_static")
    start, stop, step = (float(value) for value in re.search(r"^dc Vvti (\S+) (\S+) (\S+)$", deck, re.M).groups())
    points = np.arange(start, stop + step / 2, step)
    assert points == pytest.approx([pump.WINDOW[0], pump.MIDDLE, pump.WINDOW[1]], abs=1e-9)


@pytest.mark.parametrize("shift", [2e-3, -2e-3])
def test_leakage_sweep_off_its_points_fails(tmp_path, shift):
    columns = leak_columns()
    columns["v-sweep"] = columns["v-sweep"] + shift
    write_all(tmp_path, {"leak.txt": columns} | charge_waves())
    with pytest.raises(MeasurementError, match="no point at"):
        pump.static_error(tmp_path)


def test_charge_of_a_run_whose_time_runs_backwards_fails():
    wave = schedule_columns()
    time = wave["time"].copy()
    time[2000], time[2001] = time[2001], time[2000]
    with pytest.raises(MeasurementError, match="backwards"):
        pump.cycle_charges(time, wave["i(vint_meter)"])


def test_edges_of_the_deck_follow_the_schedule():
    setup = pump.static_setup(ENV, LOADS)
    deck = plain_deck("pump_static")

    def rises(source):
        numbers = [float(item) for item in re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", setup, re.M).group(1).split()]
        times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
        return times[1:][(values[:-1] == 0) & (values[1:] > 0)] - pump.EDGE

    ref, fb = rises("Vref"), rises("Vfb")
    assert ref == pytest.approx(pump.CLOCK_START + np.arange(len(pump.SCHEDULE)) * PERIOD, abs=1e-15)
    assert fb - ref == pytest.approx(pump.SCHEDULE, abs=1e-15)
    # each charge run holds both outputs at its own level
    for index, level in enumerate(pump.CHARGE_LEVELS):
        block = deck.split(f"wrdata {pump.charge_file(index)}")[0].rsplit("tran", 1)[0]
        assert f"alter Vvti dc = {level}" in block.rsplit("destroy all", 1)[-1]
        assert f"alter Vvtp dc = {level}" in block.rsplit("destroy all", 1)[-1]


# with HELD, the window ends add 1.6 fC and -0.8 fC a cycle to the centre's charge, that is -10 ps and +5 ps
@pytest.mark.parametrize(
    "held, centre, worst",
    [
        (HELD, 3e-12, 8e-12),
        ({0.35: -0.075e-6, 0.85: 0.05e-6, 1.35: 0.30e-6}, 3e-12, 8e-12),
        ({0.35: 0.55e-6, 0.85: 0.05e-6, 1.35: 0.05e-6}, 3e-12, 17e-12),
        ({0.35: 0.05e-6, 0.85: 0.05e-6, 1.35: 0.05e-6}, -3e-12, 3e-12),
        # both ends pull the zero 2 ps and 4 ps towards no offset, so the centre is the worst
        ({0.35: 0.10e-6, 0.85: 0.05e-6, 1.35: 0.15e-6}, 3e-12, 3e-12),
    ],
    ids=["low_end", "high_end", "far_side", "no_leak", "ends_inward"],
)
def test_static_error_takes_the_worst_window_end(tmp_path, held, centre, worst):
    equal = {"int": (I_PUMP, I_PUMP), "prop": (I_PUMP, I_PUMP)}
    write_all(tmp_path, {"leak.txt": leak_columns(held)} | charge_waves(centre, currents=equal))
    offset, error, levels, measured = pump.static_error(tmp_path)
    assert offset == pytest.approx(centre, abs=1e-15)
    assert error == pytest.approx(worst, abs=1e-15)
    assert measured == pytest.approx(held, abs=1e-15)
    assert levels == pytest.approx({level: centre for level in pump.CHARGE_LEVELS}, abs=1e-15)


# the pump running at each end of the window, on top of the middle's offset of 3 ps
@pytest.mark.parametrize("low, high, worst", [
    (-30e-12, 45e-12, 45e-12),
    (45e-12, -30e-12, 45e-12),
    (-50e-12, 20e-12, 50e-12),
    (20e-12, -50e-12, 50e-12),
    (1e-12, -2e-12, 3e-12),
    (-120e-12, 60e-12, 120e-12),
])
def test_static_error_takes_the_worst_level(tmp_path, low, high, worst):
    equal = {"int": (I_PUMP, I_PUMP), "prop": (I_PUMP, I_PUMP)}
    flat = {0.35: 0.05e-6, 0.85: 0.05e-6, 1.35: 0.05e-6}
    waves = {"leak.txt": leak_columns(flat)}
    for index, centre in enumerate((3e-12, low, high)):
        waves[pump.charge_file(index)] = schedule_columns(centre, currents=equal)
    write_all(tmp_path, waves)
    offset, error, levels, _ = pump.static_error(tmp_path)
    assert offset == pytest.approx(3e-12, abs=1e-15)
    assert error == pytest.approx(worst, abs=1e-15)
    assert levels == pytest.approx({pump.MIDDLE: 3e-12, pump.WINDOW[0]: low, pump.WINDOW[1]: high}, abs=1e-15)


def test_leakage_sweep_short_of_the_window_fails(tmp_path):
    write_all(tmp_path, {"leak.txt": leak_columns(top=1.2)} | charge_waves())
    with pytest.raises(MeasurementError, match="no point at 1.35"):
        pump.static_error(tmp_path)


def test_charge_of_one_sign_fails(tmp_path):
    write_all(tmp_path, {"leak.txt": leak_columns()} | charge_waves(centre=300e-12))
    with pytest.raises(MeasurementError, match="one sign"):
        pump.static_error(tmp_path)


@pytest.mark.parametrize("name", ["leak.txt", "charge0.txt"])
def test_static_vector_that_is_not_finite_fails(tmp_path, name):
    waves = {"leak.txt": leak_columns()} | charge_waves()
    # the top of the sweep, and a point inside the window of the zero-offset cycle
    index = -1 if name == "leak.txt" else np.searchsorted(waves[name]["time"], pump.CLOCK_START + 2 * PERIOD)
    waves[name]["i(vint_meter)"][index] = np.nan
    write_all(tmp_path, waves)
    with pytest.raises(MeasurementError):
        pump.static_error(tmp_path)


@pytest.mark.parametrize("missing", ["leak.txt", "charge0.txt"])
def test_missing_static_file_fails(tmp_path, missing):
    waves = {"leak.txt": leak_columns()} | charge_waves()
    del waves[missing]
    write_all(tmp_path, waves)
    with pytest.raises(spice.SimulationError):
        pump.static_error(tmp_path)


def test_static_run_that_ends_inside_the_last_window_fails(tmp_path):
    last_edge = pump.CLOCK_START + (len(pump.SCHEDULE) - 1) * PERIOD
    write_all(tmp_path, {"leak.txt": leak_columns()} | charge_waves(stop=last_edge + 50e-12))
    with pytest.raises(MeasurementError):
        pump.static_error(tmp_path)


def test_charge_gains_of_settled_pumps(tmp_path):
    write_all(tmp_path, charge_waves())
    gains = pump.charge_gains(tmp_path)
    assert len(gains) == 2 * len(pump.CHARGE_LEVELS) * len(pump.GAIN_OFFSETS)
    for (name, level, delay), (gain, current) in gains.items():
        assert gain == pytest.approx(1.0, abs=2e-3)
        assert current == pytest.approx(CURRENTS[name][0 if delay > 0 else 1], rel=1e-3)


def test_settling_cycles_are_not_measured(tmp_path):
    assert pump.SCHEDULE[:pump.SETTLING_CYCLES] == (0.0,) * pump.SETTLING_CYCLES
    waves = charge_waves(currents={"int": (I_PUMP, I_PUMP), "prop": (I_PUMP, I_PUMP)})
    # a dump node still drifting over the settling cycles, far larger than any measured charge
    for columns in waves.values():
        time = columns["time"]
        drifting = time < pump.cycle_edge(pump.SETTLING_CYCLES - 1)
        for meter in pump.METERS.values():
            columns[meter] = columns[meter] + np.where(drifting, 50e-6, 0.0)
    write_all(tmp_path, {"leak.txt": leak_columns()} | waves)
    gains = pump.charge_gains(tmp_path)
    assert all(gain == pytest.approx(1.0, abs=2e-3) for gain, _ in gains.values())
    offset, _, _, _ = pump.static_error(tmp_path)
    assert offset == pytest.approx(3e-12, abs=1e-15)


@pytest.mark.parametrize("name, delay, gain", [
    ("int", pump.SMALL_OFFSET, 1.65),
    ("int", -pump.LARGE_OFFSET, 0.8),
    ("prop", -pump.SMALL_OFFSET, 1.2),
    ("prop", pump.LARGE_OFFSET, 0.5),
])
def test_charge_gain_of_one_pump_and_direction(tmp_path, name, delay, gain):
    write_all(tmp_path, charge_waves(gains={(name, delay): gain}))
    gains = pump.charge_gains(tmp_path)
    for key, (measured, _) in gains.items():
        expected = gain if key[0] == name and key[2] == delay else 1.0
        assert measured == pytest.approx(expected, abs=3e-3), key


def test_charge_gain_at_one_level(tmp_path):
    waves = charge_waves()
    # the low end alone at half gain
    waves[pump.charge_file(1)] = schedule_columns(gains={("int", pump.SMALL_OFFSET): 0.5})
    write_all(tmp_path, waves)
    gains = pump.charge_gains(tmp_path)
    assert gains[("int", pump.WINDOW[0], pump.SMALL_OFFSET)][0] == pytest.approx(0.5, abs=3e-3)
    assert gains[("int", pump.MIDDLE, pump.SMALL_OFFSET)][0] == pytest.approx(1.0, abs=3e-3)
    assert gains[("int", pump.WINDOW[1], pump.SMALL_OFFSET)][0] == pytest.approx(1.0, abs=3e-3)


def test_charge_gain_of_a_pump_that_only_sinks_fails(tmp_path):
    write_all(tmp_path, charge_waves(currents={"int": (0.0, 150e-6), "prop": (250e-6, 240e-6)}))
    with pytest.raises(MeasurementError, match="do not both flow"):
        pump.charge_gains(tmp_path)


@pytest.mark.parametrize("missing", ["charge1.txt", "charge2.txt"])
def test_charge_gain_without_a_level_fails(tmp_path, missing):
    waves = charge_waves()
    del waves[missing]
    write_all(tmp_path, waves)
    with pytest.raises(spice.SimulationError):
        pump.charge_gains(tmp_path)


def test_charge_gain_of_a_garbled_run_fails(tmp_path):
    waves = charge_waves()
    del waves["charge2.txt"]["i(vprop_meter)"]
    write_all(tmp_path, waves)
    with pytest.raises(spice.SimulationError, match="lacks"):
        pump.charge_gains(tmp_path)
    (tmp_path / "charge2.txt").write_text(" time i(vint_meter) i(vprop_meter)\n 0 1e-6 1e-6\n 1e-12 oops 2e-6\n")
    with pytest.raises(spice.SimulationError):
        pump.charge_gains(tmp_path)


def test_charge_gain_of_a_run_that_stops_in_the_plateau_fails(tmp_path):
    last_edge = pump.CLOCK_START + (len(pump.SCHEDULE) - 1) * PERIOD
    write_all(tmp_path, charge_waves(stop=last_edge + 1.2e-9))
    with pytest.raises(MeasurementError, match="the run covers"):
        pump.charge_gains(tmp_path)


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


def ratio_gains(prop_up, prop_dn, int_up, int_dn, level=pump.MIDDLE):
    """Charge-run results with the given plateau currents at level, and other figures elsewhere."""
    gains = {}
    for name, up, dn in (("prop", prop_up, prop_dn), ("int", int_up, int_dn)):
        for delay in pump.GAIN_OFFSETS:
            gains[(name, level, delay)] = (1.0, up if delay > 0 else dn)
            gains[(name, pump.WINDOW[0], delay)] = (1.0, 3 * (up if delay > 0 else dn))
    return gains


def test_current_ratio_of_the_design():
    # 250 uA of the proportional pump at its lock code is 15.625 uA a unit, and 78.125 uA is five units
    assert pump.current_ratio(ratio_gains(250e-6, 250e-6, 78.125e-6, 78.125e-6)) == pytest.approx(5.0, rel=1e-12)


@pytest.mark.parametrize("up, dn", [(80e-6, 76e-6), (76e-6, 80e-6)])
def test_current_ratio_takes_the_mean_of_up_and_down_either_way(up, dn):
    assert pump.current_ratio(ratio_gains(250e-6, 250e-6, up, dn)) == pytest.approx(78e-6 / 15.625e-6, rel=1e-12)


def test_current_ratio_catches_a_mirror_four_times_wide():
    assert pump.current_ratio(ratio_gains(250e-6, 250e-6, 312.5e-6, 312.5e-6)) == pytest.approx(20.0, rel=1e-12)
    # a proportional pump twice as strong halves it
    assert pump.current_ratio(ratio_gains(500e-6, 500e-6, 78.125e-6, 78.125e-6)) == pytest.approx(2.5, rel=1e-12)


@pytest.mark.parametrize("gains", [
    {key: value for key, value in ratio_gains(250e-6, 250e-6, 78e-6, 78e-6).items() if key[0] != "int"},
    {key: value for key, value in ratio_gains(250e-6, 250e-6, 78e-6, 78e-6).items() if key[1] != pump.MIDDLE},
    ratio_gains(250e-6, np.nan, 78e-6, 78e-6),
    ratio_gains(250e-6, 250e-6, 78e-6, 0.0),
    {},
])
def test_current_ratio_of_missing_or_garbled_currents_fails(gains):
    with pytest.raises(MeasurementError):
        pump.current_ratio(gains)


def test_gain_names():
    assert pump.gain_name("int", 0.35, 20e-12) == "int_lag_20ps_0v35"
    assert pump.gain_name("prop", 1.35, -200e-12) == "prop_lead_200ps_1v35"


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


def spur_columns(ripple=RIPPLE):
    time = np.arange(0.0, pump.CLOCK_START + pump.SPUR_CYCLES * PERIOD + 10e-12, 20e-12)
    tone = np.cos(2 * np.pi * time / PERIOD)
    return {"time": time} | {vector: 0.85 + size * tone for vector, size in ripple.items()}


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
    wave = spur_columns()
    early = wave["time"] <= pump.SPUR_STOP - PERIOD
    with pytest.raises(MeasurementError, match="ends at"):
        pump.spur({name: values[early] for name, values in wave.items()}, KVP, KVI)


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


def bench_waves(held=HELD):
    # equal integral currents, so the static offset is the centre's 3 ps
    currents = {"int": (I_PUMP, I_PUMP), "prop": CURRENTS["prop"]}
    return vco_waves() | charge_waves(currents=currents) | {"leak.txt": leak_columns(held),
                                                          "spur.txt": spur_columns(), "force.txt": force_columns()}


def run_main(tmp_path, monkeypatch, capsys, runs):
    env = {"dir": str(tmp_path), "vdd": 1.8, "root": ".", "header": "header.spice", "netlist": "cells.spice"}
    monkeypatch.setattr(spice, "signoff_env", lambda: env)
    monkeypatch.setattr(spice, "run_file", runs)
    monkeypatch.setattr(pump.vco, "reference_point", lambda *args: {"vb": 1.15, "vtp": 0.85, "ivco": 1.0})
    monkeypatch.setattr(pump.vco, "oscillator_points", lambda env, name, bands, *args: {band: {} for band in bands})
    monkeypatch.setattr(pump.vco, "nodeset_lines", lambda values: ".nodeset v(xvco.gmp)=1.35")
    pump.main()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# the largest held current is 0.30 uA, and the worst end moves the zero 5 ps or 14 ps from the centre
@pytest.mark.parametrize(
    "held, worst",
    [
        (HELD, 8.0),
        ({0.35: -0.075e-6, 0.85: 0.05e-6, 1.35: 0.30e-6}, 8.0),
        ({0.35: 0.05e-6, 0.85: 0.05e-6, 1.35: -0.30e-6}, 17.0),
    ],
    ids=["low_end", "high_end", "negative"],
)
def test_main_prints_the_signoff_figures(tmp_path, monkeypatch, capsys, held, worst):
    runs = PumpRuns(bench_waves(held))
    printed = run_main(tmp_path, monkeypatch, capsys, runs)
    printed = {name: value for name, value in printed.items() if not name.startswith("dc_current_")} | {
        name: printed[name] for name in ("dc_current_int_up_ua_0v35", "dc_current_int_dn_ua_0v85",
                                         "dc_current_prop_up_ua_1v35", "dc_current_prop_dn_ua_0v85")} | {
        "dc_count": len([name for name in printed if name.startswith("dc_current_")])}
    assert printed == pytest.approx({
        "static_error_ps": worst,
        "static_offset_ps": 3.0,
        "lock_vti_v": 0.85,
        "static_offset_lock_ps": 3.0,
        "static_offset_ps_0v35": 3.0,
        "static_offset_ps_1v35": 3.0,
        "held_current_pa": 0.30e6,
        "spur_dbc": expected_spur(),
        "kvp_mhz_per_v": 245.0,
        "kvi_mhz_per_v": 65.0,
        "vtp_load_pf": 0.9,
        "vti_load_pf": 0.3,
        "vtp_force_up_v": 1.25,
        "vtp_force_dn_v": 0.45,
        "vtp_force_step_v": 0.40,
        "vp0_v": 0.80,
        "vi0_v": 0.85,
        "vb_v": 1.15,
        "charge_gain_worst": 1.0,
        # 160 uA over the proportional pump's mean of 250 and 240 uA at its lock code of 16
        "int_to_unit_ratio": 160.0 / (245.0 / 16),
        "dc_current_int_up_ua_0v35": 160.0,
        "dc_current_int_dn_ua_0v85": 160.0,
        "dc_current_prop_up_ua_1v35": 250.0,
        "dc_current_prop_dn_ua_0v85": 240.0,
        "dc_count": 12,
    } | {f"charge_gain_{pump.gain_name(name, level, delay)}": 1.0 for name in pump.METERS
         for level in pump.CHARGE_LEVELS for delay in pump.GAIN_OFFSETS}, rel=2e-3, abs=2e-3)
    assert list(runs.decks) == ["pump_vco", "pump_static", "pump_spur", "pump_force"]

    # the measured loads and the codes reach the pump decks, and the spur run places fb at the measured offset
    for name, code in (("pump_static", pump.LOCK_CODE), ("pump_spur", pump.LOCK_CODE), ("pump_force", pump.TRIM_CODE)):
        for node, load in LOADS.items():
            value = float(re.search(rf"\bload_{node}=(\S+)", runs.setups[name]).group(1))
            assert value == pytest.approx(load, rel=1e-2, abs=0)
        assert re.search(r"^\.param ptrim=(\d+)$", runs.setups[name], re.M).group(1) == str(code)
    fb = re.search(r"^Vfb fb_source 0 pwl\(\S+ \S+ (\S+)", runs.setups["pump_spur"], re.M).group(1)
    assert float(fb) == pytest.approx(pump.CLOCK_START + 3e-12, abs=1e-16)
    assert "Vfb" not in runs.setups["pump_force"]


def test_spur_that_is_not_finite_fails(tmp_path, monkeypatch, capsys):
    waves = bench_waves()
    waves["spur.txt"]["v(vti)"][-20] = np.nan
    with pytest.raises(MeasurementError):
        run_main(tmp_path, monkeypatch, capsys, PumpRuns(waves))


@pytest.mark.parametrize(
    "file, vector",
    [("vco1.txt", "v(outn)"), ("ramp.txt", "i(vvti)"), ("leak.txt", "v-sweep"), ("charge0.txt", "i(vint_meter)"),
     ("charge1.txt", "i(vprop_meter)"),
     ("spur.txt", "v(vtp)"), ("force.txt", "v(vtp)")],
)
def test_missing_vector_fails(tmp_path, monkeypatch, capsys, file, vector):
    waves = bench_waves()
    del waves[file][vector]
    with pytest.raises((spice.SimulationError, MeasurementError)):
        run_main(tmp_path, monkeypatch, capsys, PumpRuns(waves))


def test_oscillator_deck_carries_the_cells_own_starting_point():
    setup = pump.vco_setup(ENV, ".nodeset v(xvco.gmp_low)=0.95")
    assert ".nodeset v(xvco.gmp_low)=0.95" in setup.splitlines()
    assert f".param band={pump.BAND}" in setup.splitlines()
    assert ".include header.spice" in setup and "coil.spice" in setup


# plain decks against the bench's own times and levels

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
            [0, low, start, low, stop, high, pump.VCO_RUN, high])
    assert tran_stops(deck) == pytest.approx([pump.VCO_RUN] * len(runs))
    assert re.findall(r"^wrdata (\S+)", deck, re.M) == (
        ["references.txt"] + [f"vco{index}.txt" for index in range(len(pump.VCO_POINTS))] + ["ramp.txt"])


def test_charge_runs_cover_the_schedule():
    assert tran_stops(plain_deck("pump_static")) == pytest.approx(
        [pump.CLOCK_START + len(pump.SCHEDULE) * PERIOD] * len(pump.CHARGE_LEVELS))


def test_spur_run_ends_at_the_spur_stop():
    assert tran_stops(plain_deck("pump_spur")) == pytest.approx([pump.SPUR_STOP])


def test_force_deck_switches_at_the_force_time():
    deck = plain_deck("pump_force")
    up = [number(value) for value in re.search(r"^Vforce_up force_up 0 pwl\((.*)\)$", deck, re.M).group(1)
          .replace("{vdd}", "1").split()]
    assert up == pytest.approx([0, 1, pump.FORCE_TIME, 1, pump.FORCE_TIME + pump.EDGE, 0])
    assert tran_stops(deck) == pytest.approx([2 * pump.FORCE_TIME])


@pytest.mark.parametrize("name", ["pump_static", "pump_spur", "pump_force"])
def test_pump_decks_hold_the_shared_circuit(name):
    deck = plain_deck(name)
    assert f".include {name}_setup.spice" in deck.splitlines()
    assert ".include pump_circuit.spice" in deck.splitlines()
    # the static deck holds both outputs, so only the spur and force decks need the filter
    assert (".include pump_filter.spice" in deck.splitlines()) == (name != "pump_static")
    assert not re.search(r"^X", deck, re.M | re.I)


def test_filter_stays_out_of_the_shared_circuit():
    circuit = (pump.BENCHES / "pump_circuit.spice").read_text()
    assert not re.search(r"^X\w* .* lpf$", circuit, re.M)
    assert re.search(r"^Xlpf vtp vti vb preset vdd vss lpf$", (pump.BENCHES / "pump_filter.spice").read_text(), re.M)


def test_main_without_a_static_offset_prints_the_rest(tmp_path, monkeypatch, capsys):
    # an integral pump whose net charge keeps one sign has no static offset, and the spur run needs one
    def no_offset(work):
        raise MeasurementError("net charge keeps one sign over the offsets tried")

    monkeypatch.setattr(pump, "static_error", no_offset)
    runs = PumpRuns(bench_waves())
    printed = run_main(tmp_path, monkeypatch, capsys, runs)
    assert list(runs.decks) == ["pump_vco", "pump_static", "pump_force"]
    for name in ("static_error_ps", "static_offset_ps", "static_offset_lock_ps", "static_offset_ps_0v35",
                 "static_offset_ps_1v35", "held_current_pa", "spur_dbc"):
        assert name not in printed
    assert printed["int_to_unit_ratio"] == pytest.approx(160.0 / (245.0 / 16), rel=2e-3)
    assert printed["charge_gain_worst"] == pytest.approx(1.0, abs=2e-3)
    assert printed["vtp_force_up_v"] == pytest.approx(1.25, abs=2e-3)
