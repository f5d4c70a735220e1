import re
from pathlib import Path

import numpy as np
import pytest

from benches import bank, vco
from rimtank import spice
from rimtank.measure import MeasurementError

# a bank of 45 fF steps from 1.43 pF at code 0
UNIFORM = {band: 1.43e-12 - 45e-15 * band for band in range(8)}


def test_uniform_bank():
    figures = bank.step_figures(UNIFORM)
    assert figures["step_ff"] == pytest.approx(45.0, rel=1e-9)
    assert figures["step_least_ratio"] == pytest.approx(1.0, rel=1e-9)
    assert figures["step_largest_ratio"] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("small", [0, 6])
def test_least_step_is_found_at_either_end(small):
    # one step of half the others, first or last; the mean is 6.5 of 7 unit steps
    values = dict(UNIFORM)
    for band in range(small + 1, 8):
        values[band] += 22.5e-15
    figures = bank.step_figures(values)
    assert figures["step_ff"] == pytest.approx(45.0 * 6.5 / 7, rel=1e-9)
    assert figures["step_least_ratio"] == pytest.approx(0.5 / (6.5 / 7), rel=1e-9)
    assert figures["step_largest_ratio"] == pytest.approx(1 / (6.5 / 7), rel=1e-9)


def test_bits_in_reverse_order_step_backwards():
    # bit 0 switches four units and bit 2 one unit
    reversed_bits = {band: 1.43e-12 - 45e-15 * (4 * (band & 1) + 2 * ((band >> 1) & 1) + ((band >> 2) & 1))
                     for band in range(8)}
    figures = bank.step_figures(reversed_bits)
    assert figures["step_ff"] == pytest.approx(45.0, rel=1e-9)
    assert figures["step_least_ratio"] == pytest.approx(-5.0, rel=1e-9)
    assert figures["step_largest_ratio"] == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("values", [
    {0: 1e-12, 1: 0.9e-12},
    {0: 1e-12, 1: 0.9e-12, 3: 0.8e-12},
    {0: 1e-12, 1: np.nan, 2: 0.8e-12},
    {0: 1e-12, 1: 0.9e-12, 2: -0.8e-12},
    {0: 0.8e-12, 1: 0.9e-12, 2: 1e-12},
])
def test_short_gapped_garbled_or_rising_banks_fail(values):
    with pytest.raises(MeasurementError):
        bank.step_figures(values)


def test_tank_capacitance_reads_each_band(tmp_path):
    for band in range(3):
        (tmp_path / bank.bank_file(band)).write_text(f"c_tank = {1.4e-12 - band * 45e-15:.10e}\n")
    values = bank.tank_capacitance(tmp_path, bands=range(3))
    assert values == pytest.approx({0: 1.4e-12, 1: 1.355e-12, 2: 1.31e-12}, rel=1e-9)


def test_tank_capacitance_of_a_missing_or_garbled_file_fails(tmp_path):
    (tmp_path / bank.bank_file(0)).write_text("c_tank = 1.4e-12\n")
    with pytest.raises(spice.SimulationError):
        bank.tank_capacitance(tmp_path, bands=range(2))
    (tmp_path / bank.bank_file(1)).write_text("no figure here\n")
    with pytest.raises(MeasurementError):
        bank.tank_capacitance(tmp_path, bands=range(2))


def test_deck_drives_the_tank_differentially_at_the_carrier():
    text = bank.DECK.read_text()
    assert re.search(r"^vtank_p outp vdd dc 0 ac 0\.5$", text, re.M)
    assert re.search(r"^vtank_n outn vdd dc 0 ac 0\.5 180$", text, re.M)
    assert re.search(r"^xvco outp outn vti vtp vb b0 b1 b2 0 ivco vdd 0 vco$", text, re.M)
    assert "ac lin 1 2.5e9 2.5e9" in text
    assert "let c_tank = -imag(i(vtank_p)) / (2 * pi * 2.5e9)" in text
    assert "print c_tank > bank_{$code}.txt" in text


def test_cell_params_feed_the_cell_as_bias_and_lpf_do():
    params = vco.cell_params({"vb": 1.15, "vtp": 0.85, "ivco": 1.045})
    assert params == pytest.approx({"vti": vco.VTI_MIDDLE, "vb_level": 1.15, "vtp_level": 0.85, "ivco_current": 95e-6})
    with pytest.raises(spice.SimulationError):
        vco.cell_params({"vb": 1.15, "vtp": 0.85})
