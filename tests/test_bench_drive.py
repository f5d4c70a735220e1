import pytest

from benches import div2, divider, drive, vco
from rimtank.measure import MeasurementError


def test_highest_frequency_stops_at_the_first_failure():
    results = [(2.5e9, True), (3e9, True), (3.5e9, False), (4e9, True)]
    assert drive.highest_frequency(results) == pytest.approx(3e9)
    assert drive.highest_frequency(list(reversed(results))) == pytest.approx(3e9)


def test_highest_frequency_is_the_top_when_all_pass():
    assert drive.highest_frequency([(8e9, True), (2.5e9, True), (5e9, True)]) == pytest.approx(8e9)


def test_highest_frequency_fails_at_the_lowest_frequency():
    with pytest.raises(MeasurementError):
        drive.highest_frequency([(2.5e9, False), (3e9, True)])
    with pytest.raises(MeasurementError):
        drive.highest_frequency([])


@pytest.mark.parametrize("deck", [div2.DECK, divider.DECK], ids=["div2", "divider"])
def test_sweep_is_read_from_the_deck(deck):
    frequencies = drive.frequencies(deck.read_text())
    assert [float(value) for value in frequencies] == sorted(float(value) for value in frequencies)
    assert float(frequencies[-1]) == pytest.approx(8e9)


def test_deck_without_a_sweep_fails():
    with pytest.raises(MeasurementError):
        drive.frequencies("title\n.control\ntran 1n 1u\n.endc\n")


def test_swing_is_read_at_the_gain_point(monkeypatch):
    calls = []

    def simulate(env, points, name):
        calls.append((env, points, name))
        return [{"amplitude": 0.271, "frequency": 2.5e9}]

    monkeypatch.setattr(vco, "simulate", simulate)
    env = {"netlist": "cells.spice", "vdd": 1.8}
    assert drive.oscillator_swing(env) == pytest.approx(0.271)
    assert calls == [(env, [vco.Point(vco.GAIN_BAND, vco.VTI_MIDDLE)], "swing")]


def test_corner_file_sets_the_swing():
    env = {"header": "header.spice", "netlist": "cells.spice"}
    assert drive.corner_file(env, 0.437) == ".include header.spice\n.include cells.spice\n.param swing=0.437\n"
