import re
from pathlib import Path

import numpy as np
import pytest

from benches import loop
from rimtank import spice
from rimtank.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
PERIOD = loop.REF_PERIOD

NETLIST = """\
* The cells of bench loop
* vco
.subckt vco outp outn vti vtp vb b0 b1 b2 ibias vdd vss
XM1 outp outn tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=80
.ends vco

* vco_bank
.subckt vco_bank x y vss
XC1 x y sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends vco_bank

* lpf
.SUBCKT LPF vtp vti vb preset vdd vss
XR1 vtp vp0 vss sky130_fd_pr__res_high_po W=0.35 L=20
.ENDS LPF

* div2
.subckt div2 inp inn outp outn ibias vdd vss
XM1 outp inp tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4
.ends div2
"""


# netlist without the behavioural cells

def test_strip_removes_only_the_named_subcircuits():
    kept = loop.strip_subcircuits(NETLIST, {"vco", "lpf"})
    assert kept == """\
* The cells of bench loop
* vco

* vco_bank
.subckt vco_bank x y vss
XC1 x y sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends vco_bank

* lpf

* div2
.subckt div2 inp inn outp outn ibias vdd vss
XM1 outp inp tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4
.ends div2
"""


def test_strip_without_names_keeps_the_netlist():
    assert loop.strip_subcircuits(NETLIST, set()) == NETLIST
    assert loop.strip_subcircuits(NETLIST, {"pfd"}) == NETLIST


def test_strip_of_an_unterminated_subcircuit_fails():
    text = NETLIST.replace(".ends vco\n", "")
    with pytest.raises((spice.SimulationError, MeasurementError, ValueError)):
        loop.strip_subcircuits(text, {"vco"})


# edges

def square(rises, high, t_stop, edge=50e-12):
    """Clock with linear edges centred on the given rising edges and half a period later."""
    times, values = [0.0], [0.0]
    for rise in rises:
        for centre, start, stop in ((rise, 0.0, high), (rise + PERIOD / 2, high, 0.0)):
            times += [centre - edge / 2, centre + edge / 2]
            values += [start, stop]
    times.append(max(t_stop, times[-1] + edge))
    values.append(values[-1])
    return np.array(times), np.array(values)


def loop_columns(ref_rises, fb_rises, t_stop, vdd=1.8, edge=50e-12):
    ref_t, ref_v = square(ref_rises, vdd, t_stop, edge)
    fb_t, fb_v = square(fb_rises, vdd, t_stop, edge)
    time = np.union1d(np.union1d(ref_t, fb_t), np.linspace(0.0, t_stop, 201))
    time = time[time <= t_stop]
    return {
        "time": time,
        "v(xcore.refo)": np.interp(time, ref_t, ref_v),
        "v(fb)": np.interp(time, fb_t, fb_v),
        "v(xcore.vti)": np.linspace(0.84, 0.8628, time.size),
        "v(xcore.vtp)": np.linspace(0.85, 0.8419, time.size),
        "i(vdd)": np.where(time < t_stop - 200e-9, -9e-3, -7.3e-3),
    }


def write_wrdata(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments=" ")
    return path


@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_edges_of_reference_and_feedback(tmp_path, vdd):
    ref_rises = 1e-9 + PERIOD * np.arange(6)
    fb_rises = ref_rises + 1.7e-9
    # 1 ns edges, so a level other than vdd/2 moves the crossings by tens of ps
    columns = loop_columns(ref_rises, fb_rises, 40e-9, vdd, edge=1e-9)
    ref, fb = loop.edges(spice.read_wrdata(write_wrdata(tmp_path / "run.dat", columns)), vdd)
    assert ref == pytest.approx(ref_rises, abs=1e-13)
    assert fb == pytest.approx(fb_rises, abs=1e-13)


def test_edges_with_a_missing_vector_fail(tmp_path):
    columns = loop_columns(1e-9 + PERIOD * np.arange(6), 2.7e-9 + PERIOD * np.arange(6), 40e-9)
    del columns["v(fb)"]
    with pytest.raises((spice.SimulationError, MeasurementError)):
        loop.edges(spice.read_wrdata(write_wrdata(tmp_path / "run.dat", columns)), 1.8)


def test_edges_of_a_garbled_waveform_fail():
    columns = loop_columns(1e-9 + PERIOD * np.arange(6), 2.7e-9 + PERIOD * np.arange(6), 40e-9)
    columns["v(fb)"][10] = np.inf
    with pytest.raises(MeasurementError):
        loop.edges(columns, 1.8)


# preset for the behavioural oscillator

def spice_number(text):
    scale = {"meg": 1e6, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    value, suffix = re.fullmatch(r"([-+0-9.e]+?)(meg|[gkmunpf])?", text.lower()).groups()
    return float(value) * scale.get(suffix, 1.0)


def behavioural_parameters():
    model = (ROOT / "spice/behavioural/vco.spice").read_text()
    line = next(line for line in model.splitlines() if line.startswith(".param"))
    return {name: spice_number(value) for name, value in (item.split("=") for item in line.split()[1:])}


def test_preset_constants_match_the_behavioural_oscillator():
    parameters = behavioural_parameters()
    for name, value in loop.BEHAVIOURAL_VCO.items():
        assert parameters[name] == pytest.approx(value)


def test_preset_values():
    assert loop.behavioural_preset() == {"band": 4, "vti": pytest.approx(0.85 - 20.5e6 / 65e6), "ptrim": 16}
    assert loop.behavioural_preset(3) == {"band": 3, "vti": pytest.approx(0.85 + 20.5e6 / 65e6), "ptrim": 16}


@pytest.mark.parametrize("band", range(8))
def test_preset_gives_2g5_on_the_behavioural_equation(band):
    parameters = behavioural_parameters()
    preset = loop.behavioural_preset(band)
    frequency = (parameters["f_center"] + parameters["kvi"] * (preset["vti"] - 0.85)
                 + parameters["band_step"] * (band - 3.5))
    assert frequency == pytest.approx(2.5e9, abs=1.0)


# closed-loop figures from prepared runs

LOCK_RUN = 0.4e-6
ERRORS = np.concatenate([
    np.linspace(480e-12, 25e-12, 30),
    np.tile([10e-12, -6e-12], 11),
    [3e-12, -12e-12, 7e-12, 4e-12, 4e-12, 4e-12, 4e-12, 4e-12, 4e-12, 4e-12],
])


class LoopRuns:
    """Stands in for spice.run: a prerun with fb 1.7 ns after ref, then the closed loop with the given errors."""

    def __init__(self, workdir, errors=ERRORS):
        self.workdir = workdir
        self.errors = errors
        self.decks = {}

    def __call__(self, deck_text, name, workdir):
        self.decks[name] = deck_text
        if name == "prerun":
            ref = 1e-9 + PERIOD * np.arange(7)
            columns = loop_columns(ref, ref + 1.7e-9, loop.ENABLE_TIME)
        else:
            t_stop = loop.ENABLE_TIME + LOCK_RUN
            ref = 2.2e-9 + PERIOD * np.arange(68)
            # errors are taken from the first reference edge after the enable
            errors = np.concatenate([np.full(6, 500e-12), self.errors])
            columns = loop_columns(ref, ref + errors, t_stop)
        write_wrdata(self.workdir / f"{name}.dat", columns)
        return ""


def loop_env(tmp_path):
    (tmp_path / "netlist.spice").write_text(NETLIST)
    return {"root": str(ROOT), "header": str(tmp_path / "header.spice"), "netlist": str(tmp_path / "netlist.spice"),
            "vdd": 1.8}


def test_loop_figures(tmp_path, monkeypatch):
    env = loop_env(tmp_path)
    runs = LoopRuns(tmp_path)
    monkeypatch.setattr(spice, "run", runs)
    figures = loop.run_loop(env, set(loop.CELLS), tmp_path, LOCK_RUN)
    assert (tmp_path / "cells.spice").read_text() == loop.strip_subcircuits(NETLIST, set(loop.CELLS))

    # the reference is moved so that fb lags it by the 500 ps phase step at the enable
    assert "(time - 2.200000e-09)" in runs.decks["loop"]
    assert figures["first_error_ps"] == pytest.approx(480.0, abs=1e-3)
    assert figures["residual_ps"] == pytest.approx(12.0, abs=1e-3)
    # the first error under 20 ps is the 31st, at the 31st reference edge after the enable
    assert figures["settle_us"] == pytest.approx((2.2e-9 + 36 * PERIOD - loop.ENABLE_TIME) * 1e6, abs=1e-6)
    assert figures["power_mw"] == pytest.approx(7.3 * 1.8, rel=1e-3)
    assert figures["vti_end_v"] == pytest.approx(0.8628)
    assert figures["vtp_end_v"] == pytest.approx(0.8419)
    assert (figures["band"], figures["ptrim"]) == (4, 16)
    assert figures["vti_start_v"] == pytest.approx(loop.behavioural_preset()["vti"])
    saved = np.loadtxt(tmp_path / "phase_error.txt")
    assert saved[:, 1] == pytest.approx(ERRORS, abs=1e-15)


def test_loop_that_does_not_settle_has_no_settling_time(tmp_path, monkeypatch):
    env = loop_env(tmp_path)
    monkeypatch.setattr(spice, "run", LoopRuns(tmp_path, np.full(ERRORS.size, -30e-12)))
    figures = loop.run_loop(env, set(loop.CELLS), tmp_path, LOCK_RUN)
    assert "settle_us" not in figures
    assert figures["residual_ps"] == pytest.approx(30.0, abs=1e-3)
    assert figures["first_error_ps"] == pytest.approx(-30.0, abs=1e-3)


def test_loop_that_leaves_the_limit_at_the_end_has_no_settling_time(tmp_path, monkeypatch):
    env = loop_env(tmp_path)
    errors = ERRORS.copy()
    errors[-1] = 25e-12
    monkeypatch.setattr(spice, "run", LoopRuns(tmp_path, errors))
    figures = loop.run_loop(env, set(loop.CELLS), tmp_path, LOCK_RUN)
    assert "settle_us" not in figures
    assert figures["residual_ps"] == pytest.approx(25.0, abs=1e-3)


# reference placement from the prerun

def test_reference_delay_carries_the_divider_period_forward():
    fb = np.array([28.7e-9, 35.0e-9])
    # next fb at 41.3 ns, so refo's first edge after the enable sits at 40.8 ns
    assert loop.reference_delay(fb, 0.0) == pytest.approx(40.8e-9 % PERIOD, abs=1e-15)
    fb_slow = np.array([28.5e-9, 35.0e-9])
    assert loop.reference_delay(fb_slow, 0.0) == pytest.approx(41.0e-9 % PERIOD, abs=1e-15)


def test_reference_delay_allows_for_the_buffer():
    fb = np.array([28.7e-9, 35.0e-9])
    # the source edge leads refo by the buffer's 150 ps
    assert loop.reference_delay(fb, 150e-12) == pytest.approx(40.65e-9 % PERIOD, abs=1e-15)


def test_reference_delay_skips_an_edge_before_the_enable():
    fb = np.array([27.6e-9, 34.0e-9])
    # 39.9 ns would come before the enable at 40 ns, so the next cycle is taken
    assert loop.reference_delay(fb, 0.0) == pytest.approx(46.3e-9 % PERIOD, abs=1e-15)


@pytest.mark.parametrize("fb", [np.array([35e-9]), np.array([30e-9, 35e-9]), np.array([27e-9, 35e-9])])
def test_reference_delay_fails_without_a_divider_period(fb):
    with pytest.raises(MeasurementError):
        loop.reference_delay(fb, 0.0)


def test_buffer_delay_from_refo_edges():
    refo = 1e-9 + 165e-12 + PERIOD * np.arange(6)
    assert loop.buffer_delay(refo, 1e-9) == pytest.approx(165e-12, abs=1e-15)
    assert loop.buffer_delay(refo, 1.1e-9) == pytest.approx(65e-12, abs=1e-15)


def test_buffer_delay_fails_on_unsteady_or_missing_edges():
    refo = 1e-9 + 165e-12 + PERIOD * np.arange(6)
    refo[3] += 1e-9
    with pytest.raises(MeasurementError):
        loop.buffer_delay(refo, 1e-9)
    with pytest.raises(MeasurementError):
        loop.buffer_delay(refo[:1], 1e-9)
