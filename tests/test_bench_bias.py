import re
from pathlib import Path

import numpy as np
import pytest

from benches import bias
from rimtank import spice
from rimtank.measure import MeasurementError
from rimtank.spice import SimulationError

STEP = 10e-9
RAMP = 1e-6
SETTLED_UA = {"ivco": 100.7, "idiv": 101.5, "irefp": 25.2, "irefi": 25.3}


def ramp_data(starts=None, settled_ua=None, restart=None, off_ua=0.04, time_constant=0.0):
    """Start-up run with each output stepping, or rising exponentially, to its current from a known time."""
    starts = {name: 2.0e-6 for name in bias.OUTPUTS} | (starts or {})
    settled_ua = SETTLED_UA | (settled_ua or {})
    restart = restart or {}
    time = np.round(np.arange(0.0, bias.T_STOP + 1e-9, STEP), 12)
    powered_down = (time > bias.PD_HIGH) & (time < bias.PD_LOW + 0.5e-6)
    data = {"time": time}
    for name in bias.OUTPUTS:
        on = (time >= starts[name]) & ~powered_down
        if not restart.get(name, True):
            on &= time < bias.PD_HIGH
        rise = 1.0 - np.exp(-np.maximum(time - starts[name], 0.0) / time_constant) if time_constant else 1.0
        data[f"i(vm_{name})"] = np.where(on, settled_ua[name] * 1e-6 * rise, 0.0)
    data["core"] = np.where(time >= 2e-6, 25.34e-6, 0.0)
    data["i(vbias)"] = np.where(powered_down, -off_ua * 1e-6, -0.36e-3)
    # preset is high until pd rises, so the lpf draws more before then
    data["i(vlpf)"] = np.where(time < bias.PD_HIGH, -0.8e-3, -0.52e-3)
    data["v(vdd_bias)"] = np.clip(time / RAMP, 0.0, 1.0) * 1.8
    data["v(xlpf.vp0)"] = np.full_like(time, 0.851)
    data["v(xlpf.vi0)"] = np.full_like(time, 0.849)
    data["v(vb)"] = np.full_like(time, 1.148)
    return data


def test_settled_figures():
    values = bias.figures(ramp_data())
    assert values["iref_ua"] == pytest.approx(25.34)
    for name, current in SETTLED_UA.items():
        assert values[f"{name}_ua"] == pytest.approx(current)
    assert values["bias_power_mw"] == pytest.approx(0.36 * 1.8)
    assert values["lpf_power_mw"] == pytest.approx(0.52 * 1.8)
    assert values["vp0_v"] == pytest.approx(0.851)
    assert values["vi0_v"] == pytest.approx(0.849)
    assert values["vb_v"] == pytest.approx(1.148)


@pytest.mark.parametrize("slow, fast", [("ivco", "irefi"), ("irefi", "ivco")])
def test_startup_is_the_slowest_output(slow, fast):
    data = ramp_data(starts={slow: 4.0e-6, fast: 2.5e-6})
    startup, off, failures = bias.startup_checks(data, bias.figures(data))
    assert startup == pytest.approx(4.0e-6)
    assert off == pytest.approx(0.04)
    assert failures == []


def test_startup_ends_inside_five_percent():
    data = ramp_data(starts={name: 1.0e-6 for name in bias.OUTPUTS}, time_constant=1.0e-6)
    startup, _, failures = bias.startup_checks(data, bias.figures(data))
    assert startup == pytest.approx(1.0e-6 + 1.0e-6 * np.log(20), abs=STEP)
    assert failures == []


def test_late_startup_is_a_failure():
    # 5 of the 201 samples in the settled window are still zero, which leaves the target within 5%
    data = ramp_data(starts={"idiv": 28.05e-6})
    startup, _, failures = bias.startup_checks(data, bias.figures(data))
    assert startup == pytest.approx(28.05e-6)
    assert failures == ["outputs took 28.05 us to start"]


def test_output_that_stays_off_after_power_down_is_a_failure():
    data = ramp_data(restart={"irefp": False})
    _, _, failures = bias.startup_checks(data, bias.figures(data))
    assert len(failures) == 1
    assert failures[0].startswith("irefp did not restart")


def test_output_far_from_nominal_is_a_failure():
    data = ramp_data(settled_ua={"idiv": 10.0})
    _, _, failures = bias.startup_checks(data, bias.figures(data))
    assert failures == ["idiv settles at 10.00 uA, far from 100.0 uA"]


@pytest.mark.parametrize("off_ua, failed", [(0.5, False), (2.0, True)])
def test_power_down_current(off_ua, failed):
    data = ramp_data(off_ua=off_ua)
    _, off, failures = bias.startup_checks(data, bias.figures(data))
    assert off == pytest.approx(off_ua)
    assert bool(failures) == failed


@pytest.mark.parametrize("missing", ["time", "core", "i(vbias)", "i(vlpf)", "v(vdd_bias)", "i(vm_irefi)", "v(vb)"])
def test_missing_vector_fails(missing):
    data = ramp_data()
    del data[missing]
    with pytest.raises(SimulationError):
        settled = bias.figures(data)
        bias.startup_checks(data, settled)


def test_short_run_fails():
    data = {key: value[:2000] for key, value in ramp_data().items()}
    with pytest.raises(SimulationError):
        bias.figures(data)


def compliance_sweep(droop_pct=None):
    """Output currents against output voltage, each falling linearly by its droop from 1.4 V to 0.6 V."""
    droop_pct = {"ivco": 1.6, "idiv": 1.0, "irefp": 0.5, "irefi": 0.8} | (droop_pct or {})
    voltage = np.round(np.arange(0.6, 1.4001, 0.05), 3)
    sweep = {"v-sweep": voltage}
    for name in bias.OUTPUTS:
        slope = droop_pct[name] / 100 / 0.8
        sweep[f"i(vm_{name})"] = bias.NOMINAL_UA[name] * 1e-6 * (1 + slope * (voltage - 1.0))
    return sweep


@pytest.mark.parametrize("worst", ["ivco", "irefi"])
def test_compliance_takes_the_worst_output(worst):
    assert bias.compliance_spread(compliance_sweep({worst: 5.0})) == pytest.approx(5.0)


def test_compliance_of_a_rising_current():
    assert bias.compliance_spread(compliance_sweep({"idiv": -3.0})) == pytest.approx(3.0)


def test_compliance_missing_vector_fails():
    sweep = compliance_sweep()
    del sweep["i(vm_irefp)"]
    with pytest.raises(SimulationError):
        bias.compliance_spread(sweep)


@pytest.mark.filterwarnings("ignore:invalid value:RuntimeWarning")
def test_compliance_dead_output_fails():
    sweep = compliance_sweep()
    sweep["i(vm_irefp)"] = np.zeros_like(sweep["v-sweep"])
    with pytest.raises((SimulationError, MeasurementError)):
        bias.compliance_spread(sweep)


def test_compliance_short_sweep_fails():
    sweep = {key: value[:9] for key, value in compliance_sweep().items()}
    with pytest.raises((SimulationError, MeasurementError)):
        bias.compliance_spread(sweep)


NOISE_LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
vp0_noise_nv = 6.6953073905e+00
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
vb_noise_nv = 1.3643787488e+01
Note: Simulation executed from .control section
"""


def test_noise_read_out():
    assert bias.noise_figures(NOISE_LOG) == pytest.approx((6.6953073905, 13.643787488))


@pytest.mark.parametrize(
    "log",
    [
        "",
        NOISE_LOG.replace("vb_noise_nv = 1.3643787488e+01", ""),
        NOISE_LOG.replace("6.6953073905e+00", "nan"),
    ],
    ids=["empty", "no_vb", "not_a_number"],
)
def test_noise_read_out_fails_on_a_missing_line(log):
    with pytest.raises(SimulationError):
        bias.noise_figures(log)


@pytest.mark.parametrize("late, status", [(False, 0), (True, 1)])
def test_main_prints_the_figures_and_fails_on_a_check(monkeypatch, capsys, late, status):
    data = ramp_data(starts={"ivco": 28.05e-6} if late else None)
    monkeypatch.setattr(spice, "signoff_env", lambda: {"vdd": 1.8})
    monkeypatch.setattr(bias, "ramp", lambda env: data)
    monkeypatch.setattr(bias, "compliance", lambda env: bias.compliance_spread(compliance_sweep()))
    monkeypatch.setattr(bias, "noise", lambda env: bias.noise_figures(NOISE_LOG))
    assert bias.main() == status
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed == pytest.approx({
        "iref_ua": 25.34,
        "ivco_ua": 100.7 * (1 - 5 / 201 if late else 1),
        "idiv_ua": 101.5,
        "irefp_ua": 25.2,
        "irefi_ua": 25.3,
        "bias_power_mw": 0.648,
        "lpf_power_mw": 0.936,
        "vp0_v": 0.851,
        "vi0_v": 0.849,
        "vb_v": 1.148,
        "startup_us": 28.05 if late else 2.0,
        "pd_supply_ua": 0.04,
        "compliance_pct": 1.6,
        "vp0_noise_nv": 6.695,
        "vb_noise_nv": 13.64,
    }, rel=4e-3)


@pytest.mark.parametrize("offset_ua, restarted", [(0.0, True), (12.0, False)])
def test_restart_is_judged_on_the_mean_of_a_free_running_load(offset_ua, restarted):
    data = ramp_data()
    time = data["time"]
    after = time > bias.PD_LOW + 1e-6
    # div2 running free on idiv after the restart
    ripple = 14e-6 * np.sign(np.sin(2 * np.pi * 77e6 * time))
    data["i(vm_idiv)"] = np.where(after, data["i(vm_idiv)"] + ripple + offset_ua * 1e-6, data["i(vm_idiv)"])
    _, _, failures = bias.startup_checks(data, bias.figures(data))
    assert (failures == []) == restarted
    if not restarted:
        assert failures[0].startswith("idiv did not restart")


# the plain decks

def deck(name):
    return (bias.BENCHES / f"{name}.sp").read_text()


def seconds(text):
    return float(text.replace("u", "e-6"))


def test_the_ramp_deck_matches_the_windows_of_its_measurement():
    text = deck("bias_ramp")
    pd = re.search(r"^Vpd pd 0 pwl\((.*)\)$", text, re.M).group(1).split()
    times = [seconds(value) for value in pd[0::2]]
    assert times[1] == pytest.approx(bias.PD_HIGH) and times[3] == pytest.approx(bias.PD_LOW)
    assert pd[5] == pd[7] == "{vdd}"
    stop = re.search(r"^tran \S+ (\S+) ", text, re.M).group(1)
    assert seconds(stop) == pytest.approx(bias.T_STOP)
    assert bias.SETTLED[1] <= bias.PD_HIGH


def test_the_compliance_deck_sweeps_the_measured_points():
    low, high, step = re.search(r"^dc Vout (\S+) (\S+) (\S+)$", deck("bias_compliance"), re.M).groups()
    assert float(low) <= bias.COMPLIANCE[0] and float(high) >= bias.COMPLIANCE[-1]
    assert round((bias.COMPLIANCE[1] - float(low)) / float(step), 9).is_integer()


@pytest.mark.parametrize("name, data", [("bias_ramp", "bias_ramp.txt"), ("bias_compliance", "bias_compliance.txt"),
                                        ("bias_noise", None)])
def test_each_deck_names_the_corner_include_and_its_data(name, data):
    text = deck(name)
    assert not text.startswith("*")
    assert re.search(r"^\.include bias_corner\.spice$", text, re.M)
    written = re.findall(r"^wrdata (\S+) (.*)$", text, re.M)
    if data is None:
        assert written == []
        return
    assert [file for file, _ in written] == [data]
    assert {f"i(vm_{name})" for name in bias.OUTPUTS} <= set(written[0][1].split())


def test_run_deck_writes_the_corner_and_runs_the_plain_deck(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run_file", lambda deck, workdir, name=None: calls.append((Path(deck), workdir)) or "")
    env = {"dir": str(tmp_path), "header": "header.spice", "netlist": "cells.spice"}
    bias.run_deck(env, "bias_compliance")
    assert (tmp_path / "bias_corner.spice").read_text() == ".include header.spice\n.include cells.spice\n"
    assert calls == [(bias.BENCHES / "bias_compliance.sp", tmp_path)]


def test_ramp_without_its_data_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_file", lambda deck, workdir, name=None: "")
    with pytest.raises(SimulationError, match="no data file"):
        bias.ramp({"dir": str(tmp_path), "header": "header.spice", "netlist": "cells.spice"})
