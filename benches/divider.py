import sys
from pathlib import Path

import numpy as np

from benches import stimulus
from rimtank import measure, spice

RATIO = 16
STEPS_PER_CYCLE = 50
# runs of the sweep only count fb edges, and the solver's own error control still places the
# steps on the latches' edges, so a fixed step half as fine leaves each pass or fail as it was
SWEEP_STEPS_PER_CYCLE = 25

SETTLE = 4e-9
SETTLE_PERIODS = 2
COUNT_PERIODS = 8

NOMINAL_GHZ = 2.5
SWEEP_GHZ = (2.5, 2.75, 3.0, 3.25, 3.5, 4.0, 5.0, 6.0, 7.0, 8.0)
BISECT_STEPS = 3


def includes(env):
    return f".include {env['header']}\n.include {env['netlist']}\n"


def window(freq_hz):
    out_period = RATIO / freq_hz
    start = SETTLE + SETTLE_PERIODS * out_period
    return start, start + COUNT_PERIODS * out_period


def chain_deck(env, freq_hz, data_file, steps_per_cycle=STEPS_PER_CYCLE):
    vdd = env["vdd"]
    step = 1 / (freq_hz * steps_per_cycle)
    _, stop = window(freq_hz)
    stop += 0.5 * RATIO / freq_hz
    return f"""* divide-by-16 chain at {freq_hz / 1e9:.4g} GHz
{includes(env)}
{stimulus.tank(vdd, freq_hz)}
* supplies, one meter a block
Vdd vdd 0 {vdd}
Vdd_div2 vdd_div2 0 {vdd}
Vdd_c2c vdd_c2c 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* idiv from the bias cell at the corner, its other outputs into ground
Xbias 0 0 idiv_out 0 0 vdd_bias 0 bias
Vm_idiv idiv_out idiv 0

* chain, wire loads as in the core
Xdiv2 tankp tankn div2p div2n idiv vdd_div2 0 div2
Xc2c div2p div2n divclk divclkb vdd_c2c 0 c2c
Xdiv8 divclk fb vdd 0 div8
Xpfd ref fb up upb dn dnb vdd 0 pfd
Cw_div2p div2p 0 10f
Cw_div2n div2n 0 10f
Cw_divclk divclk 0 10f
Cw_fb fb 0 30f
Cw_up up 0 10f
Cw_upb upb 0 10f
Cw_dn dn 0 10f
Cw_dnb dnb 0 10f

* ref is held low, so dn stays set and fb drives the same gates every cycle.
* a ref switching at the fb rate stalled the solver (timestep too small) where its edges met those of fb.
Vref ref 0 0

* the latches are symmetric, so the master is started from one state as noise would.
* divclk is started low because the converter's symmetric operating point leaves it at mid-rail,
* where the dc solution of the tspc stages falls back to gmin stepping.
.ic v(xdiv2.mp)={vdd} v(xdiv2.mn)={vdd - 0.5:.3f} v(divclk)=0

.options method=trap
.tran {step:.4e} {stop:.4e} 0 {step:.4e}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata {data_file} v(fb) v(divclk) i(vdd_div2) i(vdd_c2c) i(vm_idiv)
.endc
.end
"""


def run_chain(env, freq_hz, steps_per_cycle=STEPS_PER_CYCLE):
    name = f"chain_{freq_hz / 1e6:.0f}mhz"
    data_file = Path(env["dir"]) / f"{name}.dat"
    spice.run(chain_deck(env, freq_hz, data_file.name, steps_per_cycle), name, env["dir"])
    return spice.read_wrdata(data_file)


def counting_window(data, freq_hz):
    time = spice.column(data, "time")
    start, stop = window(freq_hz)
    if time.size < 2:
        raise measure.MeasurementError(f"the run holds {time.size} time points")
    if time[0] > start or time[-1] < stop:
        raise measure.MeasurementError(
            f"the run spans {time[0]:.4g} to {time[-1]:.4g} s, short of the window {start:.4g} to {stop:.4g} s")
    return time, start, stop


def divides(env, freq_hz, data):
    time, start, stop = counting_window(data, freq_hz)
    edges = measure.crossings(time, spice.column(data, "v(fb)"), env["vdd"] / 2, "rise")
    counted = edges[(edges >= start) & (edges < stop)]
    return counted.size == COUNT_PERIODS


def block_currents(env, data):
    time, start, stop = counting_window(data, NOMINAL_GHZ * 1e9)
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError("fewer than two time points inside the counting window")
    time = time[inside]
    span = time[-1] - time[0]
    div2 = -np.trapezoid(spice.column(data, "i(vdd_div2)")[inside], time) / span
    c2c = -np.trapezoid(spice.column(data, "i(vdd_c2c)")[inside], time) / span
    return div2, c2c


def bias_current(data):
    """Mean idiv that the bias cell gives div2 over the counting window at the nominal frequency."""
    time, start, stop = counting_window(data, NOMINAL_GHZ * 1e9)
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError("fewer than two time points inside the counting window")
    return float(np.mean(spice.column(data, "i(vm_idiv)")[inside]))


def highest_frequency(env, nominal):
    passed = None
    failed = None
    for freq_ghz in SWEEP_GHZ:
        freq_hz = freq_ghz * 1e9
        data = nominal if freq_ghz == NOMINAL_GHZ else run_chain(env, freq_hz, SWEEP_STEPS_PER_CYCLE)
        if divides(env, freq_hz, data):
            passed = freq_hz
        else:
            failed = freq_hz
            break
    if passed is None:
        raise measure.MeasurementError(f"the chain does not divide by {RATIO} at {SWEEP_GHZ[0]} GHz")
    if failed is None:
        return passed

    for _ in range(BISECT_STEPS):
        middle = 0.5 * (passed + failed)
        if divides(env, middle, run_chain(env, middle, SWEEP_STEPS_PER_CYCLE)):
            passed = middle
        else:
            failed = middle
    return passed


def main():
    env = spice.signoff_env()
    nominal = run_chain(env, NOMINAL_GHZ * 1e9)
    if not divides(env, NOMINAL_GHZ * 1e9, nominal):
        raise measure.MeasurementError(f"the chain does not divide by {RATIO} at {NOMINAL_GHZ} GHz")
    div2_amps, c2c_amps = block_currents(env, nominal)
    idiv_amps = bias_current(nominal)
    f_max = highest_frequency(env, nominal)

    print(f"f_max_ghz = {f_max / 1e9:.4f}")
    print(f"div2_ma = {div2_amps * 1e3:.4f}")
    print(f"c2c_ma = {c2c_amps * 1e3:.4f}")
    print(f"idiv_ua = {idiv_amps * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
