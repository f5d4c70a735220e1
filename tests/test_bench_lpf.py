import numpy as np
import pytest

from benches import lpf
from rimtank import spice
from rimtank.measure import MeasurementError
from rimtank.spice import SimulationError

ENV = {"vdd": 1.71, "dir": "unused", "header": "header.spice", "netlist": "cells.spice"}
RELEASE = 40e-6
FINALS = {"v(vb)": 1.15, "v(xlpf.vp0)": 0.85, "v(xlpf.vi0)": 0.848, "v(vti)": 0.848}


def start_data(time_constants=None, gate_constants=(0.9e-6,) * 6, drift=0.0):
    """References rising exponentially from zero, preset falling at 40 us."""
    time = np.round(np.arange(0.0, 42e-6 + 1e-9, 10e-9), 12)
    time_constants = {"v(vb)": 0.5e-6, "v(xlpf.vp0)": 0.3e-6, "v(xlpf.vi0)": 0.35e-6, "v(vti)": 0.4e-6} | (
        time_constants or {})
    data = {"time": time, "v(preset)": np.where(time < RELEASE, 1.71, 0.0)}
    for vector, final in FINALS.items():
        data[vector] = final * (1.0 - np.exp(-time / time_constants[vector]))
    for vector, constant in zip(lpf.GATES, gate_constants):
        data[vector] = 1.15 * (1.0 - np.exp(-time / constant))
    data["v(xlpf.vp0)"] += drift * np.clip((time - 39e-6) / 0.9e-6, 0.0, 1.0)
    return data


def expected(final, constant):
    return constant * np.log(final / lpf.BAND)


def test_each_reference_settles_at_its_own_time():
    times = lpf.settling(start_data())
    assert times["vb"] == pytest.approx(expected(1.15, 0.5e-6), rel=1e-2)
    assert times["vp0"] == pytest.approx(expected(0.85, 0.3e-6), rel=1e-2)
    assert times["vi0"] == pytest.approx(expected(0.848, 0.35e-6), rel=1e-2)
    assert times["vti"] == pytest.approx(expected(0.848, 0.4e-6), rel=1e-2)


@pytest.mark.parametrize("constants", [(0.9e-6,) * 5 + (2.0e-6,), (2.0e-6,) + (0.9e-6,) * 5,
                                       (0.9e-6, 0.9e-6, 2.0e-6, 0.9e-6, 0.9e-6, 0.9e-6)])
def test_gates_give_their_slowest(constants):
    assert lpf.settling(start_data(gate_constants=constants))["gates"] == pytest.approx(
        expected(1.15, 2.0e-6), rel=1e-2)


def test_a_gate_falling_from_the_tank_settles_to_one_count():
    # 0.4 V above vb with a 3 us time constant comes within 12 mV after 3 ln(400 / 12) = 10.52 us
    data = start_data()
    data[lpf.GATES[3]] = 1.15 + 0.4 * np.exp(-data["time"] / 3e-6)
    assert lpf.settling(data)["gates"] == pytest.approx(10.52e-6, rel=2e-3)


def test_a_reference_still_moving_before_release_fails():
    with pytest.raises(MeasurementError):
        lpf.settling(start_data(drift=3e-3))


def test_preset_that_never_falls_fails():
    data = start_data()
    data["v(preset)"] = np.full_like(data["time"], 1.71)
    with pytest.raises(MeasurementError):
        lpf.settling(data)


def test_a_missing_gate_fails():
    data = start_data()
    del data[lpf.GATES[2]]
    with pytest.raises(SimulationError):
        lpf.settling(data)


def supply_data(slopes, points=lpf.SUPPLY_POINTS):
    supply = np.array(points)
    data = {"v-sweep": supply}
    for vector, slope in slopes.items():
        data[vector] = FINALS[vector] + slope * (supply - 1.8)
    return data


def test_supply_slopes_and_points():
    values = lpf.supply_figures(supply_data({"v(vb)": 0.02, "v(xlpf.vp0)": -0.004, "v(xlpf.vi0)": 0.639}))
    assert values["vb_mv_per_v"] == pytest.approx(20.0)
    assert values["vp0_mv_per_v"] == pytest.approx(-4.0)
    assert values["vi0_mv_per_v"] == pytest.approx(639.0)
    assert values["vb_1v71_v"] == pytest.approx(1.15 - 0.0018)
    assert values["vi0_1v89_v"] == pytest.approx(0.848 + 0.639 * 0.09)


def test_supply_sweep_at_other_points_fails():
    with pytest.raises(MeasurementError):
        lpf.supply_figures(supply_data({"v(vb)": 0.0, "v(xlpf.vp0)": 0.0, "v(xlpf.vi0)": 0.0}, points=(1.6, 1.8, 2.0)))


def test_main_prints_the_worst_settling(monkeypatch, capsys):
    tables = {
        "lpf_start.txt": start_data(gate_constants=(0.9e-6, 0.9e-6, 1.5e-6, 0.9e-6, 0.9e-6, 0.9e-6)),
        "lpf_supply.txt": supply_data({"v(vb)": 0.02, "v(xlpf.vp0)": 0.004, "v(xlpf.vi0)": 0.019}),
    }
    monkeypatch.setattr(spice, "signoff_env", lambda: ENV)
    monkeypatch.setattr(lpf, "run_deck", lambda env, name: None)
    monkeypatch.setattr(spice, "read_wrdata", lambda path: tables[path.name])
    lpf.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_us"]) == pytest.approx(expected(1.15, 1.5e-6) * 1e6, rel=1e-2)
    assert float(printed["gates_settle_us"]) == float(printed["settle_us"])
    assert float(printed["vb_mv_per_v"]) == pytest.approx(20.0)
