import re
import sys
import tomllib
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


# each meter's share of the supply current, the coil's carried with the oscillator
SHARES = {"coil": 0.30, "vco": 0.12, "div2": 0.15, "c2c_div": 0.05, "c2c_out": 0.11, "div8": 0.04, "refbuf": 0.01,
          "pfd": 0.03, "cp_prop": 0.06, "cp_int": 0.04, "lpf": 0.02, "bias": 0.07}


def meter_columns(time, supply):
    """Meter currents that add up to the supply's, each its own share."""
    columns = {"time": time}
    columns.update({loop.meter_vector(instance): -share * supply for instance, share in SHARES.items()})
    return columns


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
    assert loop.behavioural_preset() == {"band": 4, "vti": pytest.approx(0.85 - 20.5e6 / 65e6), "ptrim": 16,
                                         "kvi": 65e6, "source": "behavioural preset"}
    assert loop.behavioural_preset(3)["vti"] == pytest.approx(0.85 + 20.5e6 / 65e6)


@pytest.mark.parametrize("band", range(8))
def test_preset_gives_2g5_on_the_behavioural_equation(band):
    parameters = behavioural_parameters()
    preset = loop.behavioural_preset(band)
    frequency = (parameters["f_center"] + parameters["kvi"] * (preset["vti"] - 0.85)
                 + parameters["band_step"] * (band - 3.5))
    assert frequency == pytest.approx(2.5e9, abs=1.0)


# closed-loop figures from prepared runs

T_ENABLE = loop.ENABLE_TIME
ERRORS = 1e-12 * np.concatenate([
    np.linspace(500, -50, 12),
    [-80, -90, -70, -40, -21, -15, -8, -4],
    np.tile([10, -6], 11),
    [3, -12, 7, 4, 4, 4, 4, 4, 4, 4],
])
CYCLES = ERRORS.size
# rest point 2.6 ps, the mean of the last ten; overshoot past it 92.6 ps; settling: -23.6 ps at cycle 16
# to -17.6 ps at cycle 17 about the rest point crosses 20 ps 0.6 of the way
REST_PS = 2.6
PEAK_PS = 92.6
SETTLING = 16.6 * PERIOD
# the model's tail rests at zero: -21 ps at cycle 17 to -15 ps at cycle 18 crosses 20 ps a sixth of the way
MODEL_SETTLING = (17 + 1 / 6) * PERIOD


RAMP = 0.0015
VP0 = 0.85
BIAS = {"v(xcore.vb)": 1.1711, "v(xcore.xvco.vb_high)": 1.3711}
GATES = {"v(xcore.xvco.gmp)": "v(xcore.xvco.vb_high)", "v(xcore.xvco.gpp)": "v(xcore.vb)"}
# the swing's rectified offset on every gate, once the oscillator is up
RECTIFIED = 3e-3
RECTIFIED_FROM = 10e-9


def vti_ramp(time, t_stop, ramp=RAMP):
    return 0.84 + ramp * time / t_stop


def rest_columns(setup_text, time):
    """The rest vectors that the setup asks for: Vp0, bias nodes, and gates that start at their .ic or bias."""
    vectors = re.search(r"set rest_vectors = \( (.*) \)", setup_text).group(1).split()
    levels = {f"v({node})": float(level) for node, level in re.findall(r"v\((xcore\.xvco\.\w+)\)=([-0-9.]+)",
                                                                          " ".join(line for line in setup_text.splitlines()
                                                                                   if line.startswith(".ic")))}
    columns = {"time": time}
    for vector in vectors:
        if vector == "v(xcore.xlpf.vp0)":
            columns[vector] = np.full(time.size, VP0)
        elif vector in BIAS:
            columns[vector] = np.full(time.size, BIAS[vector])
        else:
            start = levels.get(vector, BIAS[GATES[vector]])
            columns[vector] = start + np.where(time < RECTIFIED_FROM, 0.0, RECTIFIED)
    return columns


class LoopRuns:
    """Stands in for spice.run: preruns whose fb period follows vti, then the closed loop with the given errors.

    The oscillator runs at 2.5 GHz at vti_rest and moves by kvi away from it.
    """

    def __init__(self, errors=ERRORS, kvi=65e6, vti_rest=0.53, ramp=RAMP):
        self.errors = errors
        self.kvi, self.vti_rest, self.ramp = kvi, vti_rest, ramp
        self.setups = {}

    def __call__(self, deck_text, name, workdir):
        workdir = Path(workdir)
        assert deck_text == loop.DECK.read_text()
        setup_text = (workdir / loop.SETUP).read_text()
        self.setups[workdir.name] = setup_text
        if workdir.name.startswith("prerun"):
            vti = float(re.search(r"vti_start=(\S+)", setup_text).group(1))
            period = 16 / (2.5e9 + self.kvi * (vti - self.vti_rest))
            ref = 1e-9 + PERIOD * np.arange(13)
            columns = loop_columns(ref, 2.7e-9 + period * np.arange(13), T_ENABLE)
            write_wrdata(workdir / loop.REST_DATA, rest_columns(setup_text, columns["time"]))
        else:
            t_stop = T_ENABLE + (self.errors.size + 0.5) * PERIOD
            ref = 2.2e-9 + PERIOD * np.arange(self.errors.size + 14)
            # thirteen edges before the enable, and one after the last that the run leaves unpaired
            errors = np.concatenate([np.full(13, 500e-12), self.errors, [0.0]])
            columns = loop_columns(ref, ref + errors, t_stop)
            columns["v(xcore.vti)"] = vti_ramp(columns["time"], t_stop, self.ramp)
            columns["v(xcore.vtp)"] = np.where(columns["time"] < T_ENABLE, 0.85, 0.8419)
        write_wrdata(workdir / f"{name}.dat", columns)
        write_wrdata(workdir / loop.POWER_DATA, meter_columns(columns["time"], columns["i(vdd)"]))
        return ""


def loop_env(tmp_path):
    (tmp_path / "netlist.spice").write_text(NETLIST)
    return {"root": str(ROOT), "header": str(tmp_path / "header.spice"), "netlist": str(tmp_path / "netlist.spice"),
            "vdd": 1.8}


def test_loop_figures(tmp_path, monkeypatch):
    env = loop_env(tmp_path)
    runs = LoopRuns()
    monkeypatch.setattr(spice, "run", runs)
    figures = loop.transistor_step(env, set(loop.CELLS), loop.behavioural_preset(), tmp_path, CYCLES)
    assert (tmp_path / "cells.spice").read_text() == loop.strip_subcircuits(NETLIST, set(loop.CELLS))

    # the reference is moved so that fb lags it by the 500 ps phase step at the enable
    assert "ref_delay=2.200000e-09" in runs.setups["step"]
    assert "ref_delay=1.000000e-09" in runs.setups["prerun_1"]
    assert f"tstop={T_ENABLE + (CYCLES + 0.5) * PERIOD:.6e}" in runs.setups["step"]
    # the first prerun runs 4.6 mV above rest, 120 ppm fast, and the second at rest
    assert "band=4 ptrim=16 vti_start=0.53462 vtp_start=0.85000 vb_guess=1.15000" in runs.setups["prerun_1"]
    assert "band=4 ptrim=16 vti_start=0.53000 vtp_start=0.85000 vb_guess=1.15000" in runs.setups["step"]
    assert sorted(runs.setups) == ["prerun_1", "prerun_2", "step"]
    assert figures["preruns"] == 2 and figures["vti_start_v"] == pytest.approx(0.53, abs=1e-5)
    assert figures["start_offset_ppm"] == pytest.approx(0.0, abs=1e-3)
    # the behavioural oscillator has no varactor gates to guess
    assert "xvco" not in runs.setups["step"] and "xvco" not in runs.setups["prerun_1"]
    assert figures["first_error_ps"] == pytest.approx(500.0, abs=1e-3)
    assert figures["residual_ps"] == pytest.approx(12.0, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(7.3 * 1.8, rel=1e-6)

    # vti is a ramp, so its mean over the last ten cycles is its value at their middle
    t_stop = T_ENABLE + (CYCLES + 0.5) * PERIOD
    last = 2.2e-9 + PERIOD * (13 + CYCLES - 6)
    drift = vti_ramp(last, t_stop) - vti_ramp(T_ENABLE - PERIOD / 2, t_stop)
    assert figures["vti_drift_mv"] == pytest.approx(drift * 1e3, rel=1e-6)
    assert figures["vtp_end_v"] == pytest.approx(0.8419, abs=1e-9)

    times, errors = figures["response"]
    assert errors == pytest.approx(ERRORS, abs=1e-15)
    assert times == pytest.approx(PERIOD * np.arange(CYCLES), abs=1e-15)
    saved = np.loadtxt(tmp_path / "phase_error.txt")
    assert saved[:, 1] == pytest.approx(ERRORS, abs=1e-15)
    assert loop.step_figures(figures["response"]) == {
        "peak_ps": pytest.approx(PEAK_PS, abs=1e-6), "settling_us": pytest.approx(SETTLING * 1e6, abs=1e-9),
        "rest_ps": pytest.approx(REST_PS, abs=1e-6)}


@pytest.mark.parametrize("shift", [15e-12, -15e-12])
def test_step_figures_are_taken_about_the_rest_point(shift):
    times = PERIOD * np.arange(CYCLES)
    figures = loop.step_figures((times, ERRORS + shift))
    assert figures["rest_ps"] == pytest.approx(REST_PS + shift * 1e12, abs=1e-6)
    assert figures["peak_ps"] == pytest.approx(PEAK_PS, abs=1e-6)
    assert figures["settling_us"] == pytest.approx(SETTLING * 1e6, abs=1e-9)


def test_loop_that_does_not_settle_fails(tmp_path, monkeypatch):
    env = loop_env(tmp_path)
    errors = ERRORS.copy()
    errors[-1] = 40e-12
    monkeypatch.setattr(spice, "run", LoopRuns(errors))
    figures = loop.transistor_step(env, set(loop.CELLS), loop.behavioural_preset(), tmp_path, CYCLES)
    assert figures["residual_ps"] == pytest.approx(40.0, abs=1e-3)
    with pytest.raises(MeasurementError):
        loop.step_figures(figures["response"])


def test_loop_short_of_cycles_fails(tmp_path, monkeypatch):
    env = loop_env(tmp_path)
    monkeypatch.setattr(spice, "run", LoopRuns(ERRORS[:-5]))
    with pytest.raises(MeasurementError):
        loop.transistor_step(env, set(loop.CELLS), loop.behavioural_preset(), tmp_path, CYCLES)


FITS = {"vp0": 0.8312, "vb": 1.1711}
# vtp rests 2 mV below Vp0 in lock, so the prerun aims 240 MHz/V x 0.8 x 2 mV = 384 kHz above 2.5 GHz
VTP_SHIFT = -2e-3
TARGET_SHIFT = 240e6 * 0.8 * 2e-3
CHOSEN = "model cold start with the RTL"


class Model:
    """Stands in for benches.model: fits, a cold start, the gate network and a phase-step response of its own."""

    ENABLE_TIME = 20e-9

    def __init__(self, errors):
        self.errors = errors
        self.calls = []

    def fit(self, env, workdir, time_step):
        assert time_step == loop.TIME_STEP
        self.calls.append(("fit", Path(workdir).name))
        return dict(FITS)

    def loop_start(self, fits, workdir):
        self.calls.append(("loop_start", Path(workdir).name))
        assert fits == FITS
        return ({"band": 5, "ptrim": 11, "vti": 0.9123, "lock_us": 50.0, "vtp_shift": VTP_SHIFT},
                dict(fits, pfd_offset=20e-12))

    def frequency(self, fits, band, vti, vtp):
        return 2.5e9 + 150e6 * (vti - 0.9123) + 240e6 * (vtp - fits["vp0"])

    def gate_models(self, fits):
        from rimtank.loop import Gate
        return {"vtp": Gate(coupling=8e-12, varactor=2e-12, conductance=2e-6),
                "vti": Gate(coupling=5e-12, varactor=1e-12, conductance=2e-6)}

    def gate_network(self, netlist_text):
        return {"gmp": {"bias": "vb_high"}, "gpp": {"bias": "vb"}}

    def phase_step(self, env, fits, codes, workdir, step, cycles):
        self.calls.append(("phase_step", codes["band"], codes["ptrim"], fits["pfd_offset"], step, cycles))
        ref = 1.3e-9 + PERIOD * np.arange(cycles + 3)
        errors = np.concatenate([np.full(3, 80e-12), self.errors, np.zeros(cycles - self.errors.size)])
        return ref[ref > self.ENABLE_TIME], ref + errors, 0.9123


def model_errors():
    # the model settles one cycle later, overshoots to -110 ps and comes to rest at zero
    errors = np.concatenate([[500e-12], ERRORS[:-11], np.zeros(10)])
    errors[14] = -110e-12
    return errors


def test_bench_compares_the_model_with_the_transistors(tmp_path, monkeypatch):
    model = Model(model_errors())
    runs = LoopRuns(kvi=150e6, vti_rest=0.91)
    monkeypatch.setattr(spice, "run", runs)
    monkeypatch.setattr(loop, "load_model", lambda: model)
    listed = loop.bench(loop_env(tmp_path), set(), tmp_path, CYCLES)
    figures = {name: (value, run) for name, value, run in listed}

    assert model.calls == [("fit", tmp_path.name), ("loop_start", tmp_path.name),
                           ("phase_step", 5, 11, 20e-12, 500e-12, CYCLES + 1)]
    # the first prerun starts from the cold start and the guesses, the step from rest
    assert "band=5 ptrim=11 vti_start=0.91230 vtp_start=0.83120 vb_guess=1.17110" in runs.setups["prerun_1"]
    assert "band=5 ptrim=11 vti_start=0.91256 vtp_start=0.85000 vb_guess=1.17110" in runs.setups["step"]
    assert figures["start_target_ppm"][0] == pytest.approx((2.5e9 / (2.5e9 + TARGET_SHIFT) - 1) * 1e6, rel=1e-6)
    assert figures["start_offset_ppm"][0] == pytest.approx(figures["start_target_ppm"][0], abs=1e-3)
    assert figures["vtp_shift_mv"] == (pytest.approx(-2.0), "pump deck")
    levels = {"gmp": 1.3711, "gmn": 1.3711, "gmp_low": 0.9711, "gmn_low": 0.9711, "gpp": 1.1711, "gpn": 1.1711,
              "vb_high": 1.3711, "vb_low": 0.9711}
    for gate, level in levels.items():
        assert f"v(xcore.xvco.{gate})={level:.5f}" in runs.setups["prerun_1"]
    assert ".ic" not in runs.setups["prerun_1"]
    # each gate starts below its bias by the 3 mV that the swing lifts it by, and the bias nodes where they were
    held = next(line for line in runs.setups["step"].splitlines() if line.startswith(".ic "))
    assert sorted(held.split()[1:]) == ["v(xcore.vb)=1.171100", "v(xcore.xvco.gmp)=1.368100",
                                        "v(xcore.xvco.gpp)=1.168100", "v(xcore.xvco.vb_high)=1.371100"]
    assert "v(xcore.xvco.gmp)=1.37110" not in runs.setups["step"]
    assert "v(xcore.xvco.gmn)=1.37110" in runs.setups["step"]
    assert "set rest_vectors = ( v(xcore.xlpf.vp0) v(xcore.xvco.gmp) v(xcore.xvco.gpp) v(xcore.xvco.vb_high) " \
           "v(xcore.vb) )" in runs.setups["step"]
    assert figures["preruns"] == (2, "schematic")
    assert figures["residual_ps"] == (pytest.approx(12.0, abs=1e-3), "schematic")
    assert figures["schematic_peak_ps"] == (pytest.approx(PEAK_PS, abs=1e-6), "schematic")
    assert figures["model_peak_ps"] == (pytest.approx(110.0, abs=1e-6), "model")
    assert figures["model_settling_us"] == (pytest.approx(MODEL_SETTLING * 1e6, abs=1e-9), "model")
    assert figures["peak_error_pct"][0] == pytest.approx(100 * (110.0 - PEAK_PS) / PEAK_PS, abs=1e-6)
    assert figures["settling_error_pct"][0] == pytest.approx(100 * (MODEL_SETTLING - SETTLING) / SETTLING, abs=1e-6)
    assert figures["band"] == (5, CHOSEN) and figures["ptrim"] == (11, CHOSEN)
    assert figures["vti_chosen_v"] == (pytest.approx(0.9123), CHOSEN)
    assert figures["vti_start_v"] == (pytest.approx(0.91 + TARGET_SHIFT / 150e6, abs=1e-5), "schematic")
    assert figures["power_vco_mw"] == (pytest.approx(0.42 * 7.3 * 1.8, rel=1e-6), "schematic")
    assert figures["power_bias_mw"] == (pytest.approx(0.07 * 7.3 * 1.8, rel=1e-6), "schematic")
    blocks = [name for name in figures if re.fullmatch(r"power_\w+_mw", name) and name != "power_mw"]
    assert blocks == [f"power_{block}_mw" for block in loop.POWER_BLOCKS]
    assert sum(figures[name][0] for name in blocks) == pytest.approx(figures["power_mw"][0], rel=1e-9)


def test_after_model_prints_each_figure_with_its_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", LoopRuns(kvi=150e6, vti_rest=0.91))
    monkeypatch.setattr(loop, "load_model", lambda: Model(model_errors()))
    monkeypatch.delenv("RIMTANK_BEHAVIOURAL", raising=False)
    assert loop.after_model(loop_env(tmp_path), dict(FITS), tmp_path, CYCLES) == 0
    lines = capsys.readouterr().out.splitlines()
    runs = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = ([-+0-9.e]+) \((schematic|model|model against schematic|pump deck|" + CHOSEN + r")\)",
                             line)
        assert match, line
        runs[match.group(1)] = match.group(3)
    assert runs["residual_ps"] == runs["power_mw"] == runs["vti_drift_mv"] == "schematic"
    assert runs["model_peak_ps"] == runs["model_settling_us"] == "model"
    assert runs["peak_error_pct"] == runs["settling_error_pct"] == "model against schematic"
    assert runs["band"] == runs["ptrim"] == CHOSEN
    assert runs["start_offset_ppm"] == "schematic"


@pytest.mark.parametrize("ramp", [0.0228, -0.0228])
def test_loop_whose_vti_drifts_fails_after_printing(tmp_path, monkeypatch, capsys, ramp):
    monkeypatch.setattr(spice, "run", LoopRuns(kvi=150e6, vti_rest=0.91, ramp=ramp))
    monkeypatch.setattr(loop, "load_model", lambda: Model(model_errors()))
    monkeypatch.delenv("RIMTANK_BEHAVIOURAL", raising=False)
    assert loop.after_model(loop_env(tmp_path), dict(FITS), tmp_path, CYCLES) == 1
    captured = capsys.readouterr()
    assert "residual_ps = " in captured.out
    assert "did not start at rest" in captured.err


@pytest.mark.parametrize("drift", [1.9, -1.9, 0.0])
def test_pure_step_passes_a_small_drift(drift):
    loop.pure_step([("residual_ps", 3.0, "schematic"), ("vti_drift_mv", drift, "schematic")])


@pytest.mark.parametrize("drift", [2.1, -2.1, float("nan")])
def test_pure_step_fails_a_drift(drift):
    with pytest.raises(MeasurementError):
        loop.pure_step([("vti_drift_mv", drift, "schematic")])


def test_pure_step_without_a_drift_fails():
    with pytest.raises(MeasurementError):
        loop.pure_step([("residual_ps", 3.0, "schematic")])


def test_start_that_does_not_come_to_rest_fails(tmp_path, monkeypatch):
    # a gain of the wrong sign moves vti away from rest at every prerun
    monkeypatch.setattr(spice, "run", LoopRuns(kvi=-65e6))
    with pytest.raises(MeasurementError, match="preruns"):
        loop.transistor_step(loop_env(tmp_path), set(loop.CELLS), loop.behavioural_preset(), tmp_path, CYCLES)


@pytest.mark.parametrize("sign", [1, -1])
def test_correction_moves_vti_against_the_period_error(sign):
    start = {"vti": 0.9, "kvi": 150e6, "vtp": 0.8}
    # 100 ppm slow needs 250 kHz more, 1.667 mV at 150 MHz/V
    period = PERIOD * (1 + sign * 1e-4)
    state = {"vp0": 0.83, "gates": {"gmp": (1.37, 2e-3), "gpp": (1.17, -1e-3)}, "bias": {"vb": 1.1705}}
    corrected = loop.corrected_start(dict(start, rest={"vb": 1.17}), period, state)
    assert corrected["vti"] == pytest.approx(0.9 + 2.5e9 * (1 - 1 / (1 + sign * 1e-4)) / 150e6, rel=1e-9)
    assert corrected["vtp"] == 0.83
    # the bias node keeps its first level
    assert corrected["rest"] == {"gmp": pytest.approx(1.368), "gpp": pytest.approx(1.171), "vb": 1.17}
    assert not loop.at_rest(start, period, state)
    assert loop.at_rest(dict(start, vtp=0.83), PERIOD * (1 + sign * 0.9e-4), dict(state, gates={}))
    assert not loop.at_rest(dict(start, vtp=0.83), PERIOD * (1 + sign * 1.1e-4), dict(state, gates={}))


@pytest.mark.parametrize("fb", [np.array([35e-9]), 30e-9 + PERIOD * np.arange(3), 30e-9 + 5.6e-9 * np.arange(4)])
def test_divided_period_fails_without_a_period(fb):
    with pytest.raises(MeasurementError):
        loop.divided_period(fb)


def test_deck_time_step_is_the_bench_tables_step():
    steps = re.findall(r"^tran (\S+) \S+ 0 (\S+)$", loop.DECK.read_text(), re.M)
    assert steps and all(spice_number(step) == pytest.approx(loop.TIME_STEP) for pair in steps for step in pair)


def test_mixed_loop_starts_from_the_model_without_a_comparison(tmp_path, monkeypatch, capsys):
    runs = LoopRuns(kvi=150e6, vti_rest=0.91)
    monkeypatch.setattr(spice, "run", runs)
    monkeypatch.setattr(loop, "load_model", lambda: Model(model_errors()))
    monkeypatch.setenv("RIMTANK_BEHAVIOURAL", "div2")
    assert loop.after_model(loop_env(tmp_path), dict(FITS), tmp_path, CYCLES) == 0
    listed = [re.fullmatch(r"(\w+) = \S+ \((.*)\)", line).groups() for line in capsys.readouterr().out.splitlines()]
    names = dict(listed)
    assert "band=5 ptrim=11 vti_start=0.91230" in runs.setups["prerun_1"]
    assert names["residual_ps"] == "mixed" and "mixed_peak_ps" in names
    assert "power_div2_mw" not in names
    assert "peak_error_pct" not in names and "model_peak_ps" not in names


def test_unsettled_model_leaves_the_agreement_without_figures(tmp_path, monkeypatch, capsys):
    errors = model_errors()
    monkeypatch.setattr(spice, "run", LoopRuns(kvi=150e6, vti_rest=0.91))
    # the model's error still swings 30 ps either way at the end of its run
    errors[-10:] = 30e-12 * (-1.0) ** np.arange(10)
    unsettled = Model(errors)
    monkeypatch.setattr(loop, "load_model", lambda: unsettled)
    names = {name: run for name, _, run in loop.bench(loop_env(tmp_path), set(), tmp_path, CYCLES)}
    assert names["residual_ps"] == names["power_mw"] == "schematic"
    assert not {"model_peak_ps", "peak_error_pct", "settling_error_pct"} & set(names)
    assert "not settled" in capsys.readouterr().err


def test_bench_without_a_model_prints_no_agreement(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", LoopRuns(vti_rest=0.77))
    monkeypatch.setattr(loop, "load_model", lambda: None)
    monkeypatch.setattr(loop, "sweep_preset", lambda env: {"band": 3, "vti": 0.77, "ptrim": 16, "kvi": 65e6,
                                                             "source": "oscillator sweep"})
    names = [name for name, _, _ in loop.bench(loop_env(tmp_path), set(), tmp_path, CYCLES)]
    assert "residual_ps" in names and "schematic_settling_us" in names
    assert "power_div2_mw" in names
    assert "peak_error_pct" not in names and "settling_error_pct" not in names


def test_failed_simulation_makes_the_bench_fail(tmp_path, monkeypatch):
    def failing(deck_text, name, workdir):
        raise spice.SimulationError("loop: timestep too small")

    monkeypatch.setattr(spice, "run", failing)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["loop", "--corner", "tt", "--behavioural", "all",
                                      "--workdir", str(tmp_path / "run")])
    assert loop.main() == 1


# the deck and the bench agree

def deck_parameters():
    values = {}
    for line in loop.DECK.read_text().splitlines():
        if line.lower().startswith(".param"):
            values.update(item.split("=") for item in line.split()[1:])
    return values


def test_deck_timing_matches_the_bench():
    parameters = deck_parameters()
    assert spice_number(parameters["period"]) == pytest.approx(loop.REF_PERIOD)
    assert spice_number(parameters["enable"]) == pytest.approx(loop.ENABLE_TIME)


def test_deck_reads_the_setup_and_writes_what_the_bench_reads():
    text = loop.DECK.read_text()
    assert f".include {loop.SETUP}" in text
    written = next(line for line in text.splitlines() if line.startswith("wrdata"))
    assert written.split()[1] == "loop.dat"
    assert {"v(xcore.refo)", "v(fb)", "v(xcore.vti)", "v(xcore.vtp)", "i(vdd)"} <= set(written.split()[2:])
    for name in ("band", "ptrim", "vti_start", "vtp_start", "vb_guess", "ref_delay", "tstop"):
        assert re.search(rf"\b{name}\b", text)
        assert re.search(rf"\b{name}=", loop.setup("", {"band": 1, "ptrim": 2, "vti": 0.5}, 1e-9, 1e-6))


# reference placement from the prerun

def test_reference_delay_carries_the_divider_period_forward():
    fb = np.array([68.7e-9, 75.0e-9])
    # next fb at 81.3 ns, so refo's first edge after the enable at 80 ns sits at 80.8 ns
    assert loop.reference_delay(fb, 0.0) == pytest.approx(80.8e-9 % PERIOD, abs=1e-15)
    fb_slow = np.array([68.5e-9, 75.0e-9])
    assert loop.reference_delay(fb_slow, 0.0) == pytest.approx(81.0e-9 % PERIOD, abs=1e-15)


def test_reference_delay_allows_for_the_buffer():
    fb = np.array([68.7e-9, 75.0e-9])
    # the source edge leads refo by the buffer's 150 ps
    assert loop.reference_delay(fb, 150e-12) == pytest.approx(80.65e-9 % PERIOD, abs=1e-15)


def test_reference_delay_skips_an_edge_before_the_enable():
    fb = np.array([67.6e-9, 74.0e-9])
    # 79.9 ns would come before the enable at 80 ns, so the next cycle is taken
    assert loop.reference_delay(fb, 0.0) == pytest.approx(86.3e-9 % PERIOD, abs=1e-15)


@pytest.mark.parametrize("fb", [np.array([75e-9]), np.array([70e-9, 75e-9]), np.array([67e-9, 75e-9])])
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


def test_unknown_behavioural_cells_are_refused():
    assert loop.behavioural_cells("vco,div2") == {"vco", "div2"}
    assert loop.behavioural_cells("all") == set(loop.CELLS)
    assert loop.behavioural_cells("") == set()
    with pytest.raises(ValueError):
        loop.behavioural_cells("vco,nocell")


def test_model_script_goes_on_to_the_loop(tmp_path, monkeypatch):
    from benches import model

    for key, value in {"HEADER": tmp_path / "header.spice", "NETLIST": tmp_path / "netlist.spice", "DIR": tmp_path,
                       "CORNER": "tt", "VDD": "1.8", "TEMP": "27"}.items():
        monkeypatch.setenv("SIGNOFF_" + key, str(value))
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "netlist.spice").write_text(NETLIST)
    fits = {name: 1.0 for name in ("vp0", "vi0", "vb", "kvp", "kvi", "cvtp", "cvti", "iu_p", "ii", "gain_p", "gain_i",
                                   "r", "c3", "c1", "pfd_offset", "force_up", "force_dn")}
    calls = []
    steps = []
    monkeypatch.setattr(model, "fit", lambda env, workdir, offset=True, time_step=None: steps.append(time_step) or fits)
    monkeypatch.setattr(loop, "after_model", lambda *args: calls.append(args) or 0)
    monkeypatch.setattr(sys, "argv", ["model", "--loop"])
    assert model.main() == 0
    # the loop bench's tables carry the loop deck's trap slowing, the model bench's its own
    assert steps == [loop.TIME_STEP] and loop.TIME_STEP != model.TABLE_STEP
    (env, given_fits, workdir), = calls
    assert (given_fits, Path(workdir)) == (fits, tmp_path)
    assert env["corner"] == "tt"
    benches = tomllib.loads((ROOT / "signoff/rimtank.toml").read_text())["bench"]
    assert next(bench for bench in benches if bench["name"] == "loop")["command"] == "python3 -m benches.model --loop"


def test_unmeasured_transistor_step_keeps_the_lock_figures(tmp_path, monkeypatch, capsys):
    # an overdamped step that decays from 500 ps without crossing zero has no overshoot to compare
    times = np.arange(100) * loop.REF_PERIOD
    # it comes to rest exactly, so it never passes its own rest point either
    errors = np.maximum(500e-12 * np.exp(-times / 60e-9), 0.1e-12) + 1e-12
    result = {"residual_ps": 1.0, "power_mw": 12.0, "block_power_mw": {}, "vti_drift_mv": 0.4,
              "start_offset_ppm": 20.0, "start_target_ppm": 0.0, "preruns": 2, "vti_start_v": 0.861, "first_error_ps": 500.0,
              "vtp_end_v": 0.85, "response": (times, errors)}
    monkeypatch.setattr(loop, "transistor_step", lambda *args: result)
    start = {"band": 4, "ptrim": 16, "vti": 0.86, "source": "model"}
    listed = loop.figures(loop_env(tmp_path), set(), start, (times, errors), tmp_path, CYCLES)
    names = {name: value for name, value, _ in listed}
    assert names["residual_ps"] == 1.0 and names["power_mw"] == 12.0
    assert not {"schematic_peak_ps", "peak_error_pct", "settling_error_pct"} & set(names)
    assert "never crosses zero" in capsys.readouterr().err


def test_open_loop_run_falls_back_to_source_stepping_after_a_cosh_error(tmp_path, monkeypatch):
    decks = []

    def fake_run(setup_text, folder):
        decks.append((setup_text, Path(folder).name))
        if len(decks) == 1:
            raise spice.SimulationError("loop: Error: -1045.16 out of range for cosh")
        return "data"

    monkeypatch.setattr(loop, "run_deck", fake_run)
    data, options = loop.open_loop_run("* setup\n", tmp_path)
    assert data == "data"
    assert options == loop.SOURCE_STEPPING
    assert decks == [("* setup\n", "prerun"), ("* setup\n" + loop.SOURCE_STEPPING, "prerun_source")]


def test_open_loop_run_keeps_its_options_when_the_first_run_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "run_deck", lambda setup_text, folder: "data")
    assert loop.open_loop_run("* setup\n", tmp_path) == ("data", "")


def test_open_loop_run_raises_other_errors(tmp_path, monkeypatch):
    def fake_run(setup_text, folder):
        raise spice.SimulationError("loop: timestep too small")

    monkeypatch.setattr(loop, "run_deck", fake_run)
    with pytest.raises(spice.SimulationError, match="timestep"):
        loop.open_loop_run("* setup\n", tmp_path)


def test_open_loop_run_fails_when_source_stepping_fails_too(tmp_path, monkeypatch):
    def fake_run(setup_text, folder):
        raise spice.SimulationError("loop: Error: 768.302 out of range for cosh")

    monkeypatch.setattr(loop, "run_deck", fake_run)
    with pytest.raises(spice.SimulationError, match="cosh"):
        loop.open_loop_run("* setup\n", tmp_path)


# power by block

CORE = (ROOT / "spice/pll_core.spice").read_text()


def test_metered_core_puts_each_instance_behind_its_own_meter():
    metered = loop.metered_core(CORE)
    body = spice.subcircuit(metered, "pll_core")[1]
    meters = [line.split() for line in body if line.lower().startswith("vmeter_")]
    assert sorted((name.lower(), plus, minus, value) for name, plus, minus, value in meters) == sorted(
        (f"vmeter_{instance}", "vdd", f"vdd_{instance}", "0") for instance in loop.METERED_BLOCKS)
    assert "Xcoil outp outn vdd_coil coil" in body
    assert "Xdiv8 divclk fb vdd_div8 vss div8" in body
    # nothing but the meters is left on vdd
    assert all(line.lower().startswith("vmeter_") for line in body if "vdd" in line.split()[1:-1])
    assert metered.splitlines()[:5] == CORE.splitlines()[:5]


def test_metered_core_fails_on_an_element_on_vdd_outside_the_blocks():
    text = CORE.replace("Cw_vb vb vss 10f", "Cw_vb vb vdd 10f")
    with pytest.raises(spice.SimulationError, match="Cw_vb"):
        loop.metered_core(text)


def test_metered_core_fails_on_an_instance_without_vdd_or_a_missing_block():
    with pytest.raises(spice.SimulationError, match="Xdiv8"):
        loop.metered_core(CORE.replace("Xdiv8 divclk fb vdd vss div8", "Xdiv8 divclk fb vss vss div8"))
    with pytest.raises(spice.SimulationError, match="pfd"):
        loop.metered_core("\n".join(line for line in CORE.splitlines() if not line.startswith("Xpfd")))
    with pytest.raises(spice.SimulationError, match="Xextra"):
        loop.metered_core(CORE.replace("* bias\n", "* bias\nXextra a vdd vss inverter\n"))


def test_deck_saves_and_writes_every_meter_of_the_copy():
    text = loop.DECK.read_text()
    meters = {loop.meter_vector(instance) for instance in loop.METERED_BLOCKS}
    saved = set().union(*(line.split()[1:] for line in text.splitlines() if line.startswith("save")))
    written = next(line.split() for line in text.splitlines() if line.startswith(f"wrdata {loop.POWER_DATA}"))
    assert meters <= saved
    assert set(written[2:]) == meters
    names = {line.split()[0].lower() for line in loop.metered_core(CORE).splitlines() if line.startswith("Vmeter_")}
    assert {vector[len("i(v.xcore."):-1] for vector in meters} == names


def test_block_powers_over_the_window():
    time = np.linspace(0.0, 100e-9, 1001)
    # each meter steps from half its share to its share at 50 ns, and the window takes the second half only
    columns = meter_columns(time, np.where(time < 50e-9, -5e-3, -10e-3))
    powers = loop.block_powers(columns, (60e-9, 90e-9), 1.8)
    assert list(powers) == list(loop.POWER_BLOCKS)
    assert powers["vco"] == pytest.approx(0.42 * 10e-3 * 1.8e3, rel=1e-9)
    assert powers["div2"] == pytest.approx(0.15 * 18.0, rel=1e-9)
    assert powers["refbuf"] == pytest.approx(0.01 * 18.0, rel=1e-9)
    assert sum(powers.values()) == pytest.approx(18.0, rel=1e-9)
    early = loop.block_powers(columns, (10e-9, 40e-9), 1.8)
    assert early["cp_prop"] == pytest.approx(0.06 * 9.0, rel=1e-9)


def test_block_powers_from_a_written_table(tmp_path):
    time = np.linspace(0.0, 100e-9, 101)
    write_wrdata(tmp_path / loop.POWER_DATA, meter_columns(time, np.full(time.size, -7e-3)))
    powers = loop.block_powers(loop.power_data(tmp_path), (20e-9, 80e-9), 1.71)
    assert powers["c2c_out"] == pytest.approx(0.11 * 7e-3 * 1.71e3, rel=1e-9)
    assert powers["lpf"] == pytest.approx(0.02 * 7e-3 * 1.71e3, rel=1e-9)


def test_block_powers_without_a_meter_fail():
    time = np.linspace(0.0, 100e-9, 101)
    columns = meter_columns(time, np.full(time.size, -7e-3))
    del columns[loop.meter_vector("coil")]
    with pytest.raises(spice.SimulationError, match="vmeter_coil"):
        loop.block_powers(columns, (20e-9, 80e-9), 1.8)


def test_block_powers_without_their_table_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        loop.power_data(tmp_path)


def test_power_sum_catches_a_dropped_block():
    powers = {block: 1.0 + index for index, block in enumerate(loop.POWER_BLOCKS)}
    total = sum(powers.values())
    loop.check_power_sum(powers, total)
    loop.check_power_sum(powers, total * 1.009)
    with pytest.raises(MeasurementError):
        loop.check_power_sum(powers, total * 1.02)
    # refbuf draws the least, 1 mW of 66 mW, which is still more than the tolerance
    with pytest.raises(MeasurementError):
        loop.check_power_sum(dict(powers, refbuf=0.0), total)
    with pytest.raises(MeasurementError, match="pfd"):
        loop.check_power_sum({block: value for block, value in powers.items() if block != "pfd"},
                             total - powers["pfd"])


def test_loop_whose_blocks_do_not_add_up_fails(tmp_path, monkeypatch):
    class ShortMeters(LoopRuns):
        def __call__(self, deck_text, name, workdir):
            result = super().__call__(deck_text, name, workdir)
            data = spice.read_wrdata(Path(workdir) / loop.POWER_DATA)
            data[loop.meter_vector("c2c_out")] = 0.0 * data[loop.meter_vector("c2c_out")]
            write_wrdata(Path(workdir) / loop.POWER_DATA, data)
            return result

    monkeypatch.setattr(spice, "run", ShortMeters())
    with pytest.raises(MeasurementError, match="blocks draw"):
        loop.transistor_step(loop_env(tmp_path), set(), loop.behavioural_preset(), tmp_path, CYCLES)


def test_divided_period_is_the_mean_of_the_last_periods():
    fb = 30e-9 + np.cumsum([0.0, 6.5e-9, 6.41e-9, 6.42e-9, 6.43e-9])
    assert loop.divided_period(fb) == pytest.approx(6.42e-9, abs=1e-16)


@pytest.mark.parametrize("error", [50e-6, -50e-6])
def test_step_starts_with_the_last_preruns_error_taken_out_of_vti(monkeypatch, tmp_path, error):
    # the prerun is at rest within its tolerance, 50 ppm off its aim either way
    start = {"vti": 0.9, "kvi": 150e6, "vtp": 0.83}
    fb = 30e-9 + PERIOD * (1 + error) * np.arange(4)
    state = {"vp0": 0.83, "gates": {"gmp": (1.37, 0.1e-3)}, "bias": {}}
    monkeypatch.setattr(loop, "setup", lambda *args: "")
    monkeypatch.setattr(loop, "open_loop_run", lambda *args: ({}, ""))
    monkeypatch.setattr(loop, "edges", lambda data, vdd: (None, fb))
    monkeypatch.setattr(loop, "rest_state", lambda *args: state)
    monkeypatch.setattr(spice, "read_wrdata", lambda path: {})
    settled, _, _, period, attempts = loop.settle_start([], start, tmp_path, 1.8, True, {})
    assert attempts == 1
    assert period == pytest.approx(PERIOD * (1 + error), rel=1e-9)
    # a period 50 ppm long means 125 kHz too slow, 0.83 mV at 150 MHz/V
    assert settled["vti"] == pytest.approx(0.9 + 2.5e9 * (1 - 1 / (1 + error)) / 150e6, rel=1e-9)
    assert (settled["vti"] - 0.9) * error > 0
    assert settled["vtp"] == 0.83 and "rest" not in settled
