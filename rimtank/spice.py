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


STEPPING_START = re.compile(r"starting (dynamic )?(gmin|source) stepping", re.IGNORECASE)
STEPPING_DONE = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)
STEPPING_FAILED = re.compile(r"(gmin|source) stepping failed", re.IGNORECASE)
# a Newton attempt that ngspice abandons and retries: a singular matrix, or a device expression
# evaluated out of its range (the kit varactor's cosh at a wild iterate)
RUNG_FAILURES = (
    re.compile(r"^\s*warning:\s*singular matrix", re.IGNORECASE),
    re.compile(r"^\s*error:\s*\S+ out of range for \w+", re.IGNORECASE),
)
CONTINUATION = re.compile(r"^\s*(in line\b|$)", re.IGNORECASE)
# a deck's own stop condition ends its run with the message of an interrupted one
PLANNED_STOP = re.compile(r"^\s*\d+\s*:\s*condition met: stop\b", re.IGNORECASE)
STOP_NOTES = re.compile(r"^\s*(doAnalyses: pause requested|run simulation interrupted)?\s*$", re.IGNORECASE)


def check_log(log, name="deck"):
    """Raise SimulationError on the first line of an ngspice log that voids the run.

    ngspice finds an operating point by a chain of attempts: a plain Newton solve, then gmin
    stepping, then source stepping. An attempt that fails is retried, with a smaller step, by
    the next rung or method, so a singular matrix or an expression out of range on the way
    voids the run only when the chain never completes. An out-of-range error before the chain
    starts belongs to it only when the chain starts at once. A run that a stop condition of
    the deck ends is complete, so the interruption reported right after the condition passes.
    """
    chain = None  # {"errors": [...], "started": bool, "failed": bool}
    stopped = False
    for line in log.splitlines():
        if PLANNED_STOP.search(line):
            stopped = True
            continue
        if stopped and STOP_NOTES.search(line):
            continue
        stopped = False
        if chain is not None and not chain["started"] and not CONTINUATION.search(line) \
                and not STEPPING_START.search(line) and not any(p.search(line) for p in RUNG_FAILURES):
            raise SimulationError(f"{name}: {chain['errors'][0].strip()}")
        if STEPPING_START.search(line):
            if chain is not None and chain["started"] and not chain["failed"] and chain["errors"]:
                raise SimulationError(f"{name}: {chain['errors'][0].strip()}")
            if chain is None or (chain["started"] and not chain["failed"]):
                chain = {"errors": [], "started": False, "failed": False}
            chain["started"], chain["failed"] = True, False
            continue
        if STEPPING_DONE.search(line):
            chain = None
            continue
        if STEPPING_FAILED.search(line):
            if chain is not None:
                chain["failed"] = True
            continue
        if any(pattern.search(line) for pattern in RUNG_FAILURES):
            if chain is None:
                chain = {"errors": [], "started": False, "failed": False}
            chain["errors"].append(line)
            continue
        for pattern in FAILURE_PATTERNS:
            if pattern.search(line):
                raise SimulationError(f"{name}: {line.strip()}")
    if chain is not None and chain["errors"]:
        raise SimulationError(f"{name}: {chain['errors'][0].strip()}")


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


def run_with_setup(deck, setup_text, workdir, name=None):
    """Write the deck's setup include, DECK_setup.spice, into workdir and run the plain deck there."""
    deck = Path(deck)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{deck.stem}_setup.spice").write_text(setup_text)
    return run_file(deck, workdir, name)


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
