from pathlib import Path

import numpy as np
import pytest

from benches import logic, model
from rimtank import spice
from rimtank.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
STEP = 41e6


# reset test output

def test_reset_count_read_from_a_clean_run():
    assert logic.count_figure((CASES / "logic_reset_clean.txt").read_text(), "reset_unknowns") == 0


def test_reset_count_read_from_a_run_with_unknowns():
    text = (CASES / "logic_reset_unknown.txt").read_text()
    assert logic.count_figure(text, "reset_unknowns") == 2
    assert logic.count_figure(text, "sampled_edges") == 3013


def test_missing_count_fails():
    with pytest.raises(MeasurementError):
        logic.count_figure("sampled_edges = 3013\n", "reset_unknowns")


def test_repeated_count_fails():
    with pytest.raises(MeasurementError):
        logic.count_figure("reset_unknowns = 0\nreset_unknowns = 0\n", "reset_unknowns")


@pytest.mark.parametrize("value", ["x", "-1", "2.5", ""])
def test_garbled_count_fails(value):
    with pytest.raises(MeasurementError):
        logic.count_figure(f"reset_unknowns = {value}\n", "reset_unknowns")


# logic outputs from a model run

def trace(time, **levels):
    """A wrdata table of logic outputs, each given as its high intervals."""
    data = {"time": np.asarray(time, dtype=float)}
    names = [f"b{index}" for index in range(3)] + [f"p{index}" for index in range(5)] + list(logic.CONTROLS)
    for name in names:
        value = np.zeros_like(data["time"])
        for start, stop in levels.get(name, []):
            value[(data["time"] >= start) & (data["time"] < stop)] = VDD
        data[f"v({name})"] = value
    return data


def test_band_code_takes_b0_as_least_significant():
    data = trace([0, 1, 2, 3], b0=[(1, 2)], b2=[(2, 4)])
    assert list(logic.code(data, "b", 3, VDD)) == [0, 1, 4, 4]


def test_trim_code_reads_every_bit():
    data = trace([0, 1], p0=[(0, 1)], p4=[(0, 2)], p2=[(1, 2)])
    assert list(logic.code(data, "p", 5, VDD)) == [17, 20]


def test_level_threshold_is_half_the_supply():
    data = trace([0, 1, 2])
    data["v(hold)"] = np.array([0.85, 0.95, 1.8])
    assert list(logic.levels(data, ["hold"], VDD)["hold"]) == [False, True, True]


def test_missing_output_fails():
    data = trace([0, 1])
    del data["v(lol)"]
    with pytest.raises(spice.SimulationError):
        logic.Outputs.from_data(data, VDD)


def test_state_at_a_time_is_the_last_sample_before_it():
    data = trace([0, 1, 2, 3], b0=[(2, 4)], locked=[(3, 4)])
    outputs = logic.Outputs.from_data(data, VDD)
    assert outputs.at(2.5)["band"] == 1
    assert not outputs.at(2.5)["locked"]
    assert outputs.at(3.0)["locked"]


def test_state_outside_the_run_fails():
    outputs = logic.Outputs.from_data(trace([0, 1, 2]), VDD)
    with pytest.raises(MeasurementError):
        outputs.at(2.5)
    with pytest.raises(MeasurementError):
        outputs.at(-1)


def test_ever_looks_only_inside_its_interval():
    outputs = logic.Outputs.from_data(trace([0, 1, 2, 3, 4], force_up=[(1, 2)]), VDD)
    assert outputs.ever("force_up")
    assert outputs.ever("force_up", 0.5, 1.5)
    assert not outputs.ever("force_up", 2)


def test_first_rise_after_a_start():
    outputs = logic.Outputs.from_data(trace([0, 1, 2, 3, 4], lol=[(1, 2), (3, 5)]), VDD)
    assert outputs.first_rise("lol") == 1
    assert outputs.first_rise("lol", 2) == 3
    assert logic.Outputs.from_data(trace([0, 1]), VDD).first_rise("lol") is None


def test_bands_tried_in_order():
    data = trace(np.arange(6), b2=[(0, 1), (3, 6)], b1=[(1, 3)], b0=[(2, 3), (4, 5)])
    outputs = logic.Outputs.from_data(data, VDD)
    assert outputs.bands_tried() == [4, 2, 3, 4, 5, 4]
    assert outputs.bands_tried(3) == [4, 5, 4]


def test_release_needs_every_control_in_place():
    state = {"preset": False, "hold": False, "cp_en": True, "force_up": False, "force_dn": False}
    assert logic.released(state) == []
    assert len(logic.released(dict(state, preset=True, cp_en=False))) == 2
    assert logic.released(dict(state, force_dn=True)) == ["force_dn is 1 after release"]


# expectations of the band search

def test_window_count_is_512_at_the_target():
    assert logic.window_counts([2.5e9])[0] == pytest.approx(512.0)
    assert logic.window_counts([2.5e9 + logic.COUNT_HZ])[0] == pytest.approx(513.0)


def test_band_frequencies_put_the_target_at_a_fraction():
    frequencies = logic.band_frequencies(2.4)
    assert frequencies[2] == pytest.approx(2.5e9 - 0.4 * STEP)
    assert frequencies[3] == pytest.approx(2.5e9 + 0.6 * STEP)
    assert frequencies[7] > frequencies[0]


def test_expected_band_is_the_nearest():
    bands, error = logic.expected_bands(logic.band_frequencies(2.4))
    assert bands == [2]
    assert error == pytest.approx(0.4 * STEP / logic.COUNT_HZ)


def test_expected_bands_take_both_of_a_near_tie():
    assert logic.expected_bands(logic.band_frequencies(3.45))[0] == [3, 4]
    assert logic.expected_bands(logic.band_frequencies(3.55))[0] == [3, 4]


def test_expected_band_at_the_ends():
    assert logic.expected_bands(logic.band_frequencies(0.1))[0] == [0]
    assert logic.expected_bands(logic.band_frequencies(9.4))[0] == [7]


def test_oscillator_tables_are_shifted_and_keep_their_slope():
    fits = logic.oscillator_fits(4.0)
    middle = model.VTI_GRID.index(logic.VI0)
    assert fits["table"][4][middle] == pytest.approx(2.5e9)
    nominal = model.NOMINAL["table"][4]
    assert fits["table"][4][-1] - fits["table"][4][0] == pytest.approx(nominal[-1] - nominal[0])
    assert fits["table"][5][middle] - fits["table"][4][middle] == pytest.approx(STEP)
    assert fits["vtp_offsets"] == model.NOMINAL["vtp_offsets"]


def test_targets_beyond_the_last_band_extend_its_step():
    assert logic.band_frequencies(9.0)[7] == pytest.approx(2.5e9 - 2 * STEP)
    assert logic.band_frequencies(-1.0)[0] == pytest.approx(2.5e9 + STEP)


# register port and measurements

def source_levels(line):
    """The levels of a pwl source line, from its {level*vdd} entries."""
    return [int(word[1]) for word in line.split() if word.startswith("{")]


def test_register_write_drives_address_and_data_bits():
    lines = {line.split()[0]: line for line in logic.register_sources([(1e-6, 0x5, 0x34)]).splitlines()}
    assert source_levels(lines["Vreg_we"]) == [1, 1]
    assert [source_levels(lines[f"Va{index}"])[0] for index in range(4)] == [1, 0, 1, 0]
    assert [source_levels(lines[f"Vd{index}"])[0] for index in range(8)] == [0, 0, 1, 0, 1, 1, 0, 0]


def test_register_writes_out_of_order_fail():
    with pytest.raises(MeasurementError):
        logic.register_sources([(2e-6, 1, 1), (1e-6, 2, 2)])
    with pytest.raises(MeasurementError):
        logic.register_sources([(1e-6, 1, 1), (1.01e-6, 2, 2)])


def test_measure_lines_name_every_signal_at_every_probe():
    run = logic.Run("demo", 4.0, {"end": 2e-6}, quiet={"late": (1e-6, 2e-6)})
    lines = logic.measure_lines(run).splitlines()
    assert ".meas tran lol_at_end find v(lol) at=2.000000e-06" in lines
    assert ".meas tran b2_max_late max v(b2) from=1.000000e-06 to=2.000000e-06" in lines
    assert len(lines) == 3 * len(logic.SIGNALS)
    assert run.stop > 2e-6


def probe_values(probe, **high):
    return {f"{signal}_at_{probe}": (VDD if signal in high else 0.0) for signal in logic.SIGNALS}


def test_probe_state_decodes_codes_and_flags():
    state = logic.probe_state(probe_values("end", b0=1, b2=1, p1=1, p4=1, locked=1), "end", VDD)
    assert (state["band"], state["ptrim"]) == (5, 18)
    assert state["locked"] and not state["lol"]


def test_probe_state_without_its_measurements_fails():
    values = probe_values("end")
    del values["cal_fail_at_end"]
    with pytest.raises(MeasurementError):
        logic.probe_state(values, "end", VDD)


def test_held_over_keeps_only_steady_signals():
    values = {}
    for signal in logic.SIGNALS:
        values[f"{signal}_max_late"] = 0.0
        values[f"{signal}_min_late"] = 0.0
    values["b1_max_late"] = values["b1_min_late"] = VDD
    values["force_up_max_late"] = VDD
    held = logic.held_over(values, "late", VDD)
    assert held["b1"] is True and held["b0"] is False
    assert "force_up" not in held
    del values["b0_min_late"]
    with pytest.raises(MeasurementError):
        logic.held_over(values, "late", VDD)


# phase and trim from the oscillator's divided phase

F_REF = 156.25e6


def test_phase_error_of_a_late_feedback_is_positive():
    time = np.linspace(0, 1e-6, 1001)
    cycles = F_REF * (time - 30e-12)
    errors = logic.phase_errors(time, cycles, F_REF, 0.0, 0.5e-6, 0.6e-6)
    assert np.allclose(errors, 30e-12, rtol=0, atol=1e-15)
    assert errors.size == 15


def test_phase_error_counts_from_the_reference_delay_and_wraps():
    time = np.linspace(0, 1e-6, 1001)
    cycles = F_REF * time + 3.0 + 0.1
    errors = logic.phase_errors(time, cycles, F_REF, -500e-12, 0.5e-6, 0.6e-6)
    assert np.allclose(errors, -(0.1 - 500e-12 * F_REF) / F_REF, rtol=0, atol=1e-15)


def test_phase_error_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        logic.phase_errors(time, F_REF * time, F_REF, 0.0, 0.9e-6, 1.2e-6)
    with pytest.raises(MeasurementError):
        logic.phase_errors(time, F_REF * time, F_REF, 0.0, 0.5e-6, 0.5e-6 + 1e-12)


def trim_record(up_hz, down_hz, start=1e-6):
    """Divided phase of an oscillator forced up then down, and the ptrim code that marks the trim."""
    time = np.arange(0, 30e-6, 10e-9)
    period = logic.CLK_PERIOD
    switch = start + (logic.GAP_CYCLES + logic.TRIM_CYCLES) * period
    end = start + 2 * (logic.GAP_CYCLES + logic.TRIM_CYCLES) * period
    rate = np.where(time < switch, up_hz, down_hz) / 16
    cycles = np.concatenate([[0.0], np.cumsum(rate[:-1] * np.diff(time))])
    ptrim = np.where((time >= start) & (time < end + 20 * period), 3, 16)
    return time, cycles, ptrim


def test_trim_difference_of_a_known_gain():
    window = logic.TRIM_CYCLES * logic.CLK_PERIOD
    time, cycles, ptrim = trim_record(2.54e9, 2.46e9)
    assert logic.trim_difference(time, cycles, ptrim) == pytest.approx(80e6 * window / 16, abs=0.5)


def test_trim_difference_takes_its_sign_from_the_order():
    time, cycles, ptrim = trim_record(2.46e9, 2.54e9)
    assert logic.trim_difference(time, cycles, ptrim) < 0


def test_trim_difference_without_a_trim_fails():
    time, cycles, ptrim = trim_record(2.54e9, 2.46e9)
    with pytest.raises(MeasurementError):
        logic.trim_difference(time, cycles, np.full_like(ptrim, 16))
    short = np.where(time < 10e-6, ptrim, 16)
    with pytest.raises(MeasurementError):
        logic.trim_difference(time, cycles, short)


# the model's nominal parameters

NOMINAL = """* nominal
.param vdd=1.8
.control
set waveforms
.endc
.model vco_fit vco vdd=1.8
+ kvb=0
.model other r
.include held.spice
.param band=4
"""


def test_nominal_parameters_drop_the_oscillator_the_held_codes_and_the_control_block():
    text = logic.nominal_parameters(NOMINAL)
    assert ".param vdd=1.8" in text and ".param band=4" in text and ".model other r" in text
    for gone in ("vco_fit", "kvb", "held.spice", ".control", "waveforms", ".endc"):
        assert gone not in text
