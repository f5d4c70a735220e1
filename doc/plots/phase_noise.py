from pathlib import Path

import numpy as np

from benches import phasenoise
from doc.plots import common
from rimtank import measure, noise

HEADER = "| Source | Mechanism | L at 1 MHz (dBc/Hz) | Share (%) | Without tail capacitor (dBc/Hz) |"
# the table rounds each row to 0.1 dB, so its rows and its total can differ by this much
TOTAL_TOLERANCE_DB = 0.3
FLOOR_DBC = -180.0


def linear(text):
    return 0.0 if text == "none" else 10.0 ** (float(text) / 10.0)


def source_table(text):
    """L at 1 MHz by source, with and without the tail capacitor, linear, from the phasenoise bench's table.

    Returns ({source: (with, without)}, (total with, total without)), the mechanisms of each source summed.
    """
    lines = [line.strip() for line in text.splitlines()]
    if HEADER not in lines:
        raise measure.MeasurementError("the phase noise table lacks its header")
    sources = {}
    total = None
    for line in lines[lines.index(HEADER) + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 5:
            raise measure.MeasurementError(f"a phase noise row has {len(cells)} cells: {line}")
        try:
            values = (linear(cells[2]), linear(cells[4]))
        except ValueError:
            raise measure.MeasurementError(f"a phase noise row is unreadable: {line}") from None
        if cells[0] == "all":
            total = values
            continue
        previous = sources.get(cells[0], (0.0, 0.0))
        sources[cells[0]] = (previous[0] + values[0], previous[1] + values[1])
    if not sources or total is None:
        raise measure.MeasurementError("the phase noise table has no sources or no total")
    for index in (0, 1):
        summed = noise.dbc(sum(pair[index] for pair in sources.values()))
        if abs(summed - noise.dbc(total[index])) > TOTAL_TOLERANCE_DB:
            raise measure.MeasurementError(f"the sources add to {summed:.1f} dBc/Hz against a total of "
                                           f"{noise.dbc(total[index]):.1f} dBc/Hz")
    return sources, total


def level(value):
    return noise.dbc(value) if value > 0 else FLOOR_DBC


def main():
    args = common.arguments("oscillator phase noise at 1 MHz by source at slow, with and without the tail capacitor")
    folder = common.bench_folder(args.run, "phasenoise", "slow")
    path = Path(folder) / "phasenoise_sources.md"
    if not path.is_file():
        raise FileNotFoundError(f"no phase noise table {path}")
    sources, total = source_table(path.read_text())

    names = sorted(sources, key=lambda name: sources[name][0])
    names.append("all")
    rows = {**sources, "all": total}
    position = np.arange(len(names))
    height = 0.38
    figure, axes = common.pyplot.subplots(figsize=(6.4, 4.4))
    for offset, index, label, colour in ((height / 2, 0, "with tail capacitor", "tab:blue"),
                                         (-height / 2, 1, "without tail capacitor", "tab:orange")):
        values = np.array([level(rows[name][index]) for name in names])
        axes.barh(position + offset, values - FLOOR_DBC, height, left=FLOOR_DBC, color=colour, label=label)
    axes.set_yticks(position, names, fontsize=8)
    axes.set_xlim(FLOOR_DBC, -100)
    axes.set_xlabel(f"L at {phasenoise.OFFSET / 1e6:.0f} MHz offset (dBc/Hz)")
    figure.suptitle("Oscillator phase noise by source at slow, an estimate (ISF and .noise)\n"
                    "white, flicker and modulation of each source summed", fontsize=10)
    axes.grid(axis="x", alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.subplots_adjust(left=0.3, bottom=0.2, top=0.86)
    common.footnote(figure, "doc/plots/phase_noise.py", args.run_name, common.view(args.run, ["vco", "div2"]))
    common.save(figure, args.output)


if __name__ == "__main__":
    main()
