import sys

import numpy as np

from benches import stimulus
from rimtank import measure, spice

RAMP = 1e-6
SETTLED = (28e-6, 30e-6)
PD_HIGH = 30e-6
PD_LOW = 35e-6
T_STOP = 41e-6
STEP = 10e-9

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
NOISE_FREQUENCY = 1e6

PTRIM_CODE = 16
BAND = 4

CORE_DEVICE = "@m.xbias.xmr19.msky130_fd_pr__nfet_01v8[id]"
# the sense diode carries a quarter of one ptat and one ctat leg
SENSE_SCALE = 4


def level(bit):
    return "vdd_load" if bit else "0"


def circuit(supply, pd, preset):
    """Bias and loop filter driving the real consumers.

    The tank nodes are tied to the consumer supply, so the oscillator never
    starts and the run can take long steps. The bias inputs of vco, div2 and
    both pumps see the same operating point as in the loop.
    """
    code = " ".join(level(bit) for bit in stimulus.bits(PTRIM_CODE, 5))
    band = " ".join(level(bit) for bit in stimulus.bits(BAND, 3))
    return f"""
Vbias vdd_bias 0 {supply}
Vlpf vdd_lpf 0 {supply}
Vload vdd_load 0 {supply}
Vpd pd 0 {pd}
Vpreset preset 0 {preset}

Xbias pd ivco idiv irefp irefi vdd_bias 0 bias
Xlpf vtp vti vb preset vdd_lpf 0 lpf

* meters
Vm_ivco ivco ivco_in 0
Vm_idiv idiv idiv_in 0
Vm_irefp irefp irefp_in 0
Vm_irefi irefi irefi_in 0

* consumers, pumps idle
Xvco vdd_load vdd_load vti vtp vb {band} ivco_in vdd_load 0 vco
Xdiv2 vdd_load vdd_load div2p div2n idiv_in vdd_load 0 div2
Xprop 0 vdd_load 0 vdd_load {code} 0 0 vdd_load vtp irefp_in vdd_load 0 cp_prop
Xint 0 vdd_load 0 vdd_load vdd_load vti irefi_in vdd_load 0 cp_int
Cdiv2p div2p 0 10f
Cdiv2n div2n 0 10f
"""


def ramp(env):
    """Supply ramp, settling, pd pulse and restart in one transient."""
    vdd = env["vdd"]
    supply = f"pwl(0 0 {RAMP:.3e} {vdd})"
    pd = f"pwl(0 0 {PD_HIGH:.3e} 0 {PD_HIGH + 1e-9:.4e} {vdd} {PD_LOW:.3e} {vdd} {PD_LOW + 1e-9:.4e} 0)"
    preset = f"pwl(0 0 {RAMP:.3e} {vdd} {PD_HIGH:.3e} {vdd} {PD_HIGH + 1e-9:.4e} 0)"
    vectors = " ".join(f"i(vm_{name})" for name in OUTPUTS)
    vectors += " core i(vbias) i(vlpf) v(vdd_bias) v(xlpf.vp0) v(xlpf.vi0) v(vb)"
    data = f"{env['dir']}/bias_ramp.txt"
    deck = f"""bias start-up from a supply ramp
{spice.header_lines(env)}
{circuit(supply, pd, preset)}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all {CORE_DEVICE}
* every node starts at zero with the supplies, so the run skips the
* operating point, in which the kit varactor overflows its cosh
tran {STEP:.3e} {T_STOP:.3e} 0 {STEP:.3e} uic
let core = {SENSE_SCALE} * {CORE_DEVICE}
wrdata {data} {vectors}
.endc
.end
"""
    spice.run(deck, "bias_ramp", env["dir"])
    return spice.read_wrdata(data)


def compliance(env):
    """Worst change of an output current over the compliance range, in percent."""
    vectors = " ".join(f"i(vm_{name})" for name in OUTPUTS)
    data = f"{env['dir']}/bias_compliance.txt"
    deck = f"""bias output compliance
{spice.header_lines(env)}
Vbias vdd_bias 0 'vdd'
Vout out 0 1
Xbias 0 ivco idiv irefp irefi vdd_bias 0 bias
Vm_ivco ivco out 0
Vm_idiv idiv out 0
Vm_irefp irefp out 0
Vm_irefi irefi out 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vout {COMPLIANCE[0]} {COMPLIANCE[-1]} 0.05
wrdata {data} {vectors}
.endc
.end
"""
    spice.run(deck, "bias_compliance", env["dir"])
    return compliance_spread(spice.read_wrdata(data))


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
    """Output noise of the vp0 buffer and of vb at 1 MHz, in nV/rtHz.

    The vco is left out because its varactor fails the operating point, and
    ivco and idiv are shorted to ground, which the noise at vp0 does not see.
    """
    code = " ".join(level(bit) for bit in stimulus.bits(PTRIM_CODE, 5))
    deck = f"""loop filter reference noise
{spice.header_lines(env)}
Vbias vdd_bias 0 'vdd'
Vload vdd_load 0 'vdd'
Vpd pd 0 0 ac 1
Xbias pd 0 0 irefp irefi vdd_bias 0 bias
Xlpf vtp vti vb 0 vdd_load 0 lpf
Xprop 0 vdd_load 0 vdd_load {code} 0 0 vdd_load vtp irefp vdd_load 0 cp_prop
Xint 0 vdd_load 0 vdd_load vdd_load vti irefi vdd_load 0 cp_int
.control
set num_threads=1
noise v(xlpf.vp0) Vpd lin 1 {NOISE_FREQUENCY:.3e} {NOISE_FREQUENCY:.3e}
let vp0_noise_nv = onoise_spectrum * 1e9
print vp0_noise_nv
noise v(vb) Vpd lin 1 {NOISE_FREQUENCY:.3e} {NOISE_FREQUENCY:.3e}
let vb_noise_nv = onoise_spectrum * 1e9
print vb_noise_nv
.endc
.end
"""
    return noise_figures(spice.run(deck, "lpf_noise", env["dir"]))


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
