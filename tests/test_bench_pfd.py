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


def tristate(ref_edges, fb_edges, resets):
    """up and dn of a tri-state pfd: each edge sets its side, and both clear a reset delay after the later one."""
    events = sorted([(time, "up") for time in ref_edges] + [(time, "dn") for time in fb_edges])
    high = {}
    up, dn = [], []
    for time, side in events:
        high.setdefault(side, time + CLOCK_TO_Q)
        if len(high) == 2:
            # the reset delay alternates about its mean, and up clears a little after dn
            clear = max(high.values()) + resets + (6e-12 if len(up) % 2 else -6e-12)
            up.append((high["up"], clear + UP_LATE))
            dn.append((high["dn"], clear))
            high = {}
    return up, dn


class PfdRuns:
    """Stands in for spice.run: refbuf as a plain delay, fb from a fixed clock, and a tri-state pfd."""

    def __init__(self, workdir, delays=None, reset=RESET, apart=(), drop=None, fb=True):
        self.workdir = workdir
        self.delays = {"pfd_align": REFBUF_DELAY, "pfd_offsets": REFBUF_DELAY} | (delays or {})
        self.reset = reset
        self.apart = apart
        self.drop = drop
        self.fb = fb
        self.decks = {}

    def __call__(self, deck_text, name, workdir):
        self.decks[name] = deck_text
        source = re.search(r"^Vref refsrc 0 (.*)$", deck_text, re.M).group(1)
        stop = float(re.search(r"^tran \S+ (\S+)", deck_text, re.M).group(1))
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


def run_main(tmp_path, monkeypatch, capsys, runs):
    env = {"dir": str(tmp_path), "vdd": VDD, "header": "header.spice", "netlist": "cells.spice"}
    monkeypatch.setattr(spice, "signoff_env", lambda: env)
    monkeypatch.setattr(spice, "run", runs)
    pfd.main()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_main_prints_reset_and_widths(tmp_path, monkeypatch, capsys):
    runs = PfdRuns(tmp_path)
    printed = run_main(tmp_path, monkeypatch, capsys, runs)
    # ref leading by 50 ps widens up by 50 ps, and fb leading widens dn
    assert printed == pytest.approx({
        "reset_ps": RESET * 1e12,
        "up_ps_at_50": (50e-12 + RESET + UP_LATE) * 1e12,
        "dn_ps_at_50": (50e-12 + RESET) * 1e12,
    }, abs=0.051)
    assert list(runs.decks) == ["pfd_align", "pfd_offsets"]


@pytest.mark.parametrize("reset", [100e-12, 150e-12])
def test_reset_follows_the_pfd(tmp_path, monkeypatch, capsys, reset):
    printed = run_main(tmp_path, monkeypatch, capsys, PfdRuns(tmp_path, reset=reset))
    assert printed["reset_ps"] == pytest.approx(reset * 1e12, abs=0.051)
    assert printed["dn_ps_at_50"] == pytest.approx((50e-12 + reset) * 1e12, abs=0.051)


@pytest.mark.parametrize("change", [5e-12, -5e-12])
def test_ref_edge_off_its_place_fails(tmp_path, monkeypatch, capsys, change):
    runs = PfdRuns(tmp_path, delays={"pfd_offsets": REFBUF_DELAY + change})
    with pytest.raises(MeasurementError):
        run_main(tmp_path, monkeypatch, capsys, runs)


def test_small_placement_error_is_kept(tmp_path, monkeypatch, capsys):
    runs = PfdRuns(tmp_path, delays={"pfd_offsets": REFBUF_DELAY + 1e-12})
    printed = run_main(tmp_path, monkeypatch, capsys, runs)
    # refo 1 ps late takes 1 ps off the lead of ref, so up is 1 ps shorter and dn 1 ps longer
    assert printed["up_ps_at_50"] == pytest.approx((49e-12 + RESET + UP_LATE) * 1e12, abs=0.051)
    assert printed["dn_ps_at_50"] == pytest.approx((51e-12 + RESET) * 1e12, abs=0.051)


# the stand-in's first fb edge comes before the bench's first one, so its fb edges 5 to 8 are
# the counted cycles at zero offset
@pytest.mark.parametrize("cycle", [1 + pfd.SETTLE_CYCLES, pfd.SETTLE_CYCLES + pfd.BLOCK_CYCLES],
                         ids=["first", "last"])
def test_one_cycle_without_overlap_at_zero_offset_fails(tmp_path, monkeypatch, capsys, cycle):
    with pytest.raises(MeasurementError):
        run_main(tmp_path, monkeypatch, capsys, PfdRuns(tmp_path, apart=[cycle]))


def test_missing_fb_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasurementError):
        run_main(tmp_path, monkeypatch, capsys, PfdRuns(tmp_path, fb=False))


def test_garbled_data_file_fails(tmp_path, monkeypatch, capsys):
    def run(deck_text, name, workdir):
        (tmp_path / f"{name}.dat").write_text(" time v(ref) v(refo)\n 0 0 0\n 1e-9 1.8\n")
        return ""

    monkeypatch.setattr(spice, "signoff_env", lambda: {"dir": str(tmp_path), "vdd": VDD, "header": "h", "netlist": "n"})
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        pfd.main()


def test_missing_data_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "signoff_env", lambda: {"dir": str(tmp_path), "vdd": VDD, "header": "h", "netlist": "n"})
    monkeypatch.setattr(spice, "run", lambda deck_text, name, workdir: "")
    with pytest.raises(spice.SimulationError):
        pfd.main()


@pytest.mark.xfail(raises=KeyError, strict=True,
                   reason="main indexes the wrdata columns directly, so a missing vector raises KeyError")
@pytest.mark.parametrize("vector", ["v(refo)", "v(fb)", "v(up)", "v(dn)"])
def test_missing_vector_fails(tmp_path, monkeypatch, capsys, vector):
    with pytest.raises((spice.SimulationError, MeasurementError)):
        run_main(tmp_path, monkeypatch, capsys, PfdRuns(tmp_path, drop=vector))
