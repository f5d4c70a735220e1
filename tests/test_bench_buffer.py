import numpy as np
import pytest

from benches import buffer, drive
from rimtank import spice
from rimtank.measure import MeasurementError

PERIOD = 1 / 2.5e9
EDGE = 20e-12


def clock(duties, vdd=1.8, steps=200):
    """clk_out with linear 20 ps edges, one duty a cycle, crossing vdd/2 at known times."""
    corners_t, corners_v = [], []
    for cycle, duty in enumerate(duties):
        start = cycle * PERIOD
        corners_t += [start, start + EDGE, start + duty * PERIOD, start + duty * PERIOD + EDGE]
        corners_v += [0.0, vdd, vdd, 0.0]
    time = np.linspace(0.0, len(duties) * PERIOD, len(duties) * steps + 1)
    return time, np.interp(time, corners_t, corners_v)


def supply(time, amps):
    # a source that delivers current reads negative in ngspice
    return -(amps + 0.4e-3 * np.sin(2 * np.pi * 2 * 2.5e9 * time))


def test_duty_and_power_of_a_known_clock():
    time, clk = clock([0.47] * 30)
    data = {"time": time, "v(clk_out)": clk, "i(vdd_c2c)": supply(time, 0.68e-3)}
    duty, power = buffer.output_figures(data, 1.8)
    assert duty == pytest.approx(47.0, abs=0.05)
    assert power == pytest.approx(0.68 * 1.8, rel=1e-3)


def test_inverted_clock_reads_the_complement():
    time, clk = clock([0.47] * 30)
    data = {"time": time, "v(clk_out)": 1.8 - clk, "i(vdd_c2c)": supply(time, 0.68e-3)}
    duty, _ = buffer.output_figures(data, 1.8)
    assert duty == pytest.approx(53.0, abs=0.05)


def test_only_the_last_ten_cycles_count():
    duties = [0.30] * 19 + [0.52] * 11
    time, clk = clock(duties)
    current = np.where(time < 19 * PERIOD, 3e-3, 0.68e-3)
    data = {"time": time, "v(clk_out)": clk, "i(vdd_c2c)": supply(time, current)}
    duty, power = buffer.output_figures(data, 1.8)
    assert duty == pytest.approx(52.0, abs=0.05)
    assert power == pytest.approx(0.68 * 1.8, rel=1e-3)


@pytest.mark.parametrize("vdd", [1.71, 1.89])
def test_level_and_power_follow_the_supply(vdd):
    time, clk = clock([0.47] * 30, vdd)
    data = {"time": time, "v(clk_out)": clk, "i(vdd_c2c)": supply(time, 0.68e-3)}
    duty, power = buffer.output_figures(data, vdd)
    assert duty == pytest.approx(47.0, abs=0.05)
    assert power == pytest.approx(0.68 * vdd, rel=1e-3)


@pytest.mark.parametrize(
    "change",
    [
        lambda time, clk: (time[:1000], clk[:1000]),
        lambda time, clk: (time, np.zeros_like(clk)),
        lambda time, clk: (time, 0.3 * clk),
        lambda time, clk: (time, np.where(time > 10e-9, np.nan, clk)),
    ],
    ids=["five_cycles", "stuck_low", "below_mid_rail", "not_finite"],
)
def test_broken_clock_fails(change):
    time, clk = change(*clock([0.47] * 30))
    data = {"time": time, "v(clk_out)": clk, "i(vdd_c2c)": supply(time, 0.68e-3)}
    with pytest.raises(MeasurementError):
        buffer.output_figures(data, 1.8)


@pytest.mark.parametrize("missing", ["v(clk_out)", "i(vdd_c2c)"])
def test_missing_vector_fails(missing):
    time, clk = clock([0.47] * 30)
    data = {"time": time, "v(clk_out)": clk, "i(vdd_c2c)": supply(time, 0.68e-3)}
    del data[missing]
    with pytest.raises((spice.SimulationError, MeasurementError)):
        buffer.output_figures(data, 1.8)


def test_main_prints_the_signoff_figures(tmp_path, monkeypatch, capsys):
    env = {"dir": str(tmp_path), "vdd": 1.8, "header": "header.spice", "netlist": "cells.spice"}
    time, clk = clock([0.47] * 30)

    def run(deck_text, name, workdir):
        columns = np.column_stack([time, clk, supply(time, 0.68e-3)])
        np.savetxt(tmp_path / "buffer.txt", columns, header="time v(clk_out) i(vdd_c2c)", comments=" ")
        return ""

    monkeypatch.setattr(spice, "signoff_env", lambda: env)
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(drive, "oscillator_swing", lambda env: 0.592)
    buffer.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["duty_pct"]) == pytest.approx(47.0, abs=0.05)
    assert float(printed["c2c_power_mw"]) == pytest.approx(1.224, abs=2e-3)
    assert float(printed["swing_v"]) == pytest.approx(0.592)
    assert (tmp_path / "buffer_corner.spice").read_text().endswith(".param swing=0.592\n")


def test_main_fails_without_its_data_file(tmp_path, monkeypatch):
    env = {"dir": str(tmp_path), "vdd": 1.8, "header": "header.spice", "netlist": "cells.spice"}
    monkeypatch.setattr(spice, "signoff_env", lambda: env)
    monkeypatch.setattr(spice, "run", lambda deck_text, name, workdir: "")
    monkeypatch.setattr(drive, "oscillator_swing", lambda env: 0.435)
    with pytest.raises(spice.SimulationError):
        buffer.main()


def test_a_lost_oscillator_run_fails(tmp_path, monkeypatch):
    env = {"dir": str(tmp_path), "vdd": 1.8, "header": "header.spice", "netlist": "cells.spice"}

    def lost(env):
        raise spice.SimulationError("swing: Error: no convergence")

    monkeypatch.setattr(spice, "signoff_env", lambda: env)
    monkeypatch.setattr(drive, "oscillator_swing", lost)
    with pytest.raises(spice.SimulationError):
        buffer.main()
