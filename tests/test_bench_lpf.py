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


# the oscillator deck: a 2.5 GHz carrier, preset falling at 0.6 us and the record ending at 1 us
CARRIER = 2.5e9
FALL = 0.6e-6
BIAS = {"v(vb)": 1.15, "v(xvco.vb_high)": 1.35, "v(xvco.vb_low)": 0.95}


def running_data(offsets=None, stop=1.0e-6, swing=0.4):
    """Gates swinging with the tank about their bias nodes, each off it by offsets[gate](time)."""
    time = np.round(np.arange(0.0, stop + 1e-12, 16e-12), 15)
    carrier = swing * np.sin(2 * np.pi * CARRIER * time)
    data = {"time": time, "v(preset)": np.where(time < FALL, 1.8, 0.0), "v(outp)": 1.8 + carrier,
            "v(outn)": 1.8 - carrier}
    data |= {vector: np.full_like(time, level) for vector, level in BIAS.items()}
    for gate, bias in lpf.GATE_BIAS.items():
        side = 1.0 if gate.endswith(("p)", "p_low)")) else -1.0
        data[gate] = BIAS[bias] + 0.85 * side * carrier + (offsets or {}).get(gate, lambda t: 0.0 * t)(time)
    return data


def decay(amplitude, constant, start=0.0):
    return lambda time: np.where(time >= start, amplitude * np.exp(-(time - start) / constant), 0.0)


def test_cycle_means_take_out_the_carrier():
    data = running_data({"v(xvco.gpn)": lambda time: 5e-3 + 0.0 * time})
    centres, means = lpf.cycle_means(data, "v(xvco.gpn)", "v(vb)")
    assert np.allclose(means, 5e-3, atol=2e-5)
    # 25 cycles of 0.4 ns a mean
    assert np.allclose(np.diff(centres), 10e-9, rtol=1e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_a_gate_off_at_the_start_settles_to_one_count(sign):
    # 50 mV with 0.1 us comes within 12 mV after 0.1 ln(50 / 12) = 0.1427 us
    time, offsets = lpf.running_settling(running_data({"v(xvco.gmp_low)": decay(sign * 50e-3, 0.1e-6)}))
    assert time == pytest.approx(0.1427e-6, rel=2e-2)
    assert offsets["v(xvco.gmp_low)"] < 2e-4


@pytest.mark.parametrize("order", [("v(xvco.gmp)", "v(xvco.gpn)"), ("v(xvco.gpn)", "v(xvco.gmp)")])
def test_running_settling_gives_the_slowest_gate(order):
    slow, fast = order
    time, _ = lpf.running_settling(running_data({slow: decay(50e-3, 0.2e-6), fast: decay(50e-3, 0.1e-6)}))
    assert time == pytest.approx(0.2 * np.log(50 / 12) * 1e-6, rel=2e-2)


def test_a_gate_kicked_by_the_release_is_read_after_it():
    # 20 mV at the fall with 0.05 us comes within 12 mV 0.05 ln(20 / 12) = 0.0255 us after it
    time, offsets = lpf.running_settling(running_data({"v(xvco.gpp)": decay(20e-3, 0.05e-6, FALL)}))
    assert time == pytest.approx(FALL + 0.0255e-6, rel=1e-2)
    assert offsets["v(xvco.gpp)"] == pytest.approx(20e-3, rel=0.2)


def test_a_gate_left_off_its_bias_node_fails():
    with pytest.raises(MeasurementError, match="end of the record"):
        lpf.running_settling(running_data({"v(xvco.gmn)": decay(-20e-3, 4e-6, FALL)}))


def test_a_record_that_ends_soon_after_release_fails():
    with pytest.raises(MeasurementError, match="after preset falls"):
        lpf.running_settling(running_data(stop=0.8e-6))


def test_an_oscillator_that_never_started_fails():
    with pytest.raises(MeasurementError, match="too few"):
        lpf.running_settling(running_data(swing=0.0))


def test_a_missing_bias_node_fails():
    data = running_data()
    del data["v(xvco.vb_low)"]
    with pytest.raises(SimulationError):
        lpf.running_settling(data)


def with_state(data):
    """The cold start's record with every node that the oscillator deck starts from."""
    for vector in lpf.STATE:
        data.setdefault(vector, np.full_like(data["time"], 0.5))
    return data


def test_settled_state_reads_before_preset_falls():
    data = with_state(start_data())
    data["v(vtp)"] = np.where(data["time"] < RELEASE, 0.851, 0.6)
    state = lpf.settled_state(data)
    assert state.startswith(".nodeset ") and "v(vtp)=0.851000" in state
    assert all(f"{vector}=" in state for vector in lpf.STATE)


def test_running_setup_holds_the_fall_the_stop_and_the_state():
    setup = lpf.running_setup(ENV | {"root": "/project"}, ".nodeset v(vb)=1.15")
    assert ".include header.spice" in setup and ".include /project/spice/coil.spice" in setup
    assert f".param preset_fall={lpf.PRESET_FALL:.6g}" in setup
    assert f"set stop_time = {lpf.RUNNING_STOP:.6g}" in setup
    assert setup.rstrip().endswith(".nodeset v(vb)=1.15")
    assert lpf.RUNNING_STOP - lpf.PRESET_FALL >= lpf.AFTER_FALL


def test_main_prints_the_worst_settling(monkeypatch, capsys):
    tables = {
        "lpf_start.txt": with_state(start_data(gate_constants=(0.9e-6, 0.9e-6, 1.5e-6, 0.9e-6, 0.9e-6, 0.9e-6))),
        "lpf_running.txt": running_data({"v(xvco.gpn)": decay(50e-3, 0.1e-6)}),
        "lpf_supply.txt": supply_data({"v(vb)": 0.02, "v(xlpf.vp0)": 0.004, "v(xlpf.vi0)": 0.019}),
    }
    monkeypatch.setattr(spice, "signoff_env", lambda: ENV)
    monkeypatch.setattr(lpf, "run_deck", lambda env, name: None)
    monkeypatch.setattr(lpf, "run_running", lambda env, state: None)
    monkeypatch.setattr(spice, "read_wrdata", lambda path: tables[path.name])
    lpf.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    cold = expected(1.15, 1.5e-6)
    running = 0.1e-6 * np.log(50 / 12)
    assert float(printed["gates_settle_us"]) == pytest.approx(cold * 1e6, rel=1e-2)
    assert float(printed["gates_running_settle_us"]) == pytest.approx(running * 1e6, rel=2e-2)
    assert float(printed["settle_us"]) == pytest.approx((cold + running) * 1e6, rel=1e-2)
    assert float(printed["gpn_released_mv"]) < 0.2
    assert float(printed["vb_mv_per_v"]) == pytest.approx(20.0)
