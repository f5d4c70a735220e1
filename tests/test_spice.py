import numpy as np
import pytest

from rimtank import spice
from rimtank.measure import MeasurementError
from rimtank.spice import SimulationError


def test_wrdata_columns_by_name(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) v(b)\n 0.0 1.0 2.0\n 1e-9 1.5 2.5\n")
    data = spice.read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"].tolist() == [2.0, 2.5]


@pytest.mark.parametrize(
    "text",
    ["", " time v(a)\n", " time v(a)\n 0.0 1.0 2.0\n", " time v(a)\n 0.0 x\n"],
)
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(SimulationError):
        spice.read_wrdata(path)


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.read_wrdata(tmp_path / "absent.dat")


def test_column_by_name(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a)\n 0.0 1.0\n 1e-9 1.5\n")
    values = spice.column(spice.read_wrdata(path), "v(a)")
    assert values.dtype == float
    assert values.tolist() == [1.0, 1.5]


def test_column_that_is_missing_fails():
    with pytest.raises(SimulationError, match="lacks v\\(b\\)"):
        spice.column({"time": np.zeros(3), "v(a)": np.zeros(3)}, "v(b)")


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_column_that_is_not_finite_fails(value):
    with pytest.raises(MeasurementError, match="not finite"):
        spice.column({"v(a)": np.array([0.0, value, 1.0])}, "v(a)")


def test_measures_read_meas_lines():
    log = "tp                  =  3.632538e-08\nvmax = 2.67 at=  8.6e-08\nNo. of Data Rows : 9\n"
    assert spice.measures(log) == {"tp": 3.632538e-08, "vmax": 2.67}


@pytest.mark.parametrize(
    "line",
    [
        "Error: measure  tp  when(WHEN) : out of interval",
        "doAnalyses: TRAN:  Timestep too small; time = 1.9e-15",
        " meas tran tp2 when v(outp)=1.8 rise=200 failed!",
        "run simulation(s) aborted",
        "Cannot open shared library logic.so: logic.so: cannot open shared object file: No such file or directory",
        "Instance: a.xlogic.alogic   Message: d_cosim failed to load simulation binary logic.so.",
    ],
)
def test_failed_runs_are_caught(line):
    with pytest.raises(SimulationError):
        spice.check_log("Circuit: x\n" + line + "\n")


def test_missing_signoff_settings_fail(monkeypatch):
    for key in spice.SIGNOFF_KEYS:
        monkeypatch.delenv("SIGNOFF_" + key, raising=False)
    with pytest.raises(SimulationError):
        spice.signoff_env()


def test_a_singular_rung_of_completed_source_stepping_passes():
    spice.check_log("Note: Starting source stepping\n"
                    "Warning: singular matrix:  check node xcore.xvco.xc23.p2\n"
                    "\n"
                    "Note: Source stepping completed\n"
                    "Initial Transient Solution\n")


@pytest.mark.parametrize(
    "log",
    [
        "Warning: singular matrix:  check node x1.p2\n",
        "Note: Starting source stepping\nWarning: singular matrix:  check node x1.p2\n"
        "Warning: source stepping failed\n",
        "Note: Starting source stepping\nWarning: singular matrix:  check node x1.p2\n"
        "Note: Starting source stepping\nNote: Source stepping completed\n",
        "Note: Starting source stepping\nNote: Source stepping completed\n"
        "Warning: singular matrix:  check node x1.p2\n",
    ],
)
def test_a_singular_matrix_outside_completed_source_stepping_fails(log):
    with pytest.raises(SimulationError):
        spice.check_log(log)


COSH = "Error: -2247.2 out of range for cosh\n    in line b.xvco.xc23.bcg\n"


@pytest.mark.parametrize(
    "log",
    [
        # the plain Newton attempt leaves the range, then gmin stepping completes
        COSH + "\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
        "Initial Transient Solution\n",
        # a rung of gmin stepping leaves the range and is retried
        "Note: Starting dynamic gmin stepping\n" + COSH + "\nNote: Dynamic gmin stepping completed\n",
        # gmin stepping fails, and source stepping completes
        "Note: Starting dynamic gmin stepping\n" + COSH + "Warning: Dynamic gmin stepping failed\n"
        "Note: Starting source stepping\nNote: Source stepping completed\n",
        "Note: Starting source stepping\nError: 925.56 out of range for cosh\nNote: Source stepping completed\n",
    ],
)
def test_an_out_of_range_rung_of_a_completed_operating_point_passes(log):
    spice.check_log(log)


@pytest.mark.parametrize(
    "log",
    [
        COSH,
        COSH + "Reference value :  1.00000e-09\nNote: Starting dynamic gmin stepping\n"
        "Note: Dynamic gmin stepping completed\n",
        "Note: Starting dynamic gmin stepping\n" + COSH + "Warning: Dynamic gmin stepping failed\n",
        "Note: Starting dynamic gmin stepping\n" + COSH,
        "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" + COSH,
        "Note: Starting dynamic gmin stepping\n" + COSH + "Note: Starting dynamic gmin stepping\n"
        "Note: Dynamic gmin stepping completed\n",
    ],
)
def test_an_out_of_range_error_outside_a_completed_operating_point_fails(log):
    with pytest.raises(SimulationError):
        spice.check_log(log)


def test_run_with_setup_writes_the_include_that_the_deck_names(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\n.include divider_setup.spice\nR2 mid 0 1k\n.control\nop\nlet mid = v(mid)\nprint mid\n.endc\n.end\n")
    run = tmp_path / "run"
    log = spice.run_with_setup(deck, "V1 top 0 3\nR1 top mid 2k\n", run)
    assert spice.measures(log)["mid"] == pytest.approx(1.0)
    assert (run / "divider_setup.spice").is_file()
    assert (run / "divider.log").is_file()


def test_run_with_setup_of_a_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.run_with_setup(tmp_path / "absent.sp", "", tmp_path / "run")


def test_a_run_ended_by_its_own_stop_condition_passes():
    spice.check_log("Circuit: x\nNote: Stop condition has to fit the interpolated time data!\n"
                    "1 : condition met: stop  when v(locked) > 0.9\n"
                    "doAnalyses: pause requested\n\nrun simulation interrupted\nngspice-45 done\n")


def test_an_interruption_without_a_stop_condition_fails():
    with pytest.raises(SimulationError, match="interrupted"):
        spice.check_log("Circuit: x\ndoAnalyses: pause requested\nrun simulation interrupted\n")
    with pytest.raises(SimulationError, match="interrupted"):
        spice.check_log("1 : condition met: stop  when v(locked) > 0.9\nrun simulation interrupted\n"
                        "Doing analysis at TEMP = 27\nrun simulation interrupted\n")
