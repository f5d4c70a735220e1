import numpy as np
import pytest

from benches import divider, drive
from rimtank import spice
from rimtank.measure import MeasurementError
from rimtank.spice import SimulationError

ENV = {"vdd": 1.8, "dir": "unused", "header": "header.spice", "netlist": "cells.spice"}


def chain_data(freq_hz, ratio=16, swing=1.8, delay=1.3e-9, div2_amps=1.5e-3, c2c_amps=0.35e-3, idiv_amps=97e-6):
    """fb of a chain dividing by ratio, with linear 50 ps edges, and the two block supplies."""
    out_period = ratio / freq_hz
    _, stop = divider.window(freq_hz)
    stop += 0.5 * divider.RATIO / freq_hz
    time = np.linspace(0.0, stop, int(stop / out_period * 400) + 1)
    phase = ((time - delay) / out_period) % 1.0
    inside_high = np.where(phase < 0.5, np.minimum(phase, 0.5 - phase), -np.minimum(phase - 0.5, 1.0 - phase))
    fb = swing * np.clip(0.5 + inside_high * out_period / 50e-12, 0.0, 1.0)
    ripple = np.sin(2 * np.pi * freq_hz * time)
    return {
        "time": time,
        "v(fb)": fb,
        "v(divclk)": np.zeros_like(time),
        "i(vdd_div2)": -(div2_amps + 0.4e-3 * ripple),
        "i(vdd_c2c)": -(c2c_amps + 0.2e-3 * ripple),
        "i(vm_idiv)": idiv_amps + 5e-6 * ripple,
    }


def test_window_counts_whole_output_periods():
    start, stop = divider.window(2.5e9)
    assert start == pytest.approx(4e-9 + 2 * 6.4e-9)
    assert stop - start == pytest.approx(8 * 6.4e-9)


@pytest.mark.parametrize("delay", [0.2e-9, 1.3e-9, 5.9e-9])
def test_divide_by_16_is_counted(delay):
    assert divider.divides(ENV, 2.5e9, chain_data(2.5e9, delay=delay))


@pytest.mark.parametrize(
    "data",
    [
        chain_data(2.5e9, ratio=8),
        chain_data(2.5e9, ratio=32),
        chain_data(2.5e9, ratio=15),
        chain_data(2.5e9, ratio=17),
        chain_data(2.5e9, swing=0.8),
        {**chain_data(2.5e9), "v(fb)": np.zeros_like(chain_data(2.5e9)["time"])},
    ],
    ids=["by_8", "by_32", "by_15", "by_17", "small_swing", "stuck"],
)
def test_wrong_division_is_not_counted(data):
    assert not divider.divides(ENV, 2.5e9, data)


def test_divides_uses_the_corner_supply():
    data = chain_data(2.5e9, swing=0.9)
    assert divider.divides({"vdd": 1.71}, 2.5e9, data)
    assert not divider.divides({"vdd": 1.89}, 2.5e9, data)


def test_block_currents_are_kept_apart():
    div2, c2c = divider.block_currents(ENV, chain_data(2.5e9))
    assert div2 == pytest.approx(1.5e-3, rel=2e-3)
    assert c2c == pytest.approx(0.35e-3, rel=2e-3)
    div2, c2c = divider.block_currents(ENV, chain_data(2.5e9, div2_amps=0.35e-3, c2c_amps=1.5e-3))
    assert div2 == pytest.approx(0.35e-3, rel=2e-3)
    assert c2c == pytest.approx(1.5e-3, rel=2e-3)


@pytest.mark.parametrize("missing", ["v(fb)", "i(vdd_div2)", "i(vdd_c2c)"])
def test_missing_vector_fails(missing):
    data = chain_data(2.5e9)
    del data[missing]
    with pytest.raises((spice.SimulationError, MeasurementError)):
        divider.divides(ENV, 2.5e9, data)
        divider.block_currents(ENV, data)


def test_run_ending_before_the_window_fails():
    data = {key: value[:200] for key, value in chain_data(2.5e9).items()}
    with pytest.raises((spice.SimulationError, MeasurementError)):
        divider.block_currents(ENV, data)


def test_run_ending_inside_the_window_fails():
    data = chain_data(2.5e9)
    _, stop = divider.window(2.5e9)
    data = {key: value[data["time"] < stop - 5e-9] for key, value in data.items()}
    with pytest.raises(MeasurementError):
        divider.divides(ENV, 2.5e9, data)


def test_garbled_waveform_fails():
    data = chain_data(2.5e9)
    data["v(fb)"][500] = np.nan
    with pytest.raises(MeasurementError):
        divider.divides(ENV, 2.5e9, data)


def test_sweep_is_read_from_the_deck():
    frequencies = [float(value) for value in drive.frequencies(divider.DECK.read_text())]
    assert frequencies == sorted(frequencies)
    assert frequencies[0] > divider.NOMINAL


def run_files(good):
    """Stands in for read_wrdata: a chain dividing by 16 wherever good(freq_hz) holds, else by 8."""
    def read(path):
        freq = path.name[len("divider_"):-len(".txt")]
        freq_hz = divider.NOMINAL if freq == "nominal" else float(freq)
        return chain_data(freq_hz, 16 if good(freq_hz) else 8)
    return read


def patch_run(monkeypatch, tmp_path, good):
    env = dict(ENV, dir=str(tmp_path))
    monkeypatch.setattr(spice, "signoff_env", lambda: env)
    monkeypatch.setattr(spice, "run", lambda text, name, workdir: "")
    monkeypatch.setattr(spice, "read_wrdata", run_files(good))
    monkeypatch.setattr(drive, "oscillator_swing", lambda env: 0.271)


def test_main_prints_the_signoff_figures(monkeypatch, tmp_path, capsys):
    patch_run(monkeypatch, tmp_path, lambda freq_hz: freq_hz <= 3.1e9)
    divider.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["f_max_ghz"]) == pytest.approx(3.0)
    assert float(printed["div2_ma"]) == pytest.approx(1.5, rel=2e-3)
    assert float(printed["c2c_ma"]) == pytest.approx(0.35, rel=2e-3)
    assert float(printed["idiv_ua"]) == pytest.approx(97, rel=2e-3)
    assert float(printed["swing_v"]) == pytest.approx(0.271)
    corner = (tmp_path / "divider_corner.spice").read_text()
    assert corner == ".include header.spice\n.include cells.spice\n.param swing=0.271\n"


def test_main_stops_at_the_first_failure(monkeypatch, tmp_path, capsys):
    patch_run(monkeypatch, tmp_path, lambda freq_hz: freq_hz <= 3.1e9 or freq_hz >= 5e9)
    divider.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["f_max_ghz"]) == pytest.approx(3.0)


def test_main_fails_when_the_chain_does_not_divide(monkeypatch, tmp_path):
    patch_run(monkeypatch, tmp_path, lambda freq_hz: freq_hz > divider.NOMINAL)
    with pytest.raises(MeasurementError):
        divider.main()


def test_main_fails_without_a_sweep_file(monkeypatch, tmp_path):
    env = dict(ENV, dir=str(tmp_path))
    names = ["nominal"] + [freq for freq in drive.frequencies(divider.DECK.read_text()) if freq != "4e9"]
    for name in names:
        data = chain_data(divider.NOMINAL if name == "nominal" else float(name))
        np.savetxt(tmp_path / f"divider_{name}.txt", np.column_stack(list(data.values())),
                   header=" ".join(data), comments=" ")
    monkeypatch.setattr(spice, "signoff_env", lambda: env)
    monkeypatch.setattr(spice, "run", lambda text, name, workdir: "")
    monkeypatch.setattr(drive, "oscillator_swing", lambda env: 0.435)
    with pytest.raises(SimulationError, match="divider_4e9.txt"):
        divider.main()


def test_bias_current_is_the_mean_over_the_window():
    data = chain_data(2.5e9)
    time = data["time"]
    start, stop = divider.window(2.5e9)
    # a step outside the window must not reach the mean
    data["i(vm_idiv)"] = np.where(time < start, 150e-6, 97e-6 + 5e-6 * np.sin(2 * np.pi * 2.5e9 * time))
    assert divider.bias_current(data) == pytest.approx(97e-6, rel=2e-3)
    assert divider.bias_current(chain_data(2.5e9, idiv_amps=61e-6)) == pytest.approx(61e-6, rel=2e-3)


def test_bias_current_needs_its_meter():
    data = chain_data(2.5e9)
    del data["i(vm_idiv)"]
    with pytest.raises(SimulationError):
        divider.bias_current(data)


def test_a_lost_oscillator_run_fails(monkeypatch, tmp_path):
    patch_run(monkeypatch, tmp_path, lambda freq_hz: True)

    def lost(env):
        raise SimulationError("swing: Error: no convergence")

    monkeypatch.setattr(drive, "oscillator_swing", lost)
    with pytest.raises(SimulationError):
        divider.main()
    assert not (tmp_path / "divider_corner.spice").exists()
