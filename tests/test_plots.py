import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import model, vco
from doc.plots import common, lock, phase_noise, tuning, unshaped
from rimtank import spice
from rimtank.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def write_wrdata(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments=" ")
    return path


def oscillator_run(path, frequency, vti):
    time = np.linspace(0.0, 20e-9, 8001)
    carrier = 0.4 * np.sin(2 * np.pi * frequency * time)
    return write_wrdata(path, {"time": time, "v(outn)": 1.8 - carrier, "v(outp)": 1.8 + carrier,
                               "v(vti)": np.full_like(time, vti)})


# tuning curves

def test_setup_points_follow_the_lists():
    points = tuning.setup_points((CASES / "vco_bands_setup.spice").read_text())
    assert points == [("point_1.txt", 1.35, 0.0), ("point_2.txt", 0.35, 0.0), ("point_3.txt", 0.85, 0.15)]


@pytest.mark.parametrize(
    "text, message",
    [
        ("set vti_values = ( 0.35 0.85 )\n", "no vti_values and vtp_steps"),
        ("set vti_values = ( 0.35 0.85 )\nset vtp_steps = ( 0.0 )\n", "2 vti values for 1"),
        ("set vti_values = ( 0.35 high )\nset vtp_steps = ( 0.0 0.0 )\n", "unreadable"),
        ("", "no vti_values"),
    ],
    ids=["no_steps", "unequal", "garbled", "empty"],
)
def test_setup_points_fail_on_broken_lists(text, message):
    with pytest.raises(spice.SimulationError, match=message):
        tuning.setup_points(text)


def band_folder(folder, frequencies):
    band = vco.band_folder({"dir": folder}, "bands", 2)
    band.mkdir(parents=True)
    shutil.copy(CASES / "vco_bands_setup.spice", band / vco.SETUP)
    for name, frequency, vti in zip(("point_1.txt", "point_2.txt", "point_3.txt"), frequencies, (1.35, 0.35, 0.85)):
        oscillator_run(band / name, frequency, vti)
    return folder


def test_band_curve_pairs_each_vti_with_its_own_frequency(tmp_path):
    band_folder(tmp_path, (2.6e9, 2.3e9, 5.0e9))
    vti, frequency = tuning.band_curve(tmp_path, 2)
    assert vti == pytest.approx([0.35, 1.35])
    assert frequency == pytest.approx([2.3e9, 2.6e9], rel=1e-3)


def test_band_curve_fails_on_a_missing_run(tmp_path):
    band_folder(tmp_path, (2.6e9, 2.3e9, 2.45e9))
    (vco.band_folder({"dir": tmp_path}, "bands", 2) / "point_2.txt").unlink()
    with pytest.raises(spice.SimulationError, match="point_2.txt"):
        tuning.band_curve(tmp_path, 2)
    with pytest.raises(spice.SimulationError, match="band_3"):
        tuning.band_curve(tmp_path, 3)


# lock transient

def test_parameter_reads_one_value(tmp_path):
    path = tmp_path / "parameters.spice"
    path.write_text("* written by benches/model.py\n.param vdd=1.71\n.param f_ref=156250000\n+ vdd=1.71\n")
    assert lock.parameter(path, "vdd") == 1.71
    path.write_text(".param vdd=1.71\n.param vdd=1.89\n")
    with pytest.raises(spice.SimulationError, match="2 times"):
        lock.parameter(path, "vdd")
    with pytest.raises(spice.SimulationError, match="0 times"):
        lock.parameter(path, "f_ref")
    with pytest.raises(spice.SimulationError, match="no parameter file"):
        lock.parameter(tmp_path / "missing.spice", "vdd")


def test_transistor_step_reads_the_saved_error(tmp_path):
    np.savetxt(tmp_path / "phase_error.txt", np.column_stack([[0.0, 6.4e-9, 12.8e-9], [500e-12, 400e-12, -30e-12]]),
               header="time error")
    times, errors = lock.transistor_step(tmp_path)
    assert times == pytest.approx([0.0, 6.4e-9, 12.8e-9])
    assert errors == pytest.approx([500e-12, 400e-12, -30e-12])


def test_transistor_step_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(spice.SimulationError, match="no phase error file"):
        lock.transistor_step(tmp_path)
    (tmp_path / "phase_error.txt").write_text("# time error\n0.0 5e-10\n6.4e-9 oops\n")
    with pytest.raises(spice.SimulationError, match="unreadable"):
        lock.transistor_step(tmp_path)
    (tmp_path / "phase_error.txt").write_text("0.0 5e-10 1\n6.4e-9 4e-10 1\n")
    with pytest.raises(spice.SimulationError, match="3 columns"):
        lock.transistor_step(tmp_path)


def model_run(folder, delays, vdd=1.8, step=2e-12):
    """Square ref and fb at the reference period, fb's edge in each cycle late by the given delay."""
    period = model.REF_PERIOD
    first = int(np.ceil(model.ENABLE_TIME / period))
    cycles = first + len(delays) + 1
    time = np.arange(0.0, cycles * period, step)
    ref = vdd * ((time % period) < period / 2)
    fb = np.zeros_like(time)
    for cycle in range(cycles):
        delay = delays[cycle - first] if 0 <= cycle - first < len(delays) else 0.0
        start = cycle * period + delay
        fb[(time >= start) & (time < start + period / 2)] = vdd
    write_wrdata(folder / "loop.txt", {"time": time, "v(ref)": ref, "v(fb)": fb, "v(vti)": np.full_like(time, 0.8)})
    (folder / "parameters.spice").write_text(f"* written by benches/model.py\n.param vdd={vdd}\n")


def test_model_step_gives_fb_late_as_positive(tmp_path):
    delays = [500e-12, 300e-12, -100e-12, 20e-12]
    model_run(tmp_path, delays)
    times, errors = lock.model_step(tmp_path, cycles=4)
    assert times == pytest.approx(np.arange(4) * model.REF_PERIOD, abs=3e-12)
    assert errors == pytest.approx(delays, abs=3e-12)


def test_model_step_fails_on_too_short_a_run_or_a_missing_file(tmp_path):
    model_run(tmp_path, [500e-12, 300e-12])
    with pytest.raises(MeasurementError, match="not 5"):
        lock.model_step(tmp_path, cycles=5)
    (tmp_path / "loop.txt").unlink()
    with pytest.raises(spice.SimulationError, match="loop.txt"):
        lock.model_step(tmp_path, cycles=2)


def test_unshaped_folder_is_the_loop_inside_the_bench_folder(tmp_path):
    folder = tmp_path / "spec" / "unshaped" / "slow" / "loop"
    folder.mkdir(parents=True)
    assert unshaped.unshaped_folder(tmp_path, "slow") == folder


def test_unshaped_folder_fails_without_its_bench_or_loop(tmp_path):
    with pytest.raises(FileNotFoundError, match="no unshaped folder at tt"):
        unshaped.unshaped_folder(tmp_path, "tt")
    (tmp_path / "spec" / "unshaped" / "tt").mkdir(parents=True)
    with pytest.raises(FileNotFoundError, match="no loop folder"):
        unshaped.unshaped_folder(tmp_path, "tt")


def test_steps_read_both_loops_of_a_folder(tmp_path):
    np.savetxt(tmp_path / "phase_error.txt", np.column_stack([[0.0, 6.4e-9], [500e-12, -40e-12]]), header="time error")
    (tmp_path / "phase_step").mkdir()
    model_run(tmp_path / "phase_step", [500e-12, 200e-12, -20e-12])
    (times, errors), (model_times, model_errors) = unshaped.steps(tmp_path, cycles=3)
    assert errors == pytest.approx([500e-12, -40e-12])
    assert model_errors[:3] == pytest.approx([500e-12, 200e-12, -20e-12], abs=3e-12)
    (tmp_path / "phase_error.txt").unlink()
    with pytest.raises(spice.SimulationError, match="no phase error file"):
        unshaped.steps(tmp_path, cycles=3)


# phase noise by source

def test_source_table_sums_each_source():
    sources, total = phase_noise.source_table((CASES / "phasenoise_sources.md").read_text())
    assert set(sources) == {"cross pair", "tail device", "coil"}
    assert sources["cross pair"] == pytest.approx((2e-12, 1.1e-11))
    assert sources["tail device"] == pytest.approx((1e-13, 1e-12))
    assert sources["coil"] == pytest.approx((1e-13, 0.0))
    assert 10 * np.log10(total) == pytest.approx((-116.6, -109.5))


def test_source_table_fails_on_a_garbled_table():
    text = (CASES / "phasenoise_sources.md").read_text()
    with pytest.raises(MeasurementError, match="header"):
        phase_noise.source_table(text.replace("| Source |", "| Block |"))
    with pytest.raises(MeasurementError, match="unreadable"):
        phase_noise.source_table(text.replace("-130.0 | 4.5 | -120.0", "-130.0 | 4.5 | low"))
    with pytest.raises(MeasurementError, match="total"):
        phase_noise.source_table(text.replace("| all | | -116.6", "| all | | -113.6"))
    with pytest.raises(MeasurementError, match="no sources or no total"):
        phase_noise.source_table("\n".join(line for line in text.splitlines() if not line.startswith("| all")))


# view of the run

def test_view_names_the_extracted_cells(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for cell in ("vco", "div2"):
        (netlists / f"{cell}.schematic.spice").write_text("*\n")
    assert common.view(tmp_path, ["vco", "div2"]) == "schematic"
    (netlists / "div2.schematic.spice").rename(netlists / "div2.spice")
    assert common.view(tmp_path, ["vco", "div2"]) == "schematic, extracted div2"
    with pytest.raises(FileNotFoundError, match="lpf"):
        common.view(tmp_path, ["vco", "lpf"])
    with pytest.raises(FileNotFoundError, match="netlists"):
        common.view(tmp_path / "missing", ["vco"])
