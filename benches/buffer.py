import sys
from pathlib import Path

import numpy as np

from benches import drive
from rimtank import measure, spice

BENCHES = Path(__file__).resolve().parent
DECK = BENCHES / "buffer.sp"

MEASURED_CYCLES = 10


def output_figures(data, vdd):
    """Duty cycle in percent and converter power in mW over the last whole cycles."""
    time = spice.column(data, "time")
    clock = spice.column(data, "v(clk_out)")
    supply = spice.column(data, "i(vdd_c2c)")
    level = vdd / 2

    rises = measure.crossings(time, clock, level, "rise")
    if rises.size < MEASURED_CYCLES + 1:
        raise measure.MeasurementError(f"only {rises.size} rising edges on clk_out")
    start, stop = rises[-MEASURED_CYCLES - 1], rises[-1]
    duty = measure.duty_cycle(time, clock, level, start)

    inside = (time >= start) & (time <= stop)
    current = -np.trapezoid(supply[inside], time[inside]) / (stop - start)
    return duty, current * vdd * 1e3


def main():
    env = spice.signoff_env()
    workdir = Path(env["dir"])
    swing = drive.oscillator_swing(env)
    (workdir / "buffer_corner.spice").write_text(drive.corner_file(env, swing))
    spice.run(DECK.read_text(), "buffer", workdir)
    duty, power = output_figures(spice.read_wrdata(workdir / "buffer.txt"), env["vdd"])

    print(f"duty_pct = {duty:.3f}")
    print(f"c2c_power_mw = {power:.4f}")
    print(f"swing_v = {swing:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"buffer: {error}", file=sys.stderr)
        sys.exit(1)
