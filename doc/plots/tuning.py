import re
from pathlib import Path

import numpy as np

from benches import vco
from doc.plots import common
from rimtank import spice

VTI = re.compile(r"^alter vti_src dc = (\S+)$")
VTP_STEP = re.compile(r"^let ivtp_dc = (\S+) / \$r_lpf$")
WRDATA = re.compile(r"^wrdata (\S+)\s")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def deck_points(text):
    """(data file, vti, vtp offset) of every transient in a vco bench deck, in run order."""
    points = []
    vti = step = None
    transient = False
    for line in text.splitlines():
        line = line.strip()
        if line == "reset":
            vti = step = None
            transient = False
        elif line.startswith("tran "):
            transient = True
        elif match := VTI.match(line):
            vti = float(match.group(1))
        elif match := VTP_STEP.match(line):
            step = float(match.group(1))
        elif (match := WRDATA.match(line)) and transient:
            if vti is None or step is None:
                raise spice.SimulationError(f"{match.group(1)} is written before its vti and vtp offset are set")
            points.append((match.group(1), vti, step))
    if not points:
        raise spice.SimulationError("the deck writes no transient")
    return points


def band_curve(folder, band):
    """vti and frequency of one band's points with vtp at Vp0, in rising vti."""
    deck = Path(folder) / f"bands_b{band}.sp"
    if not deck.is_file():
        raise spice.SimulationError(f"no deck {deck}")
    points = sorted((vti, name) for name, vti, step in deck_points(deck.read_text()) if step == 0.0)
    if len(points) < 2:
        raise spice.SimulationError(f"{deck} holds fewer than two points at Vp0")
    vti = np.array([value for value, _ in points])
    frequency = np.array([vco.carrier_frequency(spice.read_wrdata(Path(folder) / name)) for _, name in points])
    return vti, frequency


def main():
    args = common.arguments("oscillator tuning curves of every band at tt, slow and fast")
    figure, axes = common.pyplot.subplots(figsize=(6.4, 4.2))
    for corner in common.CORNERS:
        folder = common.bench_folder(args.run, "vco", corner)
        for band in vco.BANDS:
            vti, frequency = band_curve(folder, band)
            axes.plot(vti, frequency / 1e9, marker=".", color=COLOURS[corner], lw=1,
                      label=corner if band == 0 else None)
            if corner == "tt":
                axes.annotate(f"{band}", (vti[-1], frequency[-1] / 1e9), xytext=(3, -3),
                              textcoords="offset points", fontsize=7)

    axes.axhline(vco.TARGET_HZ / 1e9, color="0.5", lw=0.8, ls=":")
    axes.set_xlabel("vti (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Oscillator tuning by band, vtp at Vp0 (band codes at tt)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.subplots_adjust(bottom=0.2)
    common.footnote(figure, "doc/plots/tuning.py", args.run_name, common.view(args.run, ["vco", "div2"]))
    common.save(figure, args.output)


if __name__ == "__main__":
    main()
