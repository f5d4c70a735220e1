import os
import re
import subprocess
from pathlib import Path

import numpy as np

from rimtank.measure import MeasurementError


class SimulationError(RuntimeError):
    pass


SIGNOFF_KEYS = ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP")

# lines of an ngspice log that void a run
FAILURE_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^\s*error",
        r"timestep too small",
        r"simulation\(s\) aborted",
        r"simulation interrupted",
        r"\bfailed!",
        r"could not find a valid modelname",
        r"unknown subckt",
        r"no such vector",
        r"singular matrix",
        r"cannot open shared library",
        r"failed to load",
    )
]

MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


def signoff_env():
    """The corner settings that signoff passes to a command bench."""
    missing = [key for key in SIGNOFF_KEYS if not os.environ.get("SIGNOFF_" + key)]
    if missing:
        raise SimulationError("missing signoff setting: " + ", ".join("SIGNOFF_" + key for key in missing))
    env = {key.lower(): os.environ["SIGNOFF_" + key] for key in SIGNOFF_KEYS}
    env["vdd"] = float(env["vdd"])
    env["temp"] = float(env["temp"])
    env["seed"] = os.environ.get("SIGNOFF_SEED", "")
    env["process"] = os.environ.get("SIGNOFF_PROCESS", "")
    env["root"] = os.getcwd()
    for key in ("header", "netlist"):
        if not Path(env[key]).is_file():
            raise SimulationError(f"signoff {key} file not found: {env[key]}")
    return env


SOURCE_STEPPING_START = re.compile(r"starting source stepping", re.IGNORECASE)
SOURCE_STEPPING_DONE = re.compile(r"source stepping completed", re.IGNORECASE)
SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)


def check_log(log, name="deck"):
    # a singular matrix on one rung of source stepping is retried with a smaller rung, so it voids
    # the run only when the stepping never completes
    stepping = None
    for line in log.splitlines():
        if SOURCE_STEPPING_START.search(line):
            if stepping:
                raise SimulationError(f"{name}: {stepping[0].strip()}")
            stepping = []
            continue
        if stepping is not None and SOURCE_STEPPING_DONE.search(line):
            stepping = None
            continue
        if stepping is not None and SINGULAR.search(line) and not line.strip().lower().startswith("error"):
            stepping.append(line)
            continue
        for pattern in FAILURE_PATTERNS:
            if pattern.search(line):
                raise SimulationError(f"{name}: {line.strip()}")
    if stepping:
        raise SimulationError(f"{name}: {stepping[0].strip()}")


def run(deck_text, name, workdir):
    """Write NAME.sp in workdir, run ngspice in batch and return its log."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    return run_file(deck, workdir, name)


def run_file(deck, workdir, name=None):
    """Run a deck file in batch with workdir as the working folder; the log is NAME.log there."""
    deck = Path(deck).resolve()
    workdir = Path(workdir)
    name = name or deck.stem
    if not deck.is_file():
        raise SimulationError(f"no deck {deck}")
    result = subprocess.run(
        ["ngspice", "-b", str(deck)],
        cwd=workdir,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    log = result.stdout
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    check_log(log, name)
    return log


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    with path.open() as handle:
        names = handle.readline().split()
        rows = handle.read()
    if not names or not rows.strip():
        raise SimulationError(f"{path}: empty")
    try:
        data = np.loadtxt(rows.splitlines(), ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable data ({error})") from None
    if data.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names for {data.shape[1]} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(data, name):
    """One vector of a wrdata table, every value finite."""
    if name not in data:
        raise SimulationError(f"simulation data lacks {name}")
    values = np.asarray(data[name], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return values


def measures(log):
    """Results of .meas and print lines, name = value."""
    values = {}
    for line in log.splitlines():
        match = MEASURE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def header_lines(env):
    return f".include {env['header']}\n.include {env['netlist']}\n"


def subcircuit(netlist_text, name):
    """Ports and element lines of one subcircuit, continuations joined and comments dropped.

    Both the plain form and xschem's commented form (**.subckt, **.ends) are read.
    """
    head = re.compile(rf"^\**\.subckt\s+{re.escape(name)}\s+(.*)$", re.IGNORECASE)
    lines = []
    ports = None
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if ports is None:
            match = head.match(line)
            if match:
                ports = match.group(1).lower().split()
            continue
        if re.match(r"^\**\.ends", line, re.IGNORECASE):
            return ports, lines
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    if ports is None:
        raise SimulationError(f"no {name} subcircuit in the netlist")
    raise SimulationError(f"the {name} subcircuit has no end")
