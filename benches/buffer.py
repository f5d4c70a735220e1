import sys
from pathlib import Path

import numpy as np

from benches import stimulus
from rimtank import measure, spice

FREQUENCY = 2.5e9
STEPS_PER_CYCLE = 200
CYCLES = 30
MEASURED_CYCLES = 10


def deck(env, data_file):
    vdd = env["vdd"]
    period = 1 / FREQUENCY
    step = period / STEPS_PER_CYCLE
    return f"""* output converter at 2.5 GHz
.include {env['header']}
.include {env['netlist']}

{stimulus.tank(vdd, FREQUENCY)}
* supplies
Vdd vdd 0 {vdd}
Vdd_c2c vdd_c2c 0 {vdd}

Xc2c tankp tankn clk_out clk_outb vdd_c2c 0 c2c

* clk_out load: wire and the receiving inverter
Cw_clk_out clk_out 0 20f
Cw_clk_outb clk_outb 0 5f
XMload_n load clk_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMload_p load clk_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Cw_load load 0 5f

.options method=trap
.tran {step:.4e} {CYCLES * period:.4e} 0 {step:.4e}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata {data_file} v(clk_out) i(vdd_c2c)
.endc
.end
"""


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
    data_file = Path(env["dir"]) / "buffer.dat"
    spice.run(deck(env, data_file.name), "buffer", env["dir"])
    duty, power = output_figures(spice.read_wrdata(data_file), env["vdd"])

    print(f"duty_pct = {duty:.3f}")
    print(f"c2c_power_mw = {power:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"buffer: {error}", file=sys.stderr)
        sys.exit(1)
