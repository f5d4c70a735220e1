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
