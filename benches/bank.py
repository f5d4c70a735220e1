"""Bank bench: the tank's small-signal capacitance in each band, and how alike the bank's steps are.

The oscillator cell sits at its operating point with its tank ports at the supply, fed by the
bias and lpf cells' outputs as in the vco bench, and vco_bank.sp reads the capacitance that the
tank's differential mode sees at 2.5 GHz in each band. A binary bank steps by the same capacitance
from every code to the next, so the band overlap holds between every pair of neighbouring bands.
"""
import sys
from pathlib import Path

import numpy as np

from benches import vco
from rimtank import measure, spice

BENCHES = Path(__file__).resolve().parent
DECK = BENCHES / "vco_bank.sp"
BANDS = tuple(vco.BANDS)


def bank_file(band):
    return f"bank_{band}.txt"


def tank_capacitance(folder, bands=BANDS):
    """{band: F} from the deck's print of c_tank in each band's file."""
    values = {}
    for band in bands:
        path = Path(folder) / bank_file(band)
        if not path.is_file():
            raise spice.SimulationError(f"the bank deck wrote no {path.name}")
        printed = spice.measures(path.read_text())
        if "c_tank" not in printed:
            raise measure.MeasurementError(f"{path.name} holds no c_tank")
        values[band] = printed["c_tank"]
    return values


def step_figures(capacitance):
    """The mean step between neighbouring codes in F, and the least and largest step over it.

    Each code up switches capacitance out, so every step is the fall from one code to the next,
    and a step against that direction gives a negative ratio.
    """
    bands = sorted(capacitance)
    if len(bands) < 3 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise measure.MeasurementError(f"the bank needs three or more consecutive codes, not {bands}")
    values = np.array([capacitance[band] for band in bands], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasurementError("a tank capacitance is not a positive number")
    steps = values[:-1] - values[1:]
    mean = float(np.mean(steps))
    if not mean > 0:
        raise measure.MeasurementError("the tank's capacitance does not fall from the first code to the last")
    ratios = steps / mean
    return {"step_ff": mean * 1e15, "step_least_ratio": float(np.min(ratios)),
            "step_largest_ratio": float(np.max(ratios))}


def main():
    env = spice.signoff_env()
    vdd = env["vdd"]
    params = vco.cell_params(vco.reference_point(env, "bank", None, vdd))
    folder = Path(env["dir"]) / "bank"
    vco.write_setup(env, folder, None, vdd, params, lists={"bands": list(BANDS)})
    vco.clear(folder, "bank_*.txt")
    spice.run_file(DECK, folder)
    capacitance = tank_capacitance(folder)
    for band, value in sorted(capacitance.items()):
        print(f"c_tank_ff_{band} = {value * 1e15:.4f}")
    for name, value in step_figures(capacitance).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"bank bench failed: {error}", file=sys.stderr)
        sys.exit(1)
