import argparse
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches import model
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


# cases closed around the model

F_REF = model.F_REF
F_TARGET = model.TARGET_HZ
CLK_PERIOD = 1 / model.CLOCK_HZ
VI0 = model.NOMINAL["vi0"]
RESET_TIME = 100e-9
# the cases read codes and flags, and the solver's own control still places the steps on the
# clock and reference edges, so the step limit only bounds the quiet stretches between them
MAX_STEP = 400e-12
RECORD_STEP = 10e-9
BAND_CYCLES = model.BAND_CYCLES
TRIM_CYCLES = model.TRIM_CYCLES
GAIN_K = model.GAIN_K
SETTLE_CYCLES = 1094
GAP_CYCLES = 16
HALF_STEP_COUNTS = 6
# one count of a band window, in Hz at the oscillator
COUNT_HZ = 16 / (BAND_CYCLES * CLK_PERIOD)
SIGNALS = tuple(f"b{index}" for index in range(3)) + tuple(f"p{index}" for index in range(5)) + CONTROLS

ADDR_BAND_OVERRIDE = 0x1
ADDR_PTRIM_OVERRIDE = 0x2


def table_shift(target_band):
    """Shift of the model's nominal tables that puts 2.5 GHz at target_band, a fraction between band centres."""
    centres = [values[model.VTI_GRID.index(VI0)] for _, values in sorted(model.NOMINAL["table"].items())]
    lower = int(np.clip(np.floor(target_band), 0, len(centres) - 2))
    position = centres[lower] + (target_band - lower) * (centres[lower + 1] - centres[lower])
    return F_TARGET - position


def band_frequencies(target_band):
    """Band centres at vti = Vi0 after the shift."""
    shift = table_shift(target_band)
    return [values[model.VTI_GRID.index(VI0)] + shift for _, values in sorted(model.NOMINAL["table"].items())]


def window_counts(frequencies):
    """Counts of one band-search window for each band frequency."""
    return [frequency / COUNT_HZ for frequency in frequencies]


def expected_bands(frequencies):
    """Bands that a search may keep: within one count of the best, since a window reads +-1."""
    errors = [abs(count - F_TARGET / COUNT_HZ) for count in window_counts(frequencies)]
    best = min(errors)
    return [band for band, error in enumerate(errors) if error <= best + 1], best


def oscillator_fits(target_band):
    """The model's nominal figures with every band moved so that 2.5 GHz falls at target_band."""
    shift = table_shift(target_band)
    table = {band: [value + shift for value in values] for band, values in model.NOMINAL["table"].items()}
    return dict(model.NOMINAL, table=table)


def register_sources(writes):
    """Sources on the register port. Each write lasts 2.5 clock periods, so at least two rising edges take it."""
    names = ["reg_we"] + [f"reg_addr{index}" for index in range(4)] + [f"reg_wdata{index}" for index in range(8)]
    starts = [start for start, _, _ in writes]
    if any(later - earlier < 3 * CLK_PERIOD for earlier, later in zip(starts, starts[1:])):
        raise MeasurementError("register writes must come in order, at least three clock periods apart")
    lines = []
    for name in names:
        points = ["0 0"]
        for start, address, data in writes:
            if name == "reg_we":
                level = 1
            elif name.startswith("reg_addr"):
                level = (address >> int(name[len("reg_addr"):])) & 1
            else:
                level = (data >> int(name[len("reg_wdata"):])) & 1
            stop = start + 2.5 * CLK_PERIOD
            points += [f"{start:.6e} 0", f"{start + 100e-12:.6e} {{{level}*vdd}}",
                       f"{stop:.6e} {{{level}*vdd}}", f"{stop + 100e-12:.6e} 0"]
        lines.append(f"V{name} {name} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


@dataclass
class Run:
    name: str
    target_band: float
    probes: dict
    writes: list = field(default_factory=list)
    quiet: dict = field(default_factory=dict)
    ref_step: tuple | None = None

    @property
    def stop(self):
        return max(self.probes.values()) + 50e-9


def measure_lines(run):
    """Logic outputs at each probe time, and the largest and least value of each over each quiet interval."""
    lines = []
    for probe, time in run.probes.items():
        lines += [f".meas tran {signal}_at_{probe} find v({signal}) at={time:.6e}" for signal in SIGNALS]
    for interval, (start, stop) in run.quiet.items():
        for signal in SIGNALS:
            lines.append(f".meas tran {signal}_max_{interval} max v({signal}) from={start:.6e} to={stop:.6e}")
            lines.append(f".meas tran {signal}_min_{interval} min v({signal}) from={start:.6e} to={stop:.6e}")
    return "\n".join(lines)


def probe_state(values, probe, vdd):
    """Codes and flags at a probe, from the measured voltages."""
    try:
        volts = {signal: values[f"{signal}_at_{probe}"] for signal in SIGNALS}
    except KeyError as missing:
        raise MeasurementError(f"no measurement {missing.args[0]}") from None
    state = {name: volts[name] > 0.5 * vdd for name in CONTROLS}
    state["band"] = sum(int(volts[f"b{index}"] > 0.5 * vdd) << index for index in range(3))
    state["ptrim"] = sum(int(volts[f"p{index}"] > 0.5 * vdd) << index for index in range(5))
    return state


def held_over(values, interval, vdd):
    """Signals that stayed at one level over an interval, with that level."""
    held = {}
    for signal in SIGNALS:
        try:
            high = values[f"{signal}_max_{interval}"]
            low = values[f"{signal}_min_{interval}"]
        except KeyError as missing:
            raise MeasurementError(f"no measurement {missing.args[0]}") from None
        if high < 0.5 * vdd:
            held[signal] = False
        elif low > 0.5 * vdd:
            held[signal] = True
    return held


def phase_errors(time, cycles, f_ref, ref_delay, start, stop):
    """Feedback phase against the reference, in seconds, at each reference edge in [start, stop]."""
    edges = np.arange(np.ceil((start - ref_delay) * f_ref), np.floor((stop - ref_delay) * f_ref) + 1) / f_ref + ref_delay
    if edges.size == 0:
        raise MeasurementError(f"no reference edge between {start:.3g} and {stop:.3g} s")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("the phase record does not span the interval")
    lag = np.interp(edges, time, cycles) - f_ref * (edges - ref_delay)
    return -((lag + 0.5) % 1.0 - 0.5) / f_ref


def trim_difference(time, cycles, ptrim, measure_code=model.MEASURE_CODE):
    """Count up less count down of the trim, from the oscillator's own phase over the logic's windows."""
    measuring = np.nonzero(ptrim == measure_code)[0]
    if measuring.size == 0:
        raise MeasurementError(f"ptrim never sat at the measurement code {measure_code}")
    start = time[measuring[0]]
    up = (start + GAP_CYCLES * CLK_PERIOD, start + (GAP_CYCLES + TRIM_CYCLES) * CLK_PERIOD)
    down_start = start + (2 * GAP_CYCLES + TRIM_CYCLES) * CLK_PERIOD
    down = (down_start, down_start + TRIM_CYCLES * CLK_PERIOD)
    if down[1] > time[measuring[-1]] + RECORD_STEP:
        raise MeasurementError("the trim ended before its second window")

    def count(window):
        return np.interp(window[1], time, cycles) - np.interp(window[0], time, cycles)

    return count(up) - count(down)


# sequence times from reset, with a margin of a few clock periods
SETTLE_END = RESET_TIME + (SETTLE_CYCLES + 8) * CLK_PERIOD
SEARCH_END = SETTLE_END + 4 * (GAP_CYCLES + BAND_CYCLES) * CLK_PERIOD
TRIM_END = SEARCH_END + (2 * (GAP_CYCLES + TRIM_CYCLES) + 33) * CLK_PERIOD
REF_DELAY = 0.0
REF_STEP_TIME = 73e-6
REF_STEP = 0.10
# the loop only has to hold phase here: at the bench's tolerances its phase wanders by
# up to about 0.4 ns, and settling to 20 ps is the model bench's lock_time row
PHASE_LIMIT = 0.1 / F_REF
PTRIM_OVERRIDE_16 = 0x30
BAND_OVERRIDE_6 = 0x0E
PTRIM_OVERRIDE_20 = 0x34

# each run stops a little after its last probe
RUNS = (
    Run("lock", 4.15, {"before_step": REF_STEP_TIME - 0.1e-6, "end": 80e-6}, ref_step=(REF_STEP_TIME, REF_STEP)),
    Run("between", 2.4, {"end": SEARCH_END + 2e-6}, writes=[(1e-6, ADDR_PTRIM_OVERRIDE, PTRIM_OVERRIDE_16)]),
    Run("band0", 0.1, {"end": SEARCH_END + 2e-6}, writes=[(1e-6, ADDR_PTRIM_OVERRIDE, PTRIM_OVERRIDE_16)]),
    Run("band7", 6.9, {"end": SEARCH_END + 2e-6}, writes=[(1e-6, ADDR_PTRIM_OVERRIDE, PTRIM_OVERRIDE_16)]),
    Run("unreachable", 9.4, {"end": TRIM_END + 2e-6}),
    Run("override", 5.3, {"written": 1.5e-6, "end": SETTLE_END + 4e-6},
        writes=[(1e-6, ADDR_BAND_OVERRIDE, BAND_OVERRIDE_6), (1.1e-6, ADDR_PTRIM_OVERRIDE, PTRIM_OVERRIDE_20)],
        quiet={"after_write": (1.2e-6, SETTLE_END + 4e-6)}),
)


@dataclass
class Result:
    run: Run
    values: dict
    time: np.ndarray
    cycles: np.ndarray
    ptrim: np.ndarray
    vdd: float

    def state(self, probe):
        return probe_state(self.values, probe, self.vdd)


def band_problems(result, state, allow_cal_fail=False):
    bands, error = expected_bands(band_frequencies(result.run.target_band))
    problems = []
    if state["band"] not in bands:
        problems.append(f"band {state['band']}, expected {' or '.join(map(str, bands))}")
    if error > HALF_STEP_COUNTS + 1.5 and not state["cal_fail"]:
        problems.append(f"cal_fail low with the best band {error:.1f} counts away")
    if error < HALF_STEP_COUNTS - 0.5 and state["cal_fail"] and not allow_cal_fail:
        problems.append(f"cal_fail high with a band {error:.1f} counts away")
    return problems


def trim_problems(result, state):
    difference = trim_difference(result.time, result.cycles, result.ptrim)
    expected = int(np.clip(np.floor(GAIN_K / difference + 0.5), 0, 31)) if difference > 0 else 31
    if abs(state["ptrim"] - expected) > 1:
        return [f"ptrim {state['ptrim']}, expected {expected} from a count difference of {difference:.1f}"]
    return []


def check_normal(result):
    state = result.state("before_step")
    problems = band_problems(result, state) + trim_problems(result, state) + released(state)
    for name, wanted in (("locked", True), ("lol", False), ("cal_fail", False)):
        if state[name] != wanted:
            problems.append(f"{name} is {int(state[name])} before the step")
    probe = result.run.probes["before_step"]
    errors = phase_errors(result.time, result.cycles, F_REF, REF_DELAY, probe - 10 / F_REF, probe)
    worst = float(np.max(np.abs(errors)))
    if worst >= PHASE_LIMIT:
        problems.append(f"phase error {worst * 1e12:.1f} ps over the last ten reference cycles")
    return problems


def check_loss_of_lock(result):
    before, after = result.state("before_step"), result.state("end")
    problems = []
    if not before["locked"] or before["lol"]:
        problems.append("not locked, or lol already set, before the step")
    if after["locked"] or not after["lol"]:
        problems.append(f"locked {int(after['locked'])} and lol {int(after['lol'])} after the step")
    return problems


def check_band_case(result):
    state = result.state("end")
    problems = band_problems(result, state) + released(state)
    if state["ptrim"] != 16:
        problems.append(f"ptrim {state['ptrim']} under an override of 16")
    return problems


def check_unreachable(result):
    state = result.state("end")
    problems = band_problems(result, state, allow_cal_fail=True) + trim_problems(result, state) + released(state)
    if not state["cal_fail"]:
        problems.append("cal_fail low")
    if state["locked"]:
        problems.append("locked with every band out of reach")
    return problems


def check_override(result):
    problems = []
    for probe in ("written", "end"):
        state = result.state(probe)
        if (state["band"], state["ptrim"]) != (6, 20):
            problems.append(f"band {state['band']} and ptrim {state['ptrim']} at {probe}, overridden to 6 and 20")
    state = result.state("end")
    problems += released(state)
    if state["cal_fail"]:
        problems.append("cal_fail set with both steps skipped")
    held = held_over(result.values, "after_write", result.vdd)
    for signal, level in (("force_up", False), ("force_dn", False), ("b0", False), ("b1", True), ("b2", True),
                          ("p2", True), ("p4", True), ("p0", False), ("p1", False), ("p3", False)):
        if held.get(signal) != level:
            problems.append(f"{signal} moved or sat at the wrong level after the override")
    return problems


CASES = (
    ("normal_lock", "lock", check_normal),
    ("between_bands", "between", check_band_case),
    ("band_0", "band0", check_band_case),
    ("band_7", "band7", check_band_case),
    ("calibration_fails", "unreachable", check_unreachable),
    ("loss_of_lock", "lock", check_loss_of_lock),
    ("register_override", "override", check_override),
)


# the model deck with the logic in the loop

def parameters(run):
    """The model's parameter file at its nominal figures, with shifted tables, and what the bench measures."""
    step_time, step = run.ref_step if run.ref_step else (run.stop, 0.0)
    settings = {"logic": True, "registers": register_sources(run.writes), "stop_time": run.stop,
                "max_step": MAX_STEP, "record_step": RECORD_STEP, "ref_delay": REF_DELAY, "reset_time": RESET_TIME,
                "ref_step": step, "ref_step_time": step_time}
    return model.parameter_file(oscillator_fits(run.target_band), settings, model.LOGIC) + f"""
* the time-step control of a deck without bridges, and ngspice's default tolerance: the cases
* judge counts and codes, not the phase-step accuracy that the deck's own options are set for
.control
set xtrtol=7
option reltol=1e-3
.endc

.save {" ".join(f"v({signal})" for signal in SIGNALS)}
{measure_lines(run)}
"""


# the deck names the oscillator from a folder beside model/, so a run folder's copy names it in full
OSDI_LINE = "../build/model/vco.osdi"


def run_model(run, workdir):
    folder = Path(workdir) / run.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "parameters.spice").write_text(parameters(run))
    deck = model.DECK.read_text()
    if OSDI_LINE not in deck:
        raise spice.SimulationError(f"the model deck no longer loads {OSDI_LINE}")
    log = spice.run(deck.replace(OSDI_LINE, str(model.OSDI)), "loop", folder)
    # batch mode runs the analysis again unless the control block quits, and d_cosim keeps its state
    analyses = log.count("Measurements for Transient Analysis")
    if analyses != 1:
        raise spice.SimulationError(f"{run.name}: the deck ran {analyses} analyses, not one")
    record = spice.read_wrdata(folder / "record.txt")
    time = spice.column(record, "time")
    vdd = model.NOMINAL["vdd"]
    ptrim = sum((spice.column(record, f"v(p{index})") > 0.5 * vdd).astype(int) << index for index in range(5))
    return Result(run, spice.measures(log), time, spice.column(record, "v(cycles)"), ptrim, vdd)


def main():
    parser = argparse.ArgumentParser(description="logic bench: lint, synthesis, reset test and cases around the model")
    parser.add_argument("--workdir", help="run folder outside signoff")
    parser.add_argument("--runs", help="comma-separated runs to make, all by default")
    args = parser.parse_args()
    workdir = Path(args.workdir or spice.signoff_env()["dir"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        run_step(["make", "-C", str(ROOT), "lint-logic"], "lint", workdir)
        run_step(["make", "-C", str(ROOT), "synth-logic"], "synth", workdir)
        run_step(["make", "-C", str(ROOT), "model"], "model", workdir)
        unknowns = reset_test(workdir)
        run_step(["make", "-C", str(ROOT), "cosim-logic"], "cosim", workdir)
        chosen = set(args.runs.split(",")) if args.runs else {run.name for run in RUNS}
        results = {run.name: run_model(run, workdir) for run in RUNS if run.name in chosen}
    except (spice.SimulationError, MeasurementError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for run_name, result in results.items():
        for probe in result.run.probes:
            state = result.state(probe)
            flags = " ".join(name for name in CONTROLS if state[name]) or "none"
            print(f"run {run_name} at {probe}: band {state['band']}, ptrim {state['ptrim']}, high: {flags}")
        if np.any(result.ptrim == model.MEASURE_CODE):
            try:
                difference = trim_difference(result.time, result.cycles, result.ptrim)
                print(f"run {run_name}: trim count difference {difference:.1f} from the oscillator's phase")
            except MeasurementError as error:
                print(f"run {run_name}: trim count difference unmeasured, {error}")
        if "before_step" in result.run.probes:
            probe = result.run.probes["before_step"]
            try:
                errors = phase_errors(result.time, result.cycles, F_REF, REF_DELAY, probe - 10 / F_REF, probe)
                print(f"run {run_name}: largest phase error {np.max(np.abs(errors)) * 1e12:.1f} ps "
                      "over the ten reference cycles before the step")
            except MeasurementError as error:
                print(f"run {run_name}: phase error unmeasured, {error}")

    failures = 0
    for name, run_name, check in CASES:
        if run_name not in results:
            continue
        try:
            problems = check(results[run_name])
        except MeasurementError as error:
            problems = [f"unmeasured: {error}"]
        failures += bool(problems)
        print(f"case {name}: {'pass' if not problems else 'FAIL, ' + '; '.join(problems)}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
