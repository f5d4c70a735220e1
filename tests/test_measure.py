import numpy as np
import pytest

from rimtank import measure
from rimtank.measure import MeasurementError


def square(frequency, duty, t_stop, steps_per_period=400, delay=0.0):
    t = np.linspace(0.0, t_stop, int(t_stop * frequency * steps_per_period) + 1)
    phase = ((t - delay) * frequency) % 1.0
    return t, np.where(phase < duty, 1.8, 0.0)


def test_crossings_of_a_sine_at_known_times():
    t = np.linspace(0.25e-9, 3.75e-9, 3501)
    v = 0.9 + 0.5 * np.sin(2 * np.pi * 1e9 * t)
    rises = measure.crossings(t, v, 0.9, "rise")
    falls = measure.crossings(t, v, 0.9, "fall")
    assert rises == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-14)
    assert falls == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], abs=1e-13)


def test_nearest_feedback_edge_may_come_first():
    ref = np.arange(20) * 6.4e-9 + 1e-9
    assert measure.phase_errors(ref[1:], ref + 4.0e-9) == pytest.approx(np.full(19, -2.4e-9), abs=1e-16)


def test_frequency_of_a_sine():
    t = np.linspace(0, 20e-9, 20001)
    v = 1.8 + 0.45 * np.sin(2 * np.pi * 2.5e9 * t)
    assert measure.frequency(t, v, 1.8, 2e-9) == pytest.approx(2.5e9, rel=1e-4)


def test_duty_cycle_tells_high_from_low():
    t, v = square(1e9, 0.3, 20e-9)
    assert measure.duty_cycle(t, v, 0.9, 1e-9) == pytest.approx(30.0, abs=0.5)
    assert measure.duty_cycle(t, 1.8 - v, 0.9, 1e-9) == pytest.approx(70.0, abs=0.5)


def test_phase_error_sign_and_size():
    ref = np.arange(20) * 6.4e-9 + 1e-9
    lagging = ref + 30e-12
    assert measure.phase_errors(ref, lagging) == pytest.approx(np.full(20, 30e-12), abs=1e-16)
    assert measure.phase_errors(lagging, ref) == pytest.approx(np.full(20, -30e-12), abs=1e-16)


def test_residual_is_absolute_and_takes_the_last_cycles():
    ref = np.arange(40) * 6.4e-9 + 1e-9
    errors = np.zeros(40)
    errors[:30] = 300e-12
    errors[-4] = -12e-12
    errors[-7] = 5e-12
    assert measure.residual(ref, ref + errors, 10) == pytest.approx(12e-12, abs=1e-16)
    errors[-4] = 5e-12
    errors[-7] = -12e-12
    assert measure.residual(ref, ref + errors, 10) == pytest.approx(12e-12, abs=1e-16)


def test_residual_keeps_a_constant_offset():
    ref = np.arange(40) * 6.4e-9 + 1e-9
    assert measure.residual(ref, ref + 200e-12, 10) == pytest.approx(200e-12, abs=1e-16)


def test_residual_fails_when_unlocked_or_short():
    ref = np.arange(40) * 6.4e-9 + 1e-9
    slipping = np.arange(40) * 8.0e-9 + 1e-9
    with pytest.raises(MeasurementError):
        measure.residual(ref, slipping, 10)
    with pytest.raises(MeasurementError):
        measure.residual(ref, np.delete(ref, 35), 10)
    with pytest.raises(MeasurementError):
        measure.residual(ref[:5], ref[:5], 10)
    with pytest.raises(MeasurementError):
        measure.residual(ref, ref[:-3], 10)


def test_band_overlap_picks_the_worst_pair_in_either_order():
    bands = [(2.40, 2.47), (2.44, 2.51), (2.50, 2.57)]
    # pairs: 0.03/0.07 = 42.9 %, 0.01/0.07 = 14.3 %
    assert measure.band_overlap_pct(bands) == pytest.approx(100 / 7, rel=1e-6)
    assert measure.band_overlap_pct(bands[::-1]) == pytest.approx(100 / 7, rel=1e-6)
    bands = [(2.40, 2.47), (2.46, 2.53), (2.50, 2.56)]
    # pairs: 0.01/0.07 = 14.3 %, 0.03/0.06 = 50 %
    assert measure.band_overlap_pct(bands) == pytest.approx(100 / 7, rel=1e-6)


def test_band_overlap_uses_the_narrower_band():
    assert measure.band_overlap_pct([(1.0, 2.0), (1.5, 3.5)]) == pytest.approx(50.0)
    assert measure.band_overlap_pct([(1.5, 3.5), (1.0, 2.0)]) == pytest.approx(50.0)


def test_band_gap_is_negative():
    assert measure.band_overlap_pct([(1.0, 2.0), (2.5, 3.5)]) == pytest.approx(-50.0)


def test_spur_of_a_known_ripple():
    f_ref = 156.25e6
    t = np.linspace(0, 16 / f_ref, 16 * 256 + 1)
    ripple = 1e-3 * np.cos(2 * np.pi * f_ref * t + 0.3)
    # 1 mV at 100 MHz/V is 100 kHz deviation: index 6.4e-4, spur 20 log(3.2e-4)
    expected = 20 * np.log10(100e3 / f_ref / 2)
    assert measure.spur_dbc(t, 0.85 + ripple, f_ref, 100e6) == pytest.approx(expected, abs=0.05)
    assert measure.spur_dbc(t, 0.85 + 2 * ripple, f_ref, 100e6) == pytest.approx(expected + 6.02, abs=0.05)


def test_spur_adds_paths_as_phasors():
    f_ref = 156.25e6
    t = np.linspace(0, 16 / f_ref, 16 * 256 + 1)
    ripple = 1e-3 * np.sin(2 * np.pi * f_ref * t)
    single = measure.spur_dbc(t, ripple, f_ref, 100e6)
    together = measure.spur_dbc(t, [ripple, ripple], f_ref, [100e6, 100e6])
    cancelled = measure.spur_dbc(t, [ripple, 0.5 * ripple], f_ref, [100e6, -100e6])
    assert together == pytest.approx(single + 6.02, abs=0.05)
    assert cancelled == pytest.approx(single - 6.02, abs=0.05)


def test_static_error_interpolates_the_zero():
    assert measure.static_error([-20, 0, 20], [-3.0, -1.0, 1.0]) == pytest.approx(10.0)
    assert measure.static_error([-20, 0, 20], [3.0, 1.0, -1.0]) == pytest.approx(10.0)
    assert measure.static_error([-20, 0, 20], [-1.0, 1.0, 3.0]) == pytest.approx(-10.0)


@pytest.mark.parametrize(
    "call",
    [
        lambda: measure.frequency([0, 1e-9], [0, 1], 0.5),
        lambda: measure.frequency(np.linspace(0, 1, 5), [0, 1, np.nan, 1, 0], 0.5),
        lambda: measure.crossings([0, 1, 2], [0, 1], 0.5),
        lambda: measure.crossings([0, 1, 2], [0, 1, 0], 0.5, "up"),
        lambda: measure.band_overlap_pct([(2.5, 2.4), (2.45, 2.6)]),
        lambda: measure.band_overlap_pct([(2.4, 2.5)]),
        lambda: measure.static_error([-20, 0, 20], [1.0, 2.0, 3.0]),
        lambda: measure.static_error([0, -20], [1.0, -1.0]),
        lambda: measure.spur_dbc(np.linspace(0, 1e-9, 10), np.zeros(10), 156.25e6, 1e8),
        lambda: measure.duty_cycle([0, 1, 2], [0, 0, 0], 0.5),
        lambda: measure.spur_dbc(np.linspace(0, 1e-7, 1000), np.full(1000, 0.85), 156.25e6, 1e8),
    ],
)
def test_garbled_input_fails(call):
    with pytest.raises(MeasurementError):
        call()


# phase-step response

PERIOD = 6.4e-9
STEP = 1e-12 * np.array([500, 300, 100, -40, -80, -60, -10, 5, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0])


def step_times(size=STEP.size, period=PERIOD):
    return period * np.arange(size)


def test_step_response_counts_from_the_first_edge_after_the_enable():
    ref = 1e-9 + PERIOD * np.arange(30)
    fb = ref + np.concatenate([np.full(9, 3e-9), STEP])
    times, errors = measure.step_response(ref, fb, 56e-9)
    # the enable at 56 ns falls between the 9th and 10th reference edges
    assert times == pytest.approx(step_times(), abs=1e-16)
    assert errors == pytest.approx(STEP, abs=1e-16)
    times, errors = measure.step_response(fb, ref, 56.5e-9)
    assert errors == pytest.approx(-STEP, abs=1e-16)


def test_step_response_fails_without_edges_after_the_enable():
    ref = 1e-9 + PERIOD * np.arange(30)
    with pytest.raises(MeasurementError):
        measure.step_response(ref, ref, ref[-1])
    with pytest.raises(MeasurementError):
        measure.step_response(np.where(ref > 60e-9, np.nan, ref), ref, 0.0)


def test_overshoot_of_a_known_response():
    assert measure.overshoot(step_times(), STEP) == pytest.approx(80e-12, abs=1e-16)
    # a leading fb and a longer period change nothing
    assert measure.overshoot(step_times(), -STEP) == pytest.approx(80e-12, abs=1e-16)
    assert measure.overshoot(2 * step_times(), STEP) == pytest.approx(80e-12, abs=1e-16)
    # a static error of 7 ps on the step's side takes 7 ps off the overshoot
    assert measure.overshoot(step_times(), STEP + 7e-12) == pytest.approx(73e-12, abs=1e-16)
    assert measure.overshoot(step_times(), 2 * STEP, band=40e-12) == pytest.approx(160e-12, abs=1e-16)


def test_overshoot_is_the_larger_lobe_in_either_order():
    first = STEP.copy()
    first[[4, 8, 9]] = [-80e-12, -30e-12, -15e-12]
    second = STEP.copy()
    second[[4, 8, 9]] = [-30e-12, -80e-12, -15e-12]
    assert measure.overshoot(step_times(), first) == pytest.approx(80e-12, abs=1e-16)
    assert measure.overshoot(step_times(), second) == pytest.approx(80e-12, abs=1e-16)


def test_overshoot_ignores_the_step_side():
    # 150 ps on the step's own side after the crossing is not overshoot
    rebound = STEP.copy()
    rebound[6] = 150e-12
    assert measure.overshoot(step_times(), rebound) == pytest.approx(80e-12, abs=1e-16)


def test_step_settling_of_a_known_response():
    # last outside the 20 ps band: -60 ps at cycle 5; -10 ps at cycle 6, so 0.8 of a period on
    assert measure.step_settling(step_times(), STEP) == pytest.approx(5.8 * PERIOD, abs=1e-16)
    assert measure.step_settling(step_times(), -STEP) == pytest.approx(5.8 * PERIOD, abs=1e-16)
    # with 7 ps added: -53 ps at cycle 5 to -3 ps at cycle 6 crosses 20 ps 0.66 of the way
    assert measure.step_settling(step_times(), STEP + 7e-12) == pytest.approx(5.66 * PERIOD, abs=1e-16)
    assert measure.step_settling(2 * step_times(), STEP) == pytest.approx(11.6 * PERIOD, abs=1e-16)
    # a 50 ps band: -60 ps to -10 ps crosses 50 ps a fifth of the way
    assert measure.step_settling(step_times(), STEP, band=50e-12) == pytest.approx(5.2 * PERIOD, abs=1e-16)


def test_step_settling_takes_the_last_exit_in_either_order():
    late = STEP.copy()
    late[7] = -25e-12
    assert measure.step_settling(step_times(), late) == pytest.approx(7.2 * PERIOD, abs=1e-16)
    early = STEP.copy()
    early[[5, 7]] = [-25e-12, -60e-12]
    # the second exit, -60 ps at cycle 7 to 0 at cycle 8, crosses 20 ps two thirds of the way
    assert measure.step_settling(step_times(), early) == pytest.approx((7 + 2 / 3) * PERIOD, abs=1e-16)


@pytest.mark.parametrize("figure", [measure.overshoot, measure.step_settling])
def test_step_figures_fail_on_a_bad_response(figure):
    times = step_times()
    unsettled = STEP.copy()
    unsettled[-3] = 25e-12
    no_step = STEP * 0.03
    garbled = STEP.copy()
    garbled[4] = np.nan
    backwards = times.copy()
    backwards[[3, 4]] = backwards[[4, 3]]
    for bad_times, bad_errors in [(times, unsettled), (times, no_step), (times, garbled), (backwards, STEP),
                                  (times[:-1], STEP), (times[:11], STEP[:11])]:
        with pytest.raises(MeasurementError):
            figure(bad_times, bad_errors)


def test_overshoot_fails_when_zero_is_never_crossed():
    creeping = 1e-12 * np.concatenate([[500, 300, 150, 80, 40, 25, 12, 6, 3, 1], np.zeros(11)])
    with pytest.raises(MeasurementError):
        measure.overshoot(step_times(), creeping)


def test_agreement_in_either_order():
    assert measure.agreement_pct(120.0, 100.0) == pytest.approx(20.0)
    assert measure.agreement_pct(100.0, 120.0) == pytest.approx(100 / 6)
    assert measure.agreement_pct(-90.0, -100.0) == pytest.approx(10.0)
    assert measure.agreement_pct(50.0, 100.0) == pytest.approx(50.0)


def test_agreement_fails_on_a_zero_or_garbled_reference():
    for value, reference in [(1.0, 0.0), (np.nan, 1.0), (1.0, np.inf)]:
        with pytest.raises(MeasurementError):
            measure.agreement_pct(value, reference)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_of_an_exponential_from_either_side(sign):
    t = np.linspace(0.0, 10e-6, 100001)
    v = 1.15 - sign * 1.15 * np.exp(-t / 0.5e-6)
    assert measure.settling_time(t, v, 1.15, 5e-3) == pytest.approx(0.5e-6 * np.log(1.15 / 5e-3), rel=1e-3)


def test_settling_counts_the_last_exit_from_the_band():
    t = np.linspace(0.0, 4e-6, 4001)
    v = np.where((t > 2e-6) & (t < 2.5e-6), 0.9, 0.85)
    assert measure.settling_time(t, v, 0.85, 5e-3) == pytest.approx(2.5e-6, abs=2e-9)


@pytest.mark.parametrize(
    "values, band",
    [
        (np.linspace(0.0, 0.9, 11), 5e-3),
        (np.full(11, 1.0), 0.0),
        (np.array([1.0] * 10 + [np.nan]), 5e-3),
    ],
    ids=["still moving at the end", "no band", "not finite"],
)
def test_settling_refuses_an_undecided_record(values, band):
    with pytest.raises(MeasurementError):
        measure.settling_time(np.linspace(0.0, 1e-6, values.size), values, 1.0, band)


def test_rest_point_is_the_mean_of_the_last_cycles():
    errors = np.concatenate([[500e-12, -80e-12], np.full(8, 3e-12), [5e-12, 7e-12]])
    assert measure.rest_point(errors, 3) == pytest.approx(5e-12, abs=1e-18)
    assert measure.rest_point(-errors, 3) == pytest.approx(-5e-12, abs=1e-18)


@pytest.mark.parametrize("errors", [np.full(5, 1e-12), np.array([1e-12] * 9 + [np.nan])])
def test_rest_point_refuses_short_or_garbled_input(errors):
    with pytest.raises(MeasurementError):
        measure.rest_point(errors, 10 if errors.size == 5 else 3)


# frequency modulation

CARRIER = 2.5e9


def modulated(deviation, modulation, start=5e-9, periods=2, drift=0.0, phase=0.0, step=2e-12):
    """A carrier whose frequency moves by deviation sin(2 pi modulation (t - start) + phase) after start."""
    time = np.arange(0.0, start + periods / modulation + 1e-9, step)
    after = np.maximum(time - start, 0.0)
    omega = 2 * np.pi * modulation
    swing = deviation / omega * (np.cos(phase) - np.cos(omega * after + phase))
    return time, np.sin(2 * np.pi * (CARRIER * time + drift * after ** 2 / 2 + swing))


@pytest.mark.parametrize("deviation", [3.9e6, -1.2e6])
@pytest.mark.parametrize("modulation", [156.25e6, 20e6])
def test_deviation_of_a_known_fm_signal(deviation, modulation):
    time, value = modulated(deviation, modulation)
    found = measure.fm_deviation(time, value, modulation, 5e-9)
    assert found.real == pytest.approx(deviation, rel=0.01)
    assert abs(found.imag) < 0.01 * abs(deviation)


def test_deviation_keeps_its_phase_and_ignores_a_drift():
    # a cosine leads the sine by a quarter period, and the carrier drifts 2 MHz over the record
    time, value = modulated(2e6, 20e6, phase=np.pi / 2, drift=2e6 / 100e-9)
    found = measure.fm_deviation(time, value, 20e6, 5e-9)
    assert found.imag == pytest.approx(2e6, rel=0.01)
    assert abs(found.real) < 0.02e6


def test_deviation_of_an_unmodulated_carrier_is_zero():
    time, value = modulated(0.0, 156.25e6)
    assert abs(measure.fm_deviation(time, value, 156.25e6, 5e-9)) < 1e3


@pytest.mark.parametrize("garble", ["short", "gap", "flat", "nan", "late_start"])
def test_deviation_of_a_garbled_record_fails(garble):
    time, value = modulated(3.9e6, 156.25e6)
    modulation, start = 156.25e6, 5e-9
    if garble == "short":
        modulation = 20e6
    elif garble == "gap":
        value[(time > 9e-9) & (time < 9.6e-9)] = 0.5
    elif garble == "flat":
        value = np.full_like(time, 0.1)
    elif garble == "nan":
        value[100] = np.nan
    else:
        start = time[-1]
    with pytest.raises(MeasurementError):
        measure.fm_deviation(time, value, modulation, start)
