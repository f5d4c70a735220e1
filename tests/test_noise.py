import math

import numpy as np
import pytest

from rimtank import noise, spice
from rimtank.loop import Gate, Loop, bandwidth_hz
from rimtank.measure import MeasurementError

# proportional path alone with a 2 MHz crossover: Kvp Ip R = 2 pi 16 * 2 MHz
FIRST_ORDER = dict(kvp=2e8, ip=1e-4, r=2 * math.pi * 16 * 2e6 / (2e8 * 1e-4), kvi=1.0, ii=1e-12, c1=1.0, cp=1e-21, delay=0.0)


def first_order():
    return Loop(**FIRST_ORDER)


def slow_loop():
    """A loop whose bandwidth sits far below the band, so the oscillator passes unfiltered."""
    return Loop(kvp=1.0, ip=1e-9, r=1.0, kvi=1.0, ii=1e-12, c1=1.0, cp=1e-21, delay=0.0)


def fast_loop():
    """A loop whose bandwidth sits far above the band, so the reference passes at N squared."""
    return Loop(kvp=2e8, ip=1e-2, r=1e6, kvi=1.0, ii=1e-12, c1=1.0, cp=1e-21, delay=0.0)


# ISF conversion

def test_white_isf_of_a_sine_matches_the_closed_form():
    # Gamma = sin, q_max = 1 pC, 1e-22 A^2/Hz: L = Gamma_rms^2 S / (2 q^2 w^2)
    x = 2 * math.pi * np.arange(64) / 64
    h = np.sin(x) / 1e-12
    value = noise.white_isf(h, 1e-22, 1e6)
    assert value == pytest.approx(0.5 * 1e-22 / 1e-24 / (2 * (2 * math.pi * 1e6) ** 2), rel=1e-9)
    assert noise.dbc(value) == pytest.approx(-121.98, abs=0.01)


def test_white_isf_doubles_with_the_density():
    h = np.ones(8)
    assert noise.white_isf(h, 2e-22, 1e6) == pytest.approx(2 * noise.white_isf(h, 1e-22, 1e6))


def test_flicker_of_an_odd_isf_cancels_and_of_an_even_one_does_not():
    x = 2 * math.pi * np.arange(64) / 64
    weighted = np.sin(x) ** 2 * 1e-20
    assert noise.signed_flicker(weighted, np.sin(x), 1e6) == pytest.approx(0.0, abs=1e-40)
    constant = np.full(64, 4e-20)
    expected = (2e-10) ** 2 / (2 * (2 * math.pi * 1e6) ** 2)
    assert noise.signed_flicker(constant, np.ones(64), 1e6) == pytest.approx(expected)
    assert noise.flicker_isf(np.ones(64), constant, 1e6) == pytest.approx(expected)


def test_modulation_of_one_hz_per_root_hz():
    assert noise.modulation(1.0, 1e6) == pytest.approx(5e-13)


@pytest.mark.parametrize("bad", [[1e-22, -1e-22], [np.nan, 1e-22]])
def test_garbled_densities_fail(bad):
    with pytest.raises(MeasurementError):
        noise.white_isf([1.0, 1.0], bad, 1e6)


def test_dbc_of_zero_fails():
    with pytest.raises(MeasurementError):
        noise.dbc(0.0)


def test_isf_statistics_of_a_shifted_sine():
    x = np.sort(np.random.default_rng(1).uniform(0, 2 * math.pi, 40))
    rms, dc = noise.isf_statistics(x, 0.3 + np.cos(x))
    assert rms == pytest.approx(math.sqrt(0.09 + 0.5), rel=0.01)
    assert dc == pytest.approx(0.3, abs=0.01)


def test_periodic_interpolation_wraps_and_averages_repeats():
    phase = np.array([0.0, math.pi, math.pi, 1.5 * math.pi])
    values = np.array([0.0, 1.0, 3.0, 1.0])
    assert noise.periodic(phase, values, [math.pi])[0] == pytest.approx(2.0)
    # halfway from 1.5 pi to 2 pi, which is the value at 0
    assert noise.periodic(phase, values, [1.75 * math.pi])[0] == pytest.approx(0.5)


# loop transfer functions

def test_first_order_loop_at_its_crossover():
    loop = first_order()
    transfer = noise.transfers(loop, [2e6, 2e5])
    assert transfer["oscillator"][0] == pytest.approx(0.5, rel=1e-3)
    assert transfer["oscillator"][1] == pytest.approx(1 / 101, rel=1e-3)
    assert transfer["reference"][0] / 16 ** 2 == pytest.approx(0.5, rel=1e-3)
    assert transfer["reference"][1] / 16 ** 2 == pytest.approx(100 / 101, rel=1e-3)
    assert bandwidth_hz(loop) == pytest.approx(2e6, rel=0.01)


def test_pump_noise_reads_as_a_phase_error_inside_the_bandwidth():
    # far inside the loop, pump noise i_n looks like a phase error 2 pi i_n / Ip at the reference
    loop = first_order()
    transfer = noise.transfers(loop, [1e3])
    assert transfer["pump_p"][0] == pytest.approx((2 * math.pi * 16 / 1e-4) ** 2, rel=1e-3)


def test_pump_and_resistor_noise_reach_the_oscillator_through_the_gate_networks():
    # far above the crossover the loop is open, so each path carries its varactor's share squared
    gate_p = Gate(coupling=6e-12, varactor=2e-12, conductance=2e-6)
    gate_i = Gate(coupling=1e-12, varactor=1e-12, conductance=2e-6)
    plain = Loop(kvp=2e8, ip=1e-5, r=1e3, kvi=1.5e8, ii=1e-5, c1=2e-11, cp=1e-12, delay=0.0)
    gated = Loop(**{**plain.__dict__, "gate_p": gate_p, "gate_i": gate_i})
    far, near = noise.transfers(plain, [100e6]), noise.transfers(gated, [100e6])
    for kind, share in (("pump_p", 0.75), ("vtp", 0.75), ("pump_i", 0.5)):
        assert near[kind][0] / far[kind][0] == pytest.approx(share ** 2, rel=1e-3)
    assert near["oscillator"][0] == pytest.approx(far["oscillator"][0], rel=1e-3)


# jitter budget

def test_unfiltered_white_plateau_integrates_to_its_closed_form():
    level = -110.0
    density = 2 * 10 ** (level / 10)
    total, table = noise.budget(slow_loop(), {"oscillator": ("oscillator", density)})
    # sqrt(2e-11 * 19.99e6) / (2 pi 2.5 GHz)
    assert total == pytest.approx(1.2729e-12, rel=2e-3)
    assert total == pytest.approx(noise.jitter_from_plateau(level), rel=2e-3)
    assert table["oscillator"] == pytest.approx(total)


def test_reference_inside_a_wide_loop_comes_out_times_n():
    density = 1e-14
    total, _ = noise.budget(fast_loop(), {"reference": ("reference", density)})
    expected = math.sqrt(16 ** 2 * density * (20e6 - 10e3)) / (2 * math.pi * 2.5e9)
    assert total == pytest.approx(expected, rel=0.02)


def test_table_adds_in_squares_to_the_total():
    sources = {
        "oscillator": ("oscillator", 2e-11),
        "reference": ("reference", 1e-15),
        "pump": ("pump_p", 1e-23),
        "resistor": ("vtp", 1e-16),
        "integral": ("pump_i", 4e-24),
    }
    total, table = noise.budget(first_order(), sources)
    assert set(table) == set(sources)
    assert math.sqrt(sum(value ** 2 for value in table.values())) == pytest.approx(total, rel=1e-12)
    assert all(value > 0 for value in table.values())


def test_tabulated_density_matches_a_flat_number():
    flat, _ = noise.budget(first_order(), {"osc": ("oscillator", 1e-12)})
    table, _ = noise.budget(first_order(), {"osc": ("oscillator", ([1e3, 1e8], [1e-12, 1e-12]))})
    assert table == pytest.approx(flat, rel=1e-9)


def test_more_noise_gives_more_jitter_in_either_order():
    loop = first_order()
    small, _ = noise.budget(loop, {"a": ("vtp", 1e-16)})
    large, _ = noise.budget(loop, {"a": ("vtp", 4e-16)})
    assert large == pytest.approx(2 * small, rel=1e-9)
    total, table = noise.budget(loop, {"b": ("vtp", 4e-16), "a": ("vtp", 1e-16)})
    assert table["b"] == pytest.approx(2 * table["a"], rel=1e-9)


@pytest.mark.parametrize(
    "sources",
    [
        {},
        {"x": ("ripple", 1e-12)},
        {"x": ("oscillator", -1e-12)},
        {"x": ("oscillator", float("nan"))},
        {"x": ("oscillator", ([1e6, 1e5], [1e-12, 1e-12]))},
        {"x": ("oscillator", ([1e5, 1e6], [1e-12]))},
        {"x": ("oscillator", "loud")},
        {"x": 1e-12},
    ],
)
def test_garbled_sources_fail(sources):
    with pytest.raises(MeasurementError):
        noise.budget(first_order(), sources)


def test_budget_needs_a_loop():
    with pytest.raises(MeasurementError):
        noise.budget(FIRST_ORDER, {"x": ("oscillator", 1e-12)})


# sources

def test_resistor_thermal_noise():
    assert noise.resistor_density(1e3, 27.0) == pytest.approx(1.6576e-17, rel=1e-4)
    assert noise.resistor_density(1e3, 125.0) / noise.resistor_density(1e3, 27.0) == pytest.approx(398.15 / 300.15)


def test_switching_jitter_of_ten_femtofarads():
    assert noise.switching_jitter(10e-15, 1e10, 27.0) == pytest.approx(64.37e-15, rel=1e-3)


def test_reference_density_integrates_back_to_the_edge_jitter():
    density = noise.reference_density([0.6e-12, 0.8e-12])
    assert density == pytest.approx(1.2336e-14, rel=1e-3)
    assert math.sqrt(density * 156.25e6 / 2) / (2 * math.pi * 156.25e6) == pytest.approx(1e-12, rel=1e-9)


@pytest.mark.parametrize("code, on_time", [(32, 190e-12), (-1, 190e-12), (2.5, 190e-12), (16, 0.0), (16, 7e-9)])
def test_source_run_refuses_a_garbled_setting(tmp_path, code, on_time):
    env = {"header": "absent", "netlist": "absent", "temp": 125.0}
    with pytest.raises(MeasurementError):
        noise.measure_sources(env, tmp_path, code, 1e-12, on_time)


def test_source_run_without_its_files_fails(tmp_path):
    env = {"header": str(tmp_path / "absent.spice"), "netlist": str(tmp_path / "absent.spice"), "temp": 125.0}
    with pytest.raises((MeasurementError, spice.SimulationError)):
        noise.measure_sources(env, tmp_path, 16, 1e-12, 190e-12)


def test_chopped_noise_keeps_the_floor_times_the_share_and_flicker_times_its_square():
    density = np.array([1e-21, 2e-22, 1e-22])
    assert noise.chopped(density, 0.03) == pytest.approx([0.03e-22 + 0.0009 * 9e-22, 0.03e-22 + 0.0009e-22, 0.03e-22])
    assert noise.chopped(density, 1.0) == pytest.approx(density)


@pytest.mark.parametrize("share", [0.0, 1.5, float("nan")])
def test_chopped_noise_needs_a_share(share):
    with pytest.raises(MeasurementError):
        noise.chopped([1e-22, 1e-22], share)


# supply noise

PUSHING = {0.0: -10e6, 1e6: -380e6, 156.25e6: -300e6}


def test_supply_pushing_holds_dc_below_the_corner_and_the_coupled_figure_above():
    f = np.array([10.0, 40e3, 1e6, 156.25e6, 1e9])
    k = noise.supply_pushing(f, PUSHING, 40e3)
    assert k[0].real == pytest.approx(-10e6, rel=1e-3)
    # one pole: half way in real part at the corner, a quadrature part of the same size
    assert k[1] == pytest.approx(-10e6 - 370e6 * (0.5 + 0.5j), rel=1e-6)
    assert abs(k[2]) == pytest.approx(380e6, rel=1e-3)
    assert abs(k[3]) == pytest.approx(300e6, rel=1e-3)
    assert abs(k[4]) == pytest.approx(300e6, rel=1e-3)


def test_supply_pushing_interpolates_in_log_frequency_in_either_order():
    middle = math.sqrt(1e6 * 156.25e6)
    for pushing in (PUSHING, dict(reversed(list(PUSHING.items())))):
        assert abs(noise.supply_pushing([middle], pushing, 1e3)[0]) == pytest.approx(340e6, rel=1e-3)


def test_supply_source_is_frequency_noise_of_the_pushed_supply():
    flat = {0.0: 366e6, 1e6: 366e6}
    kind, (f, phase) = noise.supply_source(flat, 40e3)
    assert kind == "oscillator" and f[0] == pytest.approx(10e3) and f[-1] == pytest.approx(100e6)
    # S_phi = 2 L = K^2 S_v / f^2
    expected = [2 * noise.modulation(366e6 ** 2 * 1e-14, offset) for offset in f]
    assert phase == pytest.approx(expected, rel=1e-9)


def test_supply_jitter_of_an_unfiltered_oscillator_matches_the_closed_form():
    flat = {0.0: 366e6, 1e6: 366e6}
    total, _ = noise.budget(slow_loop(), {"supply": noise.supply_source(flat, 40e3)})
    expected = math.sqrt(366e6 ** 2 * 1e-14 * (1 / 10e3 - 1 / 20e6)) / (2 * math.pi * 2.5e9)
    assert total == pytest.approx(expected, rel=1e-3)


def test_supply_jitter_falls_with_the_pushing_in_either_order():
    small, large = {0.0: -10e6, 1e6: -40e6}, {0.0: -10e6, 1e6: -400e6}
    for first, second in ((small, large), (large, small)):
        one, _ = noise.budget(first_order(), {"supply": noise.supply_source(first, 40e3)})
        two, _ = noise.budget(first_order(), {"supply": noise.supply_source(second, 40e3)})
        assert (one < two) == (first is small)


@pytest.mark.parametrize(
    "pushing, corner",
    [({1e6: -380e6}, 40e3), ({0.0: -10e6}, 40e3), (PUSHING, 2e6), (PUSHING, float("nan")),
     ({0.0: -10e6, 1e6: float("nan")}, 40e3), ({0.0: -10e6, -1e6: -380e6}, 40e3)],
    ids=["no_dc", "dc_only", "corner_above", "corner_nan", "figure_nan", "negative_frequency"],
)
def test_garbled_supply_pushing_fails(pushing, corner):
    with pytest.raises(MeasurementError):
        noise.supply_pushing([1e6], pushing, corner)


def test_garbled_supply_density_fails():
    with pytest.raises(MeasurementError):
        noise.supply_source(PUSHING, 40e3, density=-1e-14)
