from pathlib import Path

import pytest

from benches import flow
from rimtank.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
MET = (CASES / "flow_timing_met.txt").read_text()
VIOLATED = (CASES / "flow_timing_violated.txt").read_text()

HEADER = [
    "Startpoint                           Endpoint                                Slack",
    "---------------------------------------------------------------------------------",
]


def path_rows(*slacks):
    return HEADER + [f"a/Q (sky130_fd_sc_hd__dfrtp_1) b/D (sky130_fd_sc_hd__dfrtp_1)    {slack}" for slack in slacks]


def without_section(text, name):
    """The report with one section and its lines left out."""
    kept = []
    skipping = False
    for line in text.splitlines():
        if line.startswith("== "):
            skipping = line == f"== {name}"
        if not skipping:
            kept.append(line)
    return "\n".join(kept) + "\n"


# slack

def test_met_report_gives_the_worst_of_both_corners():
    figures = flow.read_timing(MET)
    assert figures["setup_slack_ns"] == pytest.approx(0.189)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.189)
    assert figures["setup_slack_fast_ns"] == pytest.approx(4.260)
    assert figures["hold_slack_ns"] == pytest.approx(0.110)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.262)


def test_violated_report_gives_negative_slack():
    figures = flow.read_timing(VIOLATED)
    assert figures["setup_slack_ns"] == pytest.approx(-0.342)
    assert figures["hold_slack_ns"] == pytest.approx(-0.027)
    assert figures["antenna_violations"] == 2


@pytest.mark.parametrize("slacks", [("0.5", "-0.2", "1.5"), ("1.5", "-0.2", "0.5"), ("-0.2", "1.5", "0.5")])
def test_worst_slack_in_any_order(slacks):
    assert flow.worst_slack(path_rows(*slacks), "setup slow") == pytest.approx(-0.2)


@pytest.mark.parametrize("slacks", [("0.30", "0.25"), ("0.25", "0.30")])
def test_worst_positive_slack_in_either_order(slacks):
    assert flow.worst_slack(path_rows(*slacks), "hold fast") == pytest.approx(0.25)


def test_worst_corner_in_either_order():
    swapped = MET.replace("== setup slow", "== setup spare").replace("== setup fast", "== setup slow")
    swapped = swapped.replace("== setup spare", "== setup fast")
    figures = flow.read_timing(swapped)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.189)
    assert figures["setup_slack_ns"] == pytest.approx(0.189)


@pytest.mark.parametrize("value", ["INF", "0.1.2", "(MET)", "slack"])
def test_garbled_slack_fails(value):
    with pytest.raises(MeasurementError):
        flow.worst_slack(path_rows("0.5", value), "setup slow")


def test_section_without_paths_fails():
    with pytest.raises(MeasurementError):
        flow.worst_slack(HEADER + ["No paths found."], "setup slow")
    with pytest.raises(MeasurementError):
        flow.worst_slack(["No paths found."], "setup slow")


@pytest.mark.parametrize("name", ["constraints", "setup slow", "hold fast", "antenna", "area", "die", "clock"])
def test_missing_section_fails(name):
    with pytest.raises(MeasurementError):
        flow.read_timing(without_section(MET, name))


def test_untimed_endpoint_fails():
    hole = "== constraints\nWarning: There is 1 unconstrained endpoint.\n  band_o[0]\n"
    with pytest.raises(MeasurementError):
        flow.read_timing(MET.replace("== constraints\n", hole))


def test_report_cut_short_fails():
    with pytest.raises(MeasurementError):
        flow.read_timing(MET.split("== die")[0])


def test_repeated_section_fails():
    with pytest.raises(MeasurementError):
        flow.read_timing(MET.replace("== hold fast", "== hold slow"))


# area, block and clock

def test_area_block_and_clock():
    figures = flow.read_timing(MET)
    assert figures["cells"] == 1012
    assert figures["cell_area_um2"] == pytest.approx(9876.5)
    assert figures["die_width_um"] == pytest.approx(190.27)
    assert figures["die_height_um"] == pytest.approx(200.99)
    assert figures["clock_mhz"] == pytest.approx(78.125)


@pytest.mark.parametrize("line", ["cell_area_um2 many", "cell_area_um2", "cell_area_um2 1.0 um2"])
def test_garbled_area_fails(line):
    with pytest.raises(MeasurementError):
        flow.read_timing(MET.replace("cell_area_um2 9876.5", line))


def test_zero_period_fails():
    with pytest.raises(MeasurementError):
        flow.read_timing(MET.replace("period_ns 12.8", "period_ns 0"))


# violations

def test_router_count_is_its_last_pass():
    assert flow.route_violations((CASES / "flow_route.log").read_text()) == 3


def test_router_log_without_count_fails():
    with pytest.raises(MeasurementError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


@pytest.mark.parametrize("lines", [[], ["[INFO ANT-0001] Found 0 pin violations."],
                                   ["[INFO ANT-0002] Found 0 net violations."] * 2,
                                   ["[INFO ANT-0002] Found some net violations."]])
def test_antenna_count_missing_or_repeated_fails(lines):
    with pytest.raises(MeasurementError):
        flow.antenna_violations(lines)


# flow steps

def test_step_that_exits_non_zero_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.run(["false"], tmp_path / "step.log", {"PATH": "/usr/bin:/bin"})


def test_step_output_is_kept(tmp_path):
    assert flow.run(["echo", "done"], tmp_path / "step.log", {"PATH": "/usr/bin:/bin"}) == "done\n"
