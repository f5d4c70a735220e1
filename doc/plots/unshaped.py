import argparse
from pathlib import Path

from benches import loop
from doc.plots import common, lock

ZOOM = 60e-12


def arguments():
    parser = argparse.ArgumentParser(description="phase step of the loop with and without the tail capacitor")
    parser.add_argument("run", type=Path, help="sign-off run folder, whose spec/loop holds the shaped loop")
    parser.add_argument("unshaped", type=Path, help="run folder of make unshaped, whose spec/unshaped holds the loop")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--corner", default="tt", choices=common.CORNERS)
    parser.add_argument("--run-name", required=True, help='for example "sign-off run of <revision>, <date>"')
    parser.add_argument("--unshaped-name", required=True, help='for example "unshaped run of <revision>, <date>"')
    return parser.parse_args()


def steps(folder, cycles=loop.CYCLES):
    """The transistors' and the model's phase step from a folder laid out as the loop bench leaves it."""
    return lock.transistor_step(folder), lock.model_step(Path(folder) / "phase_step", cycles)


def unshaped_folder(run, corner):
    """The loop's folder inside a run of the unshaped command."""
    folder = common.bench_folder(run, "unshaped", corner) / "loop"
    if not folder.is_dir():
        raise FileNotFoundError(f"no loop folder in the unshaped run at {corner} in {run}")
    return folder


def main():
    args = arguments()
    shaped = steps(common.bench_folder(args.run, "loop", args.corner))
    unshaped = steps(unshaped_folder(args.unshaped, args.corner))

    figure, panels = common.pyplot.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for axes in panels:
        for (transistors, model), colour, label in ((shaped, "tab:blue", "with"), (unshaped, "tab:red", "without")):
            times, errors = transistors
            model_times, model_errors = model
            keep = model_times <= times[-1]
            axes.plot(times * 1e6, errors * 1e12, color=colour, lw=1.2, label=f"transistors, {label} tail capacitor")
            axes.plot(model_times[keep] * 1e6, model_errors[keep] * 1e12, color=colour, lw=0.9, ls="--",
                      label=f"model, {label} tail capacitor")
        for level in (-loop.SETTLING_BAND, loop.SETTLING_BAND):
            axes.axhline(level * 1e12, color="0.5", lw=0.6, ls=":")
        axes.set_ylabel("error (ps)")
        axes.grid(alpha=0.3)

    # the lower panel shows the tail, where the two loops part
    panels[1].set_ylim(-ZOOM * 1e12, ZOOM * 1e12)
    panels[1].text(0.99, 0.05, f"{args.corner}, within {ZOOM * 1e12:.0f} ps", transform=panels[1].transAxes,
                   ha="right", va="bottom", fontsize=9)
    panels[0].legend(fontsize=7, loc="upper right")
    panels[0].set_title(f"Loop phase step of {loop.PHASE_STEP * 1e12:.0f} ps at {args.corner}, with and without "
                        f"the tail capacitor ({loop.SETTLING_BAND * 1e12:.0f} ps band dotted)", fontsize=9)
    panels[1].set_xlabel("time from the first reference edge after the enable (us)")
    figure.subplots_adjust(bottom=0.2, top=0.94, hspace=0.08)

    views = common.view(args.run, loop.CELLS)
    if common.view(args.unshaped, loop.CELLS) != views:
        raise ValueError("the two runs simulated different views of the cells")
    runs = f"{args.run_name} (with the capacitor)\nand the {args.unshaped_name} (without)"
    common.footnote(figure, "doc/plots/unshaped.py", runs, views)
    common.save(figure, args.output)


if __name__ == "__main__":
    main()
