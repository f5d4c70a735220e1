import sys
from pathlib import Path

import numpy as np

from rimtank import measure, spice

BENCHES = Path(__file__).resolve().parent

# times in the ramp deck's transient
SETTLED = (28e-6, 30e-6)
PD_HIGH = 30e-6
PD_LOW = 35e-6
T_STOP = 41e-6

OUTPUTS = ("ivco", "idiv", "irefp", "irefi")
NOMINAL_UA = {"ivco": 100.0, "idiv": 100.0, "irefp": 25.0, "irefi": 25.0}

# an output has started once it stays within this share of its settled value
START_TOLERANCE = 0.05
# supply current left in the bias cell with pd high
OFF_LIMIT_UA = 1.0
COMPLIANCE = (0.6, 1.0, 1.4)
SWEEP_TOLERANCE = 1e-6
# an output outside this share of its nominal current is dead or runaway
LIVE_RANGE = (0.25, 3.0)


def run_deck(env, name):
    """Run one deck of benches/ in the run folder with the corner's include, and return its log."""
    folder = Path(env["dir"])
    (folder / "bias_corner.spice").write_text(spice.header_lines(env))
    return spice.run_file(BENCHES / f"{name}.sp", folder)


def ramp(env):
    run_deck(env, "bias_ramp")
    return spice.read_wrdata(Path(env["dir"]) / "bias_ramp.txt")


def compliance(env):
    """Worst change of an output current over the compliance range, in percent."""
    run_deck(env, "bias_compliance")
    return compliance_spread(spice.read_wrdata(Path(env["dir"]) / "bias_compliance.txt"))


def compliance_spread(sweep):
    """Worst change of an output current over the compliance points, in percent of its middle value."""
    voltage = spice.column(sweep, "v-sweep")
    if voltage.size < 2 or np.any(np.diff(voltage) <= 0):
        raise spice.SimulationError("the compliance sweep does not rise")
    # np.interp holds the end values outside the sweep, which would read as a flat current
    if voltage[0] > COMPLIANCE[0] + SWEEP_TOLERANCE or voltage[-1] < COMPLIANCE[-1] - SWEEP_TOLERANCE:
        raise spice.SimulationError(
            f"the compliance sweep covers {voltage[0]:.3g} to {voltage[-1]:.3g} V, "
            f"not {COMPLIANCE[0]} to {COMPLIANCE[-1]} V")

    worst = 0.0
    for name in OUTPUTS:
        current = np.interp(COMPLIANCE, voltage, spice.column(sweep, f"i(vm_{name})"))
        middle = current[1] * 1e6
        if not middle > LIVE_RANGE[0] * NOMINAL_UA[name]:
            raise spice.SimulationError(f"{name} carries only {middle:.3g} uA at {COMPLIANCE[1]} V")
        worst = max(worst, 100.0 * (current.max() - current.min()) / current[1])
    return worst


def noise(env):
    """Output noise of the vp0 buffer and of vb at 1 MHz, in nV/rtHz."""
    return noise_figures(run_deck(env, "bias_noise"))


def noise_figures(log):
    """vp0 and vb noise in nV/rtHz from the printed lines of the noise run."""
    values = spice.measures(log)
    missing = [name for name in ("vp0_noise_nv", "vb_noise_nv") if name not in values]
    if missing:
        raise spice.SimulationError("noise run lacks " + ", ".join(missing))
    return values["vp0_noise_nv"], values["vb_noise_nv"]


def window_mean(t, values, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise spice.SimulationError(f"too few points between {start} and {stop}")
    return float(np.mean(values[inside]))


def figures(data):
    t = spice.column(data, "time")
    vdd = spice.column(data, "v(vdd_bias)")
    values = {
        "iref_ua": window_mean(t, spice.column(data, "core"), *SETTLED) * 1e6,
    }
    for name in OUTPUTS:
        values[f"{name}_ua"] = window_mean(t, spice.column(data, f"i(vm_{name})"), *SETTLED) * 1e6
    values["bias_power_mw"] = window_mean(t, -spice.column(data, "i(vbias)") * vdd, *SETTLED) * 1e3
    values["lpf_power_mw"] = window_mean(t, -spice.column(data, "i(vlpf)") * vdd, T_STOP - 1e-6, T_STOP) * 1e3
    values["vp0_v"] = window_mean(t, spice.column(data, "v(xlpf.vp0)"), *SETTLED)
    values["vi0_v"] = window_mean(t, spice.column(data, "v(xlpf.vi0)"), *SETTLED)
    values["vb_v"] = window_mean(t, spice.column(data, "v(vb)"), *SETTLED)
    return values


def startup_checks(data, settled):
    """Start-up time after the ramp, current left in power down, restart."""
    t = spice.column(data, "time")
    failures = []
    startup = 0.0
    for name in OUTPUTS:
        current = spice.column(data, f"i(vm_{name})") * 1e6
        target = settled[f"{name}_ua"]
        if not LIVE_RANGE[0] * NOMINAL_UA[name] < target < LIVE_RANGE[1] * NOMINAL_UA[name]:
            failures.append(f"{name} settles at {target:.2f} uA, far from {NOMINAL_UA[name]} uA")
            continue

        before_pd = t < PD_HIGH
        inside = np.abs(current - target) <= START_TOLERANCE * target
        outside = np.nonzero(before_pd & ~inside)[0]
        if outside.size:
            startup = max(startup, t[outside[-1] + 1])

        # a mean, because div2 may run free on idiv after the restart
        restarted = window_mean(t, current, T_STOP - 1e-6, T_STOP)
        if abs(restarted - target) > START_TOLERANCE * target:
            failures.append(f"{name} did not restart after pd: {restarted:.2f} uA against {target:.2f} uA")

    if startup > SETTLED[0]:
        failures.append(f"outputs took {startup * 1e6:.2f} us to start")

    off = -window_mean(t, spice.column(data, "i(vbias)"), PD_LOW - 0.3e-6, PD_LOW) * 1e6
    if off > OFF_LIMIT_UA:
        failures.append(f"bias draws {off:.3f} uA with pd high")
    return startup, off, failures


def main():
    env = spice.signoff_env()
    data = ramp(env)
    settled = figures(data)
    startup, pd_supply, failures = startup_checks(data, settled)
    compliance_pct = compliance(env)
    vp0_noise, vb_noise = noise(env)

    for name, value in settled.items():
        print(f"{name} = {value:.4g}")
    print(f"startup_us = {startup * 1e6:.3g}")
    print(f"pd_supply_ua = {pd_supply:.3g}")
    print(f"compliance_pct = {compliance_pct:.3g}")
    print(f"vp0_noise_nv = {vp0_noise:.3g}")
    print(f"vb_noise_nv = {vb_noise:.3g}")

    for failure in failures:
        print(f"bias: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"bias: {error}", file=sys.stderr)
        sys.exit(1)
