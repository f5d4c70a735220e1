import re
from pathlib import Path

import numpy as np

from benches import loop, model
from doc.plots import common
from rimtank import measure, spice

PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def parameter(path, name):
    """One .param value of a parameter file written for the model's deck."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no parameter file {path}")
    values = [float(match.group(2)) for line in path.read_text().splitlines()
              if (match := PARAMETER.match(line.strip())) and match.group(1).lower() == name]
    if len(values) != 1:
        raise spice.SimulationError(f"{path} sets {name} {len(values)} times")
    return values[0]


def transistor_step(folder):
    """Time and phase error of the transistor loop's step, as the loop bench saved them."""
    path = Path(folder) / "phase_error.txt"
    if not path.is_file():
        raise spice.SimulationError(f"no phase error file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise spice.SimulationError(f"{path}: unreadable data ({error})") from None
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise spice.SimulationError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, not time and error")
    return data[:, 0], data[:, 1]


def model_step(folder, cycles=loop.CYCLES):
    """Time and phase error of the model's step, from its run folder, as the loop bench takes them."""
    folder = Path(folder)
    ref, fb, _ = model.step_edges(folder, parameter(folder / "parameters.spice", "vdd"))
    ref = ref[:cycles]
    if ref.size < cycles:
        raise measure.MeasurementError(f"the model gave {ref.size} reference edges after the enable, not {cycles}")
    return measure.step_response(ref, fb, model.ENABLE_TIME)


def main():
    args = common.arguments("phase step of the loop, transistors against the model, at tt, slow and fast")
    figure, panels = common.pyplot.subplots(len(common.CORNERS), 1, figsize=(6.4, 5.6), sharex=True, sharey=True)
    for axes, corner in zip(panels, common.CORNERS):
        folder = common.bench_folder(args.run, "loop", corner)
        times, errors = transistor_step(folder)
        model_times, model_errors = model_step(folder / "phase_step")
        keep = model_times <= times[-1]
        axes.plot(times * 1e6, errors * 1e12, color="tab:blue", lw=1.2, label="transistors")
        axes.plot(model_times[keep] * 1e6, model_errors[keep] * 1e12, color="black", lw=0.9, ls="--",
                  label="model")
        for level in (-loop.SETTLING_BAND, loop.SETTLING_BAND):
            axes.axhline(level * 1e12, color="0.5", lw=0.6, ls=":")
        axes.text(0.99, 0.9, corner, transform=axes.transAxes, ha="right", va="top", fontsize=9)
        axes.set_ylabel("error (ps)")
        axes.grid(alpha=0.3)
    panels[0].legend(fontsize=8, loc="upper right", bbox_to_anchor=(0.92, 1.0))
    panels[0].set_title(f"Loop phase step of {loop.PHASE_STEP * 1e12:.0f} ps, fb edge less ref edge "
                        f"({loop.SETTLING_BAND * 1e12:.0f} ps band dotted)", fontsize=10)
    panels[-1].set_xlabel("time from the first reference edge after the enable (us)")
    figure.subplots_adjust(bottom=0.17, top=0.94, hspace=0.08)
    common.footnote(figure, "doc/plots/lock.py", args.run_name, common.view(args.run, loop.CELLS))
    common.save(figure, args.output)


if __name__ == "__main__":
    main()
