import argparse
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rimtank import spice
from rimtank.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("rimtank_logic*.sv"))
RESET_BENCH = str(ROOT / "benches/logic_reset_tb.sv")

CONTROLS = ("hold", "preset", "force_up", "force_dn", "cp_en", "pd", "locked", "lol", "cal_fail")


def run_step(command, name, workdir):
    """Run one build or simulation step, keep its log, and return its output."""
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (Path(workdir) / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise spice.SimulationError(f"{name}: exit {result.returncode}, see {name}.log")
    return result.stdout


def count_figure(text, name):
    """The one integer printed as 'name = N'."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasurementError(f"expected one line '{name} = N', found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise MeasurementError(f"{name} is not a count: {values[0]!r}")
    return int(values[0])


def reset_test(workdir):
    vvp = str(Path(workdir) / "reset.vvp")
    run_step(["iverilog", "-g2012", "-o", vvp, RESET_BENCH, *RTL], "reset_build", workdir)
    output = run_step(["vvp", "-n", vvp], "reset", workdir)
    if "sampled_edges" not in output or count_figure(output, "sampled_edges") < 1000:
        raise MeasurementError("the reset test sampled too few clock edges")
    return count_figure(output, "reset_unknowns")


# logic outputs read back from a model run

def levels(data, names, vdd):
    """Each named output as a logic level, high above half the supply."""
    return {name: spice.column(data, f"v({name})") > 0.5 * vdd for name in names}


def code(data, prefix, width, vdd):
    """A bus from its bits prefix0 (least significant) upward."""
    bits = levels(data, [f"{prefix}{index}" for index in range(width)], vdd)
    return sum(bits[f"{prefix}{index}"].astype(int) << index for index in range(width))


@dataclass
class Outputs:
    time: np.ndarray
    band: np.ndarray
    ptrim: np.ndarray
    flags: dict = field(default_factory=dict)

    @classmethod
    def from_data(cls, data, vdd):
        time = spice.column(data, "time")
        return cls(time, code(data, "b", 3, vdd), code(data, "p", 5, vdd), levels(data, CONTROLS, vdd))

    def at(self, t):
        """Codes and flags at the last sample at or before t."""
        index = np.searchsorted(self.time, t, side="right") - 1
        if index < 0 or t > self.time[-1]:
            raise MeasurementError(f"no sample at {t:.3g} s, the run spans {self.time[0]:.3g} to {self.time[-1]:.3g} s")
        state = {name: bool(value[index]) for name, value in self.flags.items()}
        state["band"] = int(self.band[index])
        state["ptrim"] = int(self.ptrim[index])
        return state

    def ever(self, name, start=0.0, stop=None):
        """Whether a flag was high at any sample in [start, stop]."""
        stop = self.time[-1] if stop is None else stop
        inside = (self.time >= start) & (self.time <= stop)
        return bool(np.any(self.flags[name][inside]))

    def first_rise(self, name, start=0.0):
        """Time of the first sample at or after start where a flag is high, or None."""
        index = np.nonzero(self.flags[name] & (self.time >= start))[0]
        return float(self.time[index[0]]) if index.size else None

    def bands_tried(self, start=0.0):
        """Bands in the order in which they appeared after start."""
        selected = self.band[self.time >= start]
        changes = np.concatenate([[True], selected[1:] != selected[:-1]]) if selected.size else selected
        return [int(band) for band in selected[changes]]


def released(state):
    """Problems with the loop controls after release."""
    problems = []
    for name, wanted in (("preset", False), ("hold", False), ("cp_en", True),
                         ("force_up", False), ("force_dn", False)):
        if state[name] != wanted:
            problems.append(f"{name} is {int(state[name])} after release")
    return problems
