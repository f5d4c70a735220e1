import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from rimtank.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build/flow"
RUN = ROOT / "flow/run.sh"
TIMING = ROOT / "flow/timing.tcl"
CORNERS = ("slow", "fast")

SECTION = re.compile(r"^== (\S+(?: \S+)?)\s*$")
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


# timing report of flow/timing.tcl

def sections(text):
    """Lines under each '== name' heading, which must end with '== end'."""
    found = {}
    current = None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            current = match.group(1)
            if current in found:
                raise MeasurementError(f"section '{current}' appears twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    if "end" not in found:
        raise MeasurementError("the timing report stops before its end")
    return found


def worst_slack(lines, name):
    """Least slack of a summary path report, in ns."""
    rows = []
    started = False
    for line in lines:
        if not line.strip():
            continue
        if re.fullmatch(r"-{10,}", line.strip()):
            started = True
            continue
        if not started:
            continue
        value = line.split()[-1]
        if not re.fullmatch(NUMBER, value):
            raise MeasurementError(f"{name}: no slack in the line {line.strip()!r}")
        rows.append(float(value))
    if not rows:
        raise MeasurementError(f"{name}: no timed path")
    return min(rows)


def pairs(lines, name, keys):
    """Named numbers of a 'key value' section."""
    values = {}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or not re.fullmatch(NUMBER, fields[1]):
            raise MeasurementError(f"{name}: garbled line {line.strip()!r}")
        if fields[0] in values:
            raise MeasurementError(f"{name}: {fields[0]} given twice")
        values[fields[0]] = float(fields[1])
    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasurementError(f"{name}: missing {', '.join(missing)}")
    return values


def antenna_violations(lines):
    """Nets that break the antenna rule, from check_antennas."""
    counts = [int(match.group(1)) for line in lines
              for match in [re.search(r"ANT-0002\] Found (\d+) net violations", line)] if match]
    if len(counts) != 1:
        raise MeasurementError(f"antenna: expected one count of net violations, found {len(counts)}")
    return counts[0]


def route_violations(text):
    """Violations left by the detailed router at its last pass."""
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", text)
    if not counts:
        raise MeasurementError("route: the router's log has no count of violations")
    return int(counts[-1])


def read_timing(text):
    """Figures of the timing report."""
    found = sections(text)
    if "constraints" not in found:
        raise MeasurementError("section 'constraints' is missing")
    holes = [line.strip() for line in found["constraints"] if line.strip()]
    if holes:
        raise MeasurementError("the constraints leave paths untimed: " + "; ".join(holes[:4]))
    figures = {}
    for kind in ("setup", "hold"):
        slacks = []
        for corner in CORNERS:
            name = f"{kind} {corner}"
            if name not in found:
                raise MeasurementError(f"section '{name}' is missing")
            slacks.append(worst_slack(found[name], name))
            figures[f"{kind}_slack_{corner}_ns"] = slacks[-1]
        figures[f"{kind}_slack_ns"] = min(slacks)
    for name in ("antenna", "area", "die", "clock"):
        if name not in found:
            raise MeasurementError(f"section '{name}' is missing")
    figures["antenna_violations"] = antenna_violations(found["antenna"])
    area = pairs(found["area"], "area", ("cells", "cell_area_um2"))
    figures["cells"] = int(area["cells"])
    figures["cell_area_um2"] = area["cell_area_um2"]
    die = pairs(found["die"], "die", ("width_um", "height_um"))
    figures["die_width_um"] = die["width_um"]
    figures["die_height_um"] = die["height_um"]
    period = pairs(found["clock"], "clock", ("period_ns",))["period_ns"]
    if period <= 0:
        raise MeasurementError(f"clock: period of {period} ns")
    figures["clock_mhz"] = 1e3 / period
    return figures


# running the flow

def run(command, log, env):
    """Run one step, keep its output in log, and fail on a non-zero exit."""
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command))}: exit {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def main():
    parser = argparse.ArgumentParser(description="stock OpenROAD flow on the logic, with its timing and violations")
    parser.add_argument("--workdir", help="folder for the logs, default $SIGNOFF_DIR")
    args = parser.parse_args()
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow-bench").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, RIMTANK_FLOW_WORK=str(WORK))

    # a stale run must never be read
    shutil.rmtree(WORK, ignore_errors=True)
    start = time.monotonic()
    try:
        run([str(RUN)], workdir / "flow.log", env)
        minutes = (time.monotonic() - start) / 60
        route_log = WORK / "logs/sky130hd/rimtank_logic/base/5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"no route log at {route_log}")
        drc = route_violations(route_log.read_text(errors="replace"))
        text = run([str(RUN), "run", f"RUN_SCRIPT={TIMING}", "RUN_LOG_NAME_STEM=timing"], workdir / "timing.log", env)
        figures = read_timing(text)
    except (FlowError, MeasurementError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner}: setup slack {figures[f'setup_slack_{corner}_ns']:.3f} ns, "
              f"hold slack {figures[f'hold_slack_{corner}_ns']:.3f} ns")
    print(f"router violations {drc}, antenna violations {figures['antenna_violations']}, "
          f"{figures['cells']} cells, flow {minutes:.1f} min")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"violations = {drc + figures['antenna_violations']}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.1f}")
    print(f"clock_mhz = {figures['clock_mhz']:.3f}")
    print(f"die_width_um = {figures['die_width_um']:.2f}")
    print(f"die_height_um = {figures['die_height_um']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
