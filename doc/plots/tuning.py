import re
from pathlib import Path

import numpy as np

from benches import vco
from doc.plots import common
from rimtank import spice

LIST = re.compile(r"^\s*set\s+(\w+)\s*=\s*\((.*)\)\s*$", re.MULTILINE)
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def setup_points(text):
    """(data file, vti, vtp offset) of every transient that a band's setup include asks of vco_points.sp."""
    lists = {name: values.split() for name, values in LIST.findall(text)}
    if "vti_values" not in lists or "vtp_steps" not in lists:
        raise spice.SimulationError("the setup lists no vti_values and vtp_steps")
    vti, steps = lists["vti_values"], lists["vtp_steps"]
    if not vti or len(vti) != len(steps):
        raise spice.SimulationError(f"the setup lists {len(vti)} vti values for {len(steps)} vtp offsets")
    try:
        return [(vco.point_file(index), float(value), float(step))
                for index, (value, step) in enumerate(zip(vti, steps), start=1)]
    except ValueError as error:
        raise spice.SimulationError(f"unreadable point in the setup ({error})") from None


def band_curve(folder, band):
    """vti and frequency of one band's points with vtp at Vp0, in rising vti."""
    setup = vco.band_folder({"dir": folder}, "bands", band) / vco.SETUP
    if not setup.is_file():
        raise spice.SimulationError(f"no setup {setup}")
    points = sorted((vti, name) for name, vti, step in setup_points(setup.read_text()) if step == 0.0)
    if len(points) < 2:
        raise spice.SimulationError(f"{setup} holds fewer than two points at Vp0")
    vti = np.array([value for value, _ in points])
    frequency = np.array([vco.carrier_frequency(spice.read_wrdata(setup.parent / name)) for _, name in points])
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
