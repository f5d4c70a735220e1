import re
from pathlib import Path

import numpy as np
import pytest

from benches import pfd
from rimtank import measure, spice
from rimtank.measure import MeasurementError

PERIOD = pfd.REF_PERIOD
VDD = 1.8
FB_FIRST = 3.9e-9
REFBUF_DELAY = 180e-12
CLOCK_TO_Q = 60e-12
RESET = 120e-12
UP_LATE = 8e-12
EDGE = 30e-12


def pulse_corners(pulses, high=VDD, edge=EDGE):
    """Corners of pulses with linear edges that cross high/2 at the given rise and fall times."""
    times, values = [0.0], [0.0]
    for rise, fall in pulses:
        times += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        values += [0.0, high, high, 0.0]
    return np.array(times), np.array(values)


# pulses and edges

def test_pulses_at_known_times():
    t, v = pulse_corners([(1e-9, 1.2e-9), (3e-9, 3.05e-9)])
    found = pfd.pulses(t, v, VDD / 2)
    assert np.array(found) == pytest.approx(np.array([(1e-9, 1.2e-9), (3e-9, 3.05e-9)]), abs=1e-16)


def test_pulses_skip_unfinished_ends():
    t, v = pulse_corners([(1e-9, 1.2e-9), (3e-9, 3.05e-9), (5e-9, 9e-9)])
    # starts high and stops while high
    keep = (t > 1.1e-9) & (t < 6e-9)
    found = pfd.pulses(t[keep], v[keep], VDD / 2)
    assert np.array(found) == pytest.approx(np.array([(3e-9, 3.05e-9)]), abs=1e-16)


def test_pulses_of_the_complement_are_the_gaps():
    t, v = pulse_corners([(1e-9, 1.2e-9), (3e-9, 3.05e-9)])
    found = pfd.pulses(t, VDD - v, VDD / 2)
    assert np.array(found) == pytest.approx(np.array([(1.2e-9, 3e-9)]), abs=1e-16)


@pytest.mark.parametrize(
    "change",
    [
        lambda t, v: (t, np.where(t > 2e-9, np.nan, v)),
        lambda t, v: (t, v[:-1]),
        lambda t, v: (t[::-1], v),
        lambda t, v: (t[:1], v[:1]),
    ],
    ids=["not_finite", "short_vector", "time_backwards", "one_point"],
)
def test_pulses_of_a_garbled_waveform_fail(change):
    t, v = change(*pulse_corners([(1e-9, 1.2e-9), (3e-9, 3.05e-9)]))
    with pytest.raises(MeasurementError):
        pfd.pulses(t, v, VDD / 2)


CANDIDATES = [(1.00e-9, 1.2e-9), (2.30e-9, 2.5e-9), (2.95e-9, 3.1e-9)]


def test_pulse_after_takes_the_one_inside_the_window():
    assert pfd.pulse_after(CANDIDATES, 2.0e-9, 0.5e-9) == CANDIDATES[1]
    # a pulse that starts before the edge belongs to another one
    assert pfd.pulse_after(CANDIDATES, 1.05e-9, 1.5e-9) == CANDIDATES[1]


@pytest.mark.parametrize("time, window", [(1.3e-9, 0.5e-9), (2.2e-9, 1e-9), (2.30e-9, 0.5e-9)],
                         ids=["none", "two", "starts_at_the_edge"])
def test_pulse_after_without_exactly_one_pulse_fails(time, window):
    with pytest.raises(MeasurementError):
        pfd.pulse_after(CANDIDATES, time, window)


def test_first_and_nearest_edge():
    edges = np.array([1e-9, 2e-9, 3e-9])
    assert pfd.first_after(edges, 1e-9) == 2e-9
    assert pfd.first_after(edges, 0.5e-9) == 1e-9
    assert pfd.nearest(edges, 2.4e-9) == 2e-9
    assert pfd.nearest(edges, 2.6e-9) == 3e-9
    assert pfd.nearest(edges, 0.1e-9) == 1e-9


def test_edges_that_are_not_there_fail():
    with pytest.raises(MeasurementError):
        pfd.first_after(np.array([1e-9, 2e-9]), 2e-9)
    with pytest.raises(MeasurementError):
        pfd.nearest(np.array([]), 2e-9)


# alignment, placement and widths

CYCLES = len(pfd.SCHEDULE)


def columns(waves, stop):
    """wrdata columns of piecewise-linear waves given by their corners, on a fine grid."""
    time = np.union1d(np.concatenate([times for times, _ in waves.values()]), np.linspace(0.0, stop, 20001))
    time = time[(time >= 0.0) & (time <= stop)]
    return {"time": time} | {name: np.interp(time, times, values) for name, (times, values) in waves.items()}


def clock(rises):
    return pulse_corners([(rise, rise + PERIOD / 2) for rise in rises])


def alignment_columns(delay=REFBUF_DELAY, refo_cycles=CYCLES + 1, fb_cycles=CYCLES + 2):
    stop = pfd.FIRST_EDGE + (CYCLES + 1) * PERIOD
    ref_rises = pfd.FIRST_EDGE + PERIOD * np.arange(refo_cycles)
    fb_rises = FB_FIRST + PERIOD * np.arange(fb_cycles)
    return columns({"v(refo)": clock(ref_rises + delay), "v(fb)": clock(fb_rises)}, stop)


def test_alignment_finds_the_delay_and_the_counted_fb_edges():
    delay, fb_edges = pfd.alignment(alignment_columns(), VDD / 2, CYCLES)
    assert delay == pytest.approx(REFBUF_DELAY, abs=1e-15)
    # the first fb edge falls inside the first ref period and is skipped
    assert fb_edges == pytest.approx(FB_FIRST + PERIOD * np.arange(1, CYCLES + 1), abs=1e-15)


def test_alignment_with_too_few_fb_edges_fails():
    with pytest.raises(MeasurementError, match=f"only {CYCLES - 1} fb edges"):
        pfd.alignment(alignment_columns(fb_cycles=CYCLES), VDD / 2, CYCLES)


def test_alignment_without_a_late_refo_edge_fails():
    with pytest.raises(MeasurementError, match="no edge after"):
        pfd.alignment(alignment_columns(refo_cycles=CYCLES), VDD / 2, CYCLES)


@pytest.mark.parametrize("vector", ["time", "v(refo)", "v(fb)"])
def test_alignment_missing_vector_fails(vector):
    data = alignment_columns()
    del data[vector]
    with pytest.raises(spice.SimulationError, match="lacks"):
        pfd.alignment(data, VDD / 2, CYCLES)


FB_EDGES = FB_FIRST + PERIOD * np.arange(1, CYCLES + 1)


def test_ref_source_places_each_edge_by_its_lead():
    source = pfd.ref_pwl(FB_EDGES, pfd.SCHEDULE, REFBUF_DELAY, VDD)
    times, values = source_corners(source, VDD, 0.0)
    rises = times[1:][(values[:-1] == 0) & (values[1:] > 0)] - pfd.EDGE
    assert rises + REFBUF_DELAY == pytest.approx(FB_EDGES - np.array(pfd.SCHEDULE), abs=1e-13)
    assert np.all(np.diff(times) > 0)


def test_ref_source_before_time_zero_fails():
    with pytest.raises(MeasurementError, match="too early"):
        pfd.ref_pwl(FB_EDGES - FB_EDGES[0] + 100e-12, pfd.SCHEDULE, REFBUF_DELAY, VDD)


def test_ref_source_for_another_count_of_cycles_fails():
    with pytest.raises(MeasurementError, match="cycles"):
        pfd.ref_pwl(FB_EDGES[:-1], pfd.SCHEDULE, REFBUF_DELAY, VDD)


def offset_columns(shift=0.0, skip_up=None):
    """refo at its placed edge moved by shift, and up and dn that clear RESET after the later edge."""
    refo_rises = FB_EDGES - np.array(pfd.SCHEDULE) + shift
    up, dn = [], []
    for cycle, (refo, fb) in enumerate(zip(refo_rises, FB_EDGES)):
        clear = max(refo, fb) + CLOCK_TO_Q + RESET
        if cycle != skip_up:
            up.append((refo + CLOCK_TO_Q, clear + UP_LATE))
        dn.append((fb + CLOCK_TO_Q, clear))
    stop = FB_EDGES[-1] + PERIOD / 2
    return columns({"v(refo)": clock(refo_rises), "v(up)": pulse_corners(up), "v(dn)": pulse_corners(dn)}, stop)


def measure_widths(data, fb_edges=FB_EDGES):
    return pfd.widths(spice.column(data, "time"), data, fb_edges, pfd.SCHEDULE, VDD / 2)


def test_widths_by_lead():
    results = measure_widths(offset_columns())
    for lead in pfd.LEADS:
        assert results[lead]["up"] == pytest.approx([max(lead, 0.0) + RESET + UP_LATE] * pfd.BLOCK_CYCLES, abs=1e-15)
        assert results[lead]["dn"] == pytest.approx([max(-lead, 0.0) + RESET] * pfd.BLOCK_CYCLES, abs=1e-15)
        assert results[lead]["both"] == pytest.approx([RESET] * pfd.BLOCK_CYCLES, abs=1e-15)


@pytest.mark.parametrize("shift", [3e-12, -3e-12])
def test_widths_with_refo_off_its_place_fail(shift):
    with pytest.raises(MeasurementError, match="ref leads fb"):
        measure_widths(offset_columns(shift))


def test_widths_keep_a_small_placement_error():
    results = measure_widths(offset_columns(1e-12))
    assert results[50e-12]["up"] == pytest.approx([49e-12 + RESET + UP_LATE] * pfd.BLOCK_CYCLES, abs=1e-15)


def test_widths_with_a_missing_up_pulse_fail():
    with pytest.raises(MeasurementError, match="0 pulses"):
        measure_widths(offset_columns(skip_up=CYCLES - 1))


def test_widths_of_another_count_of_cycles_fail():
    with pytest.raises(MeasurementError, match="cycles"):
        measure_widths(offset_columns(), FB_EDGES[:-1])


@pytest.mark.parametrize("vector", ["v(refo)", "v(up)", "v(dn)"])
def test_widths_missing_vector_fails(vector):
    data = offset_columns()
    del data[vector]
    with pytest.raises(spice.SimulationError, match="lacks"):
        measure_widths(data)


def results_of(both=(RESET,) * 4, up=(50e-12 + RESET + UP_LATE,) * 4, dn=(50e-12 + RESET,) * 4):
    return {0.0: {"up": [RESET + UP_LATE] * 4, "dn": [RESET] * 4, "both": list(both)},
            50e-12: {"up": list(up), "dn": [RESET] * 4, "both": [RESET] * 4},
            -50e-12: {"up": [RESET + UP_LATE] * 4, "dn": list(dn), "both": [RESET] * 4}}


def test_figures_from_widths():
    assert pfd.figures(results_of(both=(110e-12, 130e-12))) == pytest.approx(
        {"reset_ps": 120.0, "up_ps_at_50": 178.0, "dn_ps_at_50": 170.0}, abs=1e-9)


@pytest.mark.parametrize("both", [(RESET, 0.0), (RESET, -20e-12)], ids=["touching", "apart"])
def test_figures_without_overlap_fail(both):
    with pytest.raises(MeasurementError, match="not high together"):
        pfd.figures(results_of(both=both))


def test_figures_without_a_counted_cycle_fail():
    with pytest.raises(MeasurementError, match="no counted cycle at 50 ps"):
        pfd.figures(results_of(up=()))


# printed figures from a behavioural pfd

def source_corners(source, vdd, stop):
    """Corners of the deck's ref source, pulse or pwl."""
    kind, body = re.fullmatch(r"(pulse|pwl)\((.*)\)", source.replace("{vdd}", str(vdd))).groups()
    numbers = [float(item) for item in body.split()]
    if kind == "pwl":
        return np.array(numbers[0::2]), np.array(numbers[1::2])
    low, high, delay, rise, fall, width, period = numbers
    times, values = [0.0], [low]
    start = delay
    while start < stop:
        times += [start, start + rise, start + rise + width, start + rise + width + fall]
        values += [low, high, high, low]
        start += period
    return np.array(times), np.array(values)


def tristate(ref_edges, fb_edges, reset):
    """up and dn of a tri-state pfd: each edge sets its side, and both clear a reset delay after the later one."""
    events = sorted([(time, "up") for time in ref_edges] + [(time, "dn") for time in fb_edges])
    high = {}
    up, dn = [], []
    for time, side in events:
        high.setdefault(side, time + CLOCK_TO_Q)
        if len(high) == 2:
            # the reset delay alternates about its mean, and up clears a little after dn
            clear = max(high.values()) + reset + (6e-12 if len(up) % 2 else -6e-12)
            up.append((high["up"], clear + UP_LATE))
            dn.append((high["dn"], clear))
            high = {}
    return up, dn


class PfdRuns:
    """Stands in for spice.run_file: refbuf as a plain delay, fb from a fixed clock, and a tri-state pfd.

    It reads the ref source and the stop time from the setup include and the vectors from the deck.
    """

    def __init__(self, delays=None, reset=RESET, apart=(), drop=None, fb=True):
        self.delays = {"pfd_align": REFBUF_DELAY, "pfd_offsets": REFBUF_DELAY} | (delays or {})
        self.reset = reset
        self.apart = apart
        self.drop = drop
        self.fb = fb
        self.setups = {}

    def __call__(self, deck, workdir, name=None):
        deck_text = Path(deck).read_text()
        setup = (Path(workdir) / "pfd_setup.spice").read_text()
        self.setups[name] = setup
        source = re.search(r"^Vref refsrc 0 (.*)$", setup, re.M).group(1)
        stop_name = re.search(r"^tran \S+ \$&(\w+) ", deck_text, re.M).group(1)
        assert re.search(rf"^\.csparam {stop_name}=\{{{stop_name}\}}$", deck_text, re.M)
        stop = float(re.search(rf"^\.param {stop_name}=(\S+)$", setup, re.M).group(1))
        file, vectors = re.search(r"^wrdata (\S+) (.*)$", deck_text, re.M).groups()

        ref_t, ref_v = source_corners(source, VDD, stop)
        refo_t = ref_t + self.delays[name]
        refo_edges = measure.crossings(refo_t, ref_v, VDD / 2, "rise")
        fb_rises = FB_FIRST + PERIOD * np.arange(int(stop / PERIOD) + 1) if self.fb else np.array([])
        fb_t, fb_v = pulse_corners([(rise, rise + PERIOD / 2) for rise in fb_rises], edge=50e-12)

        up, dn = tristate(refo_edges, fb_rises, self.reset)
        # chosen cycles keep fixed pulses that never meet, as a pfd without a working reset would
        for index, (up_pulse, dn_pulse) in enumerate(zip(up, dn)):
            if any(abs(dn_pulse[0] - CLOCK_TO_Q - fb_rises[cycle]) < 1e-12 for cycle in self.apart):
                dn[index] = (up_pulse[1] + 20e-12, up_pulse[1] + 20e-12 + RESET)
        up_t, up_v = pulse_corners(up)
        dn_t, dn_v = pulse_corners(dn)

        corners = [ref_t, refo_t, fb_t, up_t, dn_t]
        time = np.union1d(np.concatenate(corners), np.linspace(0.0, stop, 1001))
        time = time[(time >= 0.0) & (time <= stop)]
        columns = {
            "time": time,
            "v(ref)": np.interp(time, ref_t, ref_v),
            "v(refo)": np.interp(time, refo_t, ref_v),
            "v(fb)": np.interp(time, fb_t, fb_v),
            "v(up)": np.interp(time, up_t, up_v),
            "v(upb)": VDD - np.interp(time, up_t, up_v),
            "v(dn)": np.interp(time, dn_t, dn_v),
            "v(dnb)": VDD - np.interp(time, dn_t, dn_v),
        }
        names = ["time"] + [vector for vector in vectors.split() if vector != self.drop]
        table = np.column_stack([columns[vector] for vector in names])
        np.savetxt(Path(workdir) / file, table, header=" ".join(names), comments=" ")
        return ""


def bench_env(tmp_path):
    return {"dir": str(tmp_path), "vdd": VDD, "header": "header.spice", "netlist": "cells.spice"}


# unequal levels, so a swap of the two outputs shows
OUTPUTS = {"vtp": 0.8200, "vti": 0.9100}


def stand_in_oscillator(monkeypatch):
    references = {"vp0": OUTPUTS["vtp"], "vi0": 0.85, "vb": 1.15}
    monkeypatch.setattr(pfd.pump, "oscillator_figures",
                        lambda env, work, name: (250e6, 170e6, {}, references, OUTPUTS["vti"]))


def run_main(tmp_path, monkeypatch, capsys, runs):
    monkeypatch.setattr(spice, "signoff_env", lambda: bench_env(tmp_path))
    monkeypatch.setattr(spice, "run_file", runs)
    stand_in_oscillator(monkeypatch)
    pfd.main()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_main_prints_reset_and_widths(tmp_path, monkeypatch, capsys):
    runs = PfdRuns()
    printed = run_main(tmp_path, monkeypatch, capsys, runs)
    # ref leading by 50 ps widens up by 50 ps, and fb leading widens dn
    assert printed == pytest.approx({
        "reset_ps": RESET * 1e12,
        "up_ps_at_50": (50e-12 + RESET + UP_LATE) * 1e12,
        "dn_ps_at_50": (50e-12 + RESET) * 1e12,
    }, abs=0.051)
    assert list(runs.setups) == ["pfd_align", "pfd_offsets"]
    assert (tmp_path / "pfd_align.txt").is_file() and (tmp_path / "pfd_offsets.txt").is_file()


@pytest.mark.parametrize("reset", [100e-12, 150e-12])
def test_reset_follows_the_pfd(tmp_path, monkeypatch, capsys, reset):
    printed = run_main(tmp_path, monkeypatch, capsys, PfdRuns(reset=reset))
    assert printed["reset_ps"] == pytest.approx(reset * 1e12, abs=0.051)
    assert printed["dn_ps_at_50"] == pytest.approx((50e-12 + reset) * 1e12, abs=0.051)


@pytest.mark.parametrize("change", [5e-12, -5e-12])
def test_ref_edge_off_its_place_fails(tmp_path, monkeypatch, capsys, change):
    runs = PfdRuns(delays={"pfd_offsets": REFBUF_DELAY + change})
    with pytest.raises(MeasurementError, match="ref leads fb"):
        run_main(tmp_path, monkeypatch, capsys, runs)


def test_small_placement_error_is_kept(tmp_path, monkeypatch, capsys):
    runs = PfdRuns(delays={"pfd_offsets": REFBUF_DELAY + 1e-12})
    printed = run_main(tmp_path, monkeypatch, capsys, runs)
    # refo 1 ps late takes 1 ps off the lead of ref, so up is 1 ps shorter and dn 1 ps longer
    assert printed["up_ps_at_50"] == pytest.approx((49e-12 + RESET + UP_LATE) * 1e12, abs=0.051)
    assert printed["dn_ps_at_50"] == pytest.approx((51e-12 + RESET) * 1e12, abs=0.051)


# the stand-in's first fb edge comes before the bench's first one, so its fb edges from
# SETTLE_CYCLES + 1 to SETTLE_CYCLES + BLOCK_CYCLES are the counted cycles at zero offset
@pytest.mark.parametrize("cycle", [1 + pfd.SETTLE_CYCLES, pfd.SETTLE_CYCLES + pfd.BLOCK_CYCLES],
                         ids=["first", "last"])
def test_one_cycle_without_overlap_at_zero_offset_fails(tmp_path, monkeypatch, capsys, cycle):
    with pytest.raises(MeasurementError, match="not high together"):
        run_main(tmp_path, monkeypatch, capsys, PfdRuns(apart=[cycle]))


def test_missing_fb_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasurementError, match="fb edges"):
        run_main(tmp_path, monkeypatch, capsys, PfdRuns(fb=False))


def test_garbled_data_file_fails(tmp_path, monkeypatch):
    def run(deck, workdir, name=None):
        (tmp_path / "pfd.txt").write_text(" time v(ref) v(refo)\n 0 0 0\n 1e-9 1.8\n")
        return ""

    monkeypatch.setattr(spice, "signoff_env", lambda: bench_env(tmp_path))
    monkeypatch.setattr(spice, "run_file", run)
    stand_in_oscillator(monkeypatch)
    with pytest.raises(spice.SimulationError):
        pfd.main()


def test_missing_data_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "signoff_env", lambda: bench_env(tmp_path))
    monkeypatch.setattr(spice, "run_file", lambda deck, workdir, name=None: "")
    stand_in_oscillator(monkeypatch)
    with pytest.raises(spice.SimulationError):
        pfd.main()


def test_data_left_by_an_earlier_run_is_not_read(tmp_path, monkeypatch):
    (tmp_path / "pfd.txt").write_text(" time v(ref)\n 0 0\n 1e-9 1.8\n")
    monkeypatch.setattr(spice, "run_file", lambda deck, workdir, name=None: "")
    with pytest.raises(spice.SimulationError, match="no data file"):
        pfd.simulate(bench_env(tmp_path), "pfd_align", "pulse(0 1.8 2e-09 1e-10 1e-10 3.1e-09 6.4e-09)", 60e-9, OUTPUTS)


def test_the_setup_holds_the_corner_the_source_and_the_stop(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_file", PfdRuns())
    pfd.simulate(bench_env(tmp_path), "pfd_align", "pulse(0 {vdd} 2e-09 1e-10 1e-10 3.1e-09 6.4e-09)", 59.6e-9, OUTPUTS)
    assert (tmp_path / "pfd_setup.spice").read_text().splitlines() == [
        ".include header.spice",
        ".include cells.spice",
        ".param stop=5.96e-08",
        ".param vtp_level=0.8200 vti_level=0.9100",
        "Vref refsrc 0 pulse(0 {vdd} 2e-09 1e-10 1e-10 3.1e-09 6.4e-09)",
    ]
    assert not (tmp_path / "pfd.txt").exists()
    assert spice.read_wrdata(tmp_path / "pfd_align.txt")["time"][-1] == pytest.approx(59.6e-9)


def test_the_deck_names_its_setup_and_writes_every_vector_the_bench_reads():
    deck = pfd.DECK.read_text()
    assert deck.splitlines()[0] and not deck.startswith("*")
    assert re.search(r"^\.include pfd_setup\.spice$", deck, re.M)
    vectors = re.search(r"^wrdata pfd\.txt (.*)$", deck, re.M).group(1).split()
    assert {"v(refo)", "v(fb)", "v(up)", "v(dn)"} <= set(vectors)
    assert not re.search(r"^Vref", deck, re.M | re.I)
    # both pump outputs come from the setup, never at a fixed level
    assert re.search(r"^Vtp vtp 0 \{vtp_level\}$", deck, re.M)
    assert re.search(r"^Vti vti 0 \{vti_level\}$", deck, re.M)


def test_main_holds_the_pump_outputs_at_vp0_and_the_lock_vti(tmp_path, monkeypatch, capsys):
    runs = PfdRuns()
    run_main(tmp_path, monkeypatch, capsys, runs)
    for stage in ("pfd_align", "pfd_offsets"):
        assert ".param vtp_level=0.8200 vti_level=0.9100" in runs.setups[stage].splitlines()


def test_main_without_the_oscillator_deck_fails(tmp_path, monkeypatch, capsys):
    def fail(env, work, name):
        raise spice.SimulationError("pump_vco: ngspice exited with 1")

    monkeypatch.setattr(spice, "signoff_env", lambda: bench_env(tmp_path))
    monkeypatch.setattr(spice, "run_file", PfdRuns())
    monkeypatch.setattr(pfd.pump, "oscillator_figures", fail)
    with pytest.raises(spice.SimulationError):
        pfd.main()


@pytest.mark.parametrize("vector", ["v(refo)", "v(fb)", "v(up)", "v(dn)"])
def test_missing_vector_fails(tmp_path, monkeypatch, capsys, vector):
    with pytest.raises((spice.SimulationError, MeasurementError)):
        run_main(tmp_path, monkeypatch, capsys, PfdRuns(drop=vector))
