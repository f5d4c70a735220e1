import numpy as np
import pytest

from benches import div2, drive
from rimtank import spice
from rimtank.measure import MeasurementError
from rimtank.spice import SimulationError


def run_data(freq_hz, ratio=2, swing=1.8, delay=0.3e-9, div2_amps=1.4e-3, idiv_amps=95e-6):
    """divclk of a stage dividing by ratio, with linear 20 ps edges, and the divider's currents."""
    out_period = ratio / freq_hz
    stop = 4e-9 + 18.5 * 2 / freq_hz
    time = np.linspace(0.0, stop, int(stop / out_period * 400) + 1)
    phase = ((time - delay) / out_period) % 1.0
    inside_high = np.where(phase < 0.5, np.minimum(phase, 0.5 - phase), -np.minimum(phase - 0.5, 1.0 - phase))
    divclk = swing * np.clip(0.5 + inside_high * out_period / 20e-12, 0.0, 1.0)
    ripple = np.sin(2 * np.pi * freq_hz * time)
    return {
        "time": time,
        "v(divclk)": divclk,
        "i(vdd_div2)": -(div2_amps + 0.4e-3 * ripple),
        "i(vm_idiv)": idiv_amps + 5e-6 * ripple,
    }


def test_window_counts_whole_output_periods():
    start, stop = div2.window(2.5e9)
    assert start == pytest.approx(4e-9 + 2 * 0.8e-9)
    assert stop - start == pytest.approx(16 * 0.8e-9)


@pytest.mark.parametrize("delay", [0.05e-9, 0.3e-9, 0.75e-9])
def test_halving_is_counted(delay):
    assert div2.divides(run_data(2.5e9, delay=delay), 2.5e9, 1.8)


@pytest.mark.parametrize(
    "data",
    [
        run_data(2.5e9, ratio=1),
        run_data(2.5e9, ratio=4),
        run_data(2.5e9, ratio=2.2),
        run_data(2.5e9, swing=0.8),
        {**run_data(2.5e9), "v(divclk)": np.full_like(run_data(2.5e9)["time"], 1.8)},
    ],
    ids=["by_1", "by_4", "free_running", "small_swing", "stuck"],
)
def test_wrong_division_is_not_counted(data):
    assert not div2.divides(data, 2.5e9, 1.8)


def test_divides_uses_the_corner_supply():
    data = run_data(2.5e9, swing=0.85)
    assert div2.divides(data, 2.5e9, 0.85)
    assert not div2.divides(data, 2.5e9, 1.8)


def test_short_run_fails():
    data = run_data(2.5e9)
    short = {name: values[: len(values) // 2] for name, values in data.items()}
    with pytest.raises(MeasurementError):
        div2.divides(short, 2.5e9, 1.8)


def test_missing_vector_fails():
    data = run_data(2.5e9)
    del data["v(divclk)"]
    with pytest.raises(SimulationError):
        div2.divides(data, 2.5e9, 1.8)


def test_sweep_starts_at_the_nominal_frequency():
    assert drive.frequencies(div2.DECK.read_text())[0] == "2.5e9"


def test_currents_are_means_over_the_window():
    data = run_data(2.5e9)
    start, _ = div2.window(2.5e9)
    data["i(vdd_div2)"] = np.where(data["time"] < start, -5e-3, data["i(vdd_div2)"])
    assert -div2.mean_current(data, 2.5e9, "i(vdd_div2)") == pytest.approx(1.4e-3, rel=2e-3)
    assert div2.mean_current(data, 2.5e9, "i(vm_idiv)") == pytest.approx(95e-6, rel=2e-3)


def test_main_prints_the_figures(monkeypatch, tmp_path, capsys):
    env = {"vdd": 1.8, "dir": str(tmp_path), "corner": "slow", "root": str(tmp_path),
           "header": "header.spice", "netlist": "cells.spice"}
    monkeypatch.setattr(spice, "signoff_env", lambda: env)
    monkeypatch.setattr(div2, "cells_file", lambda env: "")
    monkeypatch.setattr(drive, "oscillator_swing", lambda env: 0.272)
    monkeypatch.setattr(div2, "corner_file", lambda env, swing: f".param swing={swing}\n")
    monkeypatch.setattr(spice, "run", lambda text, name, workdir: "")
    passes = {freq: float(freq) <= 5e9 for freq in drive.frequencies(div2.DECK.read_text())}
    runs = {freq: run_data(float(freq), ratio=2 if ok else 4) for freq, ok in passes.items()}
    monkeypatch.setattr(spice, "read_wrdata", lambda path: runs[path.name[len("div2_"):-len(".txt")]])
    div2.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["f_max_ghz"]) == pytest.approx(5.0)
    assert float(printed["div2_ma"]) == pytest.approx(1.4, rel=2e-3)
    assert float(printed["idiv_ua"]) == pytest.approx(95, rel=2e-3)
    assert float(printed["swing_v"]) == pytest.approx(0.272)


def test_a_lost_oscillator_run_fails(monkeypatch, tmp_path):
    env = {"vdd": 1.8, "dir": str(tmp_path), "corner": "slow", "root": str(tmp_path),
           "header": "header.spice", "netlist": "cells.spice"}
    monkeypatch.setattr(spice, "signoff_env", lambda: env)
    monkeypatch.setattr(div2, "cells_file", lambda env: "")

    def lost(env):
        raise SimulationError("swing: Error: no convergence")

    monkeypatch.setattr(drive, "oscillator_swing", lost)
    with pytest.raises(SimulationError):
        div2.main()


def test_missing_data_file_fails(monkeypatch, tmp_path):
    env = {"vdd": 1.8, "dir": str(tmp_path), "corner": "tt", "root": str(tmp_path),
           "header": "header.spice", "netlist": "cells.spice"}
    monkeypatch.setattr(spice, "signoff_env", lambda: env)
    monkeypatch.setattr(div2, "cells_file", lambda env: "")
    monkeypatch.setattr(drive, "oscillator_swing", lambda env: 0.437)
    monkeypatch.setattr(div2, "corner_file", lambda env, swing: "")
    monkeypatch.setattr(spice, "run", lambda text, name, workdir: "")
    with pytest.raises(SimulationError):
        div2.main()


def test_corner_file_holds_the_schematic_cells(tmp_path):
    netlists = tmp_path / "build" / "xschem"
    netlists.mkdir(parents=True)
    for cell in div2.SCHEMATIC_CELLS:
        (netlists / f"{cell}.spice").write_text(f"**.subckt {cell} a b\nXM1 a b 0 0 nmos W=1\n**.ends\n.end\n")
    env = {"root": str(tmp_path), "header": "h.spice", "netlist": "n.spice"}
    text = div2.corner_file(env, 0.437)
    assert ".subckt c2c a b\nXM1 a b 0 0 nmos W=1\n.ends c2c" in text
    assert text.startswith(".include h.spice\n.include n.spice\n")
    assert ".param swing=0.437" in text
    (netlists / "bias.spice").write_text("* no subcircuit here\n")
    with pytest.raises(SimulationError):
        div2.corner_file(env, 0.437)
