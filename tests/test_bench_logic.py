from pathlib import Path

import numpy as np
import pytest

from benches import logic
from rimtank import spice
from rimtank.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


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
