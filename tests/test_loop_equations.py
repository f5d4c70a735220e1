import numpy as np
import pytest

from rimtank import loop
from rimtank.measure import MeasurementError

FC = 2.2e6
PROPORTIONAL = 2 * np.pi * 16 * FC


def design(zero_ratio=6.0, pole_ratio=5.0, delay=None, integral_scale=1.0):
    """A loop with its crossover near FC, its zero at FC / zero_ratio and its pole at FC * pole_ratio."""
    kvp, r = 240e6, 3.6e3
    ip = PROPORTIONAL / (kvp * r)
    kvi, c1 = 150e6, 24e-12
    ii = loop.sizing(PROPORTIONAL, kvi, zero_ratio) * c1 * integral_scale
    cp = 1 / (2 * np.pi * r * FC * pole_ratio)
    return loop.Loop(kvp=kvp, kvi=kvi, r=r, ip=ip, ii=ii, c1=c1, cp=cp, delay=delay)


# proportional path alone: L = K / (N s), closed loop a single pole at K / N

def test_proportional_path_alone_is_a_single_pole():
    model = design(zero_ratio=1e6, pole_ratio=1e4, delay=0.0)
    assert loop.crossover_hz(model) == pytest.approx(FC, rel=1e-3)
    assert loop.bandwidth_hz(model) == pytest.approx(FC, rel=2e-3)
    assert loop.phase_margin_deg(model) == pytest.approx(90.0, abs=0.1)


def test_sampling_delay_takes_its_phase_at_the_crossover():
    model = design(zero_ratio=1e6, pole_ratio=1e4, delay=3.2e-9)
    assert loop.phase_margin_deg(model) == pytest.approx(90.0 - 360.0 * FC * 3.2e-9, abs=0.1)


def test_zero_and_pole_set_the_margin():
    model = design()
    assert model.zero_hz == pytest.approx(FC / 6, rel=1e-9)
    assert model.pole_hz == pytest.approx(FC * 5, rel=1e-9)
    # hand figures: the zero gives about atan(6), the pole takes atan(1/5), the delay half a period;
    # the pole also moves the zero a little, hence the tolerance
    crossover = loop.crossover_hz(model)
    expected = np.degrees(np.arctan(crossover / model.zero_hz) - np.arctan(crossover / model.pole_hz))
    expected -= 360 * crossover * model.delay
    assert model.delay == pytest.approx(3.2e-9)
    assert loop.phase_margin_deg(model) == pytest.approx(expected, abs=0.5)
    assert 64 < loop.phase_margin_deg(model) < 69


def test_integral_current_four_times_loses_margin():
    nominal = loop.phase_margin_deg(design())
    wide = loop.phase_margin_deg(design(integral_scale=4.0))
    assert nominal > 60
    assert 44 < wide < 50


def test_bandwidth_grows_with_the_integral_path():
    assert loop.bandwidth_hz(design(integral_scale=4.0)) > loop.bandwidth_hz(design()) > FC


def test_sizing_puts_the_zero_where_asked():
    ratio = loop.sizing(PROPORTIONAL, 150e6, 6.0)
    assert ratio == pytest.approx(3.4e6, rel=0.01)
    assert design(zero_ratio=3.0).zero_hz == pytest.approx(FC / 3, rel=1e-9)


def test_trim_constant_for_the_design_gain():
    assert loop.trim_constant(PROPORTIONAL, 3) == pytest.approx(543.5, abs=0.5)
    assert loop.trim_constant(2 * PROPORTIONAL, 3) == pytest.approx(2 * 543.5, abs=1)


def test_open_loop_phase_starts_at_minus_180():
    model = design()
    assert np.degrees(np.angle(loop.open_loop(model, 1e3))) == pytest.approx(-180, abs=1)


@pytest.mark.parametrize("name", ["kvp", "kvi", "r", "ip", "ii", "c1", "cp"])
def test_a_missing_or_negative_parameter_fails(name):
    values = dict(kvp=240e6, kvi=150e6, r=3.6e3, ip=256e-6, ii=80e-6, c1=24e-12, cp=4e-12)
    values[name] = -values[name]
    with pytest.raises(MeasurementError):
        loop.Loop(**values)
    values[name] = float("nan")
    with pytest.raises(MeasurementError):
        loop.Loop(**values)


def test_a_loop_with_no_crossover_fails():
    model = loop.Loop(kvp=1.0, kvi=1.0, r=1.0, ip=1e-12, ii=1e-12, c1=1.0, cp=1e-12)
    with pytest.raises(MeasurementError):
        loop.crossover_hz(model)


# varactor gate networks

def gated(design_loop, coupling=6e-12, varactor=2e-12, conductance=2e-6):
    gate = loop.Gate(coupling=coupling, varactor=varactor, conductance=conductance)
    return loop.Loop(**{**design_loop.__dict__, "gate_p": gate, "gate_i": gate})


def test_gate_passes_kv_at_dc_and_its_coupling_share_above_the_corner():
    gate = loop.Gate(coupling=6e-12, varactor=2e-12, conductance=2e-6)
    assert gate.share == pytest.approx(0.75, rel=1e-12)
    assert gate.corner_hz == pytest.approx(2e-6 / 8e-12 / (2 * np.pi), rel=1e-12)
    assert abs(loop.port_gain(150e6, gate, 0.0)) == pytest.approx(150e6, rel=1e-12)
    assert abs(loop.port_gain(150e6, gate, 2j * np.pi * 1e4 * gate.corner_hz)) == pytest.approx(0.75 * 150e6, rel=1e-6)
    assert loop.port_gain(150e6, None, 1e9j) == 150e6


def test_a_very_large_bias_conductance_gives_the_loop_without_gates():
    plain = design()
    tied = gated(plain, conductance=1e3)
    assert loop.crossover_hz(tied) == pytest.approx(loop.crossover_hz(plain), rel=1e-6)
    assert loop.bandwidth_hz(tied) == pytest.approx(loop.bandwidth_hz(plain), rel=1e-6)
    assert loop.phase_margin_deg(tied) == pytest.approx(loop.phase_margin_deg(plain), abs=1e-4)


def test_above_the_gates_corner_the_loop_runs_on_the_coupling_share():
    plain = design()
    network = gated(plain)
    scaled = loop.Loop(**{**plain.__dict__, "kvp": 0.75 * plain.kvp, "kvi": 0.75 * plain.kvi})
    assert network.proportional == pytest.approx(scaled.proportional, rel=1e-12)
    assert loop.crossover_hz(network) == pytest.approx(loop.crossover_hz(scaled), rel=2e-3)
    assert loop.bandwidth_hz(network) == pytest.approx(loop.bandwidth_hz(scaled), rel=5e-3)
    assert loop.bandwidth_hz(network) < 0.8 * loop.bandwidth_hz(plain)


def test_only_the_gated_port_loses_gain():
    plain = design()
    gate = loop.Gate(coupling=6e-12, varactor=2e-12, conductance=2e-6)
    proportional = loop.Loop(**{**plain.__dict__, "gate_p": gate})
    integral = loop.Loop(**{**plain.__dict__, "gate_i": gate})
    assert proportional.zero_hz == pytest.approx(plain.zero_hz / 0.75, rel=1e-12)
    assert integral.zero_hz == pytest.approx(plain.zero_hz * 0.75, rel=1e-12)


@pytest.mark.parametrize("name", ["coupling", "varactor", "conductance"])
def test_a_gate_with_a_missing_or_negative_part_fails(name):
    values = {"coupling": 6e-12, "varactor": 2e-12, "conductance": 2e-6}
    for bad in (-values[name], 0.0, float("nan")):
        with pytest.raises(MeasurementError):
            loop.Gate(**{**values, name: bad})


# phase-step response

def test_step_response_of_the_proportional_path_alone_decays_at_the_crossover():
    model = design(zero_ratio=1e9, pole_ratio=1e6, delay=0.0)
    times = np.array([1e-9, 20e-9, 100e-9, 300e-9])
    expected = 500e-12 * np.exp(-2 * np.pi * FC * times)
    assert loop.step_response(model, times, 500e-12) == pytest.approx(expected, rel=1e-5)


def test_step_response_holds_for_the_sampling_delay_and_then_falls():
    model = design(zero_ratio=1e9, pole_ratio=1e6, delay=3.2e-9)
    rate = 2 * np.pi * FC
    times = np.array([1.6e-9, 4.0e-9, 6.0e-9])
    expected = [1.0, 1.0 - rate * 0.8e-9, 1.0 - rate * 2.8e-9]
    assert loop.step_response(model, times) == pytest.approx(expected, abs=1e-4)


def test_step_response_through_a_gate_decays_at_its_share_of_the_gain():
    # L = K (1 + s a) / (s (1 + s b)): two real poles, each with its residue
    model = design(zero_ratio=1e9, pole_ratio=1e6, delay=0.0)
    gate = loop.Gate(coupling=6e-12, varactor=2e-12, conductance=2e-6)
    model = loop.Loop(**{**model.__dict__, "gate_p": gate})
    rate = 2 * np.pi * FC
    a, b = gate.coupling / gate.conductance, (gate.coupling + gate.varactor) / gate.conductance
    poles = np.roots([b, 1 + rate * a, rate])
    times = np.array([10e-9, 100e-9, 1e-6, 10e-6])
    expected = sum((1 + p * b) / (b * (p - q)) * np.exp(p * times) for p, q in (poles, poles[::-1]))
    assert loop.step_response(model, times) == pytest.approx(expected, rel=1e-5)
    # early on the decay runs at three quarters of the plain rate
    early = -np.log(loop.step_response(model, [50e-9])[0]) / 50e-9
    assert early == pytest.approx(0.75 * rate, rel=0.02)


def test_step_response_of_the_design_loop_overshoots_and_settles():
    times = np.arange(1, 400) * 6.4e-9
    errors = loop.step_response(design(), times, 500e-12)
    assert errors[0] == pytest.approx(500e-12, rel=0.05)
    assert -errors.min() > 10e-12
    assert np.all(np.abs(errors[-10:]) < 1e-12)


@pytest.mark.parametrize("times", [[0.0, 1e-9], [-1e-9], [float("nan")], []])
def test_step_response_refuses_times_that_are_not_after_the_step(times):
    with pytest.raises(MeasurementError):
        loop.step_response(design(), times)
