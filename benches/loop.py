import argparse
import os
import sys
from pathlib import Path

import numpy as np

from benches import stimulus
from rimtank import measure, spice

CELLS = ("vco", "div2", "c2c", "div8", "refbuf", "pfd", "cp_prop", "cp_int", "lpf", "bias")
REF_PERIOD = 6.4e-9
PHASE_STEP = 500e-12
ENABLE_TIME = 40e-9
PRERUN_DELAY = 1e-9
LOCK_RUN = 3e-6
MAX_STEP = 8e-12
PTRIM = 16
RESIDUAL_LIMIT = 20e-12
# tanh(k sin) passes 10% to 90% of its swing in 2.2/k radians: 100 ps at 156.25 MHz
EDGE_SHARPNESS = 22.4

BEHAVIOURAL_VCO = {"f_center": 2.5e9, "kvi": 65e6, "kvp": 245e6, "band_step": 41e6}


def strip_subcircuits(netlist_text, names):
    """The netlist without the subcircuits that behavioural blocks replace."""
    kept, skipping = [], None
    for line in netlist_text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            if skipping:
                raise spice.SimulationError(f"subcircuit {skipping} has no .ends before {words[1]}")
            if words[1].lower() in names:
                skipping = words[1]
        if not skipping:
            kept.append(line)
        if skipping and keyword == ".ends":
            skipping = None
    if skipping:
        raise spice.SimulationError(f"subcircuit {skipping} has no .ends")
    return "\n".join(kept) + "\n"


def model_includes(env, behavioural, workdir):
    root = Path(env["root"])
    lines = []
    if env.get("header"):
        lines.append(f".include {env['header']}")
        netlist = Path(env["netlist"]).read_text()
        if behavioural:
            netlist = strip_subcircuits(netlist, behavioural)
        cells = workdir / "cells.spice"
        cells.write_text(netlist)
        lines.append(f".include {cells}")
    else:
        lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
        lines += [f".lib {lib} {env['process']}", f".temp {env['temp']}", f".param vdd={env['vdd']}"]
    if behavioural:
        lines.append(f".include {root / 'spice/behavioural/digital.spice'}")
        lines += [f".include {root / 'spice/behavioural' / (cell + '.spice')}" for cell in sorted(behavioural)]
    lines.append(f".include {root / 'spice/coil.spice'}")
    lines.append(f".include {root / 'spice/pll_core.spice'}")
    return "\n".join(lines)


def loop_deck(includes, preset, ref_delay, t_stop, data_file):
    """The whole loop from preset codes, pumps enabled at ENABLE_TIME."""
    band_bits = stimulus.bits(preset["band"], 3)
    trim_bits = stimulus.bits(preset["ptrim"], 5)
    on = ENABLE_TIME
    controls = [f"Vb{index} b{index} 0 {{{bit}*vdd}}" for index, bit in enumerate(band_bits)]
    controls += [f"Vp{index} p{index} 0 {{{bit}*vdd}}" for index, bit in enumerate(trim_bits)]
    return f"""rimtank loop from preset codes
{includes}

* supplies
Vdd vdd 0 {{vdd}}
Vss vss 0 0

* reference through the source impedance of an on-die clock net
* smooth 100 ps edges, because the breakpoints of a pulse source stalled the time step
Bref ref_source 0 V={{0.5*vdd*(1 + tanh({EDGE_SHARPNESS}*sin(2*pi*(time - {ref_delay:.6e})/{REF_PERIOD:.6e})))}}
Rref ref_source ref 50

* start-up kick into one side of the tank, standing in for noise
Ikick 0 xcore.outp pwl(0 0 20p 500u 120p 500u 140p 0)

Xcore ref clk_out clk fb b0 b1 b2 p0 p1 p2 p3 p4 hold preset force_up force_dn cp_en pd vdd vss pll_core

* loads: logic clock and feedback, output clock tree input
Cclk clk 0 20f
Cfb_logic fb 0 10f
Cout clk_out 0 20f
XMoutn out_load clk_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoutp out_load clk_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* codes and loop controls
{chr(10).join(controls)}
Vforce_up force_up 0 0
Vforce_dn force_dn 0 0
Vpreset preset 0 0
Vpd pd 0 0
Vcp_en cp_en 0 pwl(0 0 {on:.6e} 0 {on + 100e-12:.6e} {{vdd}})
Vhold hold 0 pwl(0 {{vdd}} {on:.6e} {{vdd}} {on + 100e-12:.6e} 0)

.ic v(xcore.vti)={preset['vti']:.4f} v(xcore.vtp)=0.85
* without a guess for vb the operating point's first steps overflow the varactor model
.nodeset v(xcore.vb)=1.15
.options method=trap
.tran {MAX_STEP:.3e} {t_stop:.6e} 0 {MAX_STEP:.3e}

.control
set num_threads=1
save v(xcore.refo) v(fb) v(xcore.vti) v(xcore.vtp) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata {data_file} v(xcore.refo) v(fb) v(xcore.vti) v(xcore.vtp) i(vdd)
.endc
.end
"""


def edges(data, vdd):
    time = spice.column(data, "time")
    ref = measure.crossings(time, spice.column(data, "v(xcore.refo)"), vdd / 2, "rise")
    fb = measure.crossings(time, spice.column(data, "v(fb)"), vdd / 2, "rise")
    return ref, fb


def buffer_delay(refo, source_delay):
    """Delay from the reference source's edges to refo, the PFD's input."""
    if refo.size < 2:
        raise measure.MeasurementError("the reference buffer gave fewer than two edges")
    lags = (refo - source_delay) % REF_PERIOD
    # spread about the first lag, so a delay near a whole period does not wrap
    spread = (lags - lags[0] + REF_PERIOD / 2) % REF_PERIOD - REF_PERIOD / 2
    if np.ptp(spread) > 0.05 * REF_PERIOD:
        raise measure.MeasurementError("the reference buffer's delay is not steady")
    return float((lags[0] + np.median(spread)) % REF_PERIOD)


def reference_delay(fb, refbuf_delay):
    """Delay of the reference source that puts fb PHASE_STEP behind refo at the first edge after the enable.

    fb edges of the open-loop prerun are carried forward at their own period, so the
    oscillator's offset from 2.5 GHz does not add to the step.
    """
    if fb.size < 2:
        raise measure.MeasurementError("the divider gave fewer than two edges before the enable")
    period = fb[-1] - fb[-2]
    if abs(period - REF_PERIOD) > 0.1 * REF_PERIOD:
        raise measure.MeasurementError(f"the divider's period is {period * 1e9:.3f} ns before the enable")
    cycles = np.floor((ENABLE_TIME + PHASE_STEP - fb[-1]) / period) + 1
    first_refo = fb[-1] + cycles * period - PHASE_STEP
    return (first_refo - refbuf_delay) % REF_PERIOD


def behavioural_preset(band=4):
    """Band and vti for 2.5 GHz on the behavioural oscillator's own equation."""
    vco = BEHAVIOURAL_VCO
    offset = vco["band_step"] * (band - 3.5) + vco["f_center"] - 2.5e9
    return {"band": band, "vti": 0.85 - offset / vco["kvi"], "ptrim": PTRIM}


def transistor_preset(env):
    from benches import vco

    table = vco.sweep(env)
    band, vti = vco.pick(table, 2.5e9)
    return {"band": int(band), "vti": float(vti), "ptrim": PTRIM}


def run_loop(env, behavioural, workdir, lock_run=LOCK_RUN):
    includes = model_includes(env, behavioural, workdir)
    if "vco" in behavioural:
        preset = behavioural_preset()
    else:
        preset = transistor_preset(env)
    vdd = env["vdd"]

    # open-loop run up to the enable to place the reference edge
    spice.run(loop_deck(includes, preset, PRERUN_DELAY, ENABLE_TIME, "prerun.dat"), "prerun", workdir)
    refo, fb = edges(spice.read_wrdata(workdir / "prerun.dat"), vdd)
    ref_delay = reference_delay(fb, buffer_delay(refo, PRERUN_DELAY))

    spice.run(loop_deck(includes, preset, ref_delay, ENABLE_TIME + lock_run, "loop.dat"), "loop", workdir)
    data = spice.read_wrdata(workdir / "loop.dat")
    ref, fb = edges(data, vdd)
    ref = ref[ref > ENABLE_TIME]
    errors = measure.phase_errors(ref, fb)
    residual = measure.residual(ref, fb, 10)

    outside = np.nonzero(np.abs(errors) >= RESIDUAL_LIMIT)[0]
    time = spice.column(data, "time")
    last = time >= time[-1] - 200e-9
    supply = -np.trapezoid(spice.column(data, "i(vdd)")[last], time[last]) / (time[last][-1] - time[last][0])

    figures = {
        "residual_ps": residual * 1e12,
        "power_mw": supply * vdd * 1e3,
        "first_error_ps": errors[0] * 1e12,
        "band": preset["band"],
        "ptrim": preset["ptrim"],
        "vti_start_v": preset["vti"],
        "vti_end_v": float(spice.column(data, "v(xcore.vti)")[-1]),
        "vtp_end_v": float(spice.column(data, "v(xcore.vtp)")[-1]),
    }
    # a loop whose last error is still outside the limit has not settled
    if outside.size == 0 or outside[-1] + 1 < errors.size:
        settled = ref[outside[-1] + 1] if outside.size else ref[0]
        figures["settle_us"] = (settled - ENABLE_TIME) * 1e6
    np.savetxt(workdir / "phase_error.txt", np.column_stack([ref, errors]), header="time error")
    return figures


def main():
    parser = argparse.ArgumentParser(description="closed loop from preset codes")
    parser.add_argument("--behavioural", default=os.environ.get("RIMTANK_BEHAVIOURAL", ""),
                        help="comma-separated cells to replace by their behavioural models, or all")
    parser.add_argument("--corner", help="run outside signoff at this process (behavioural blocks only)")
    parser.add_argument("--workdir", default="build/loop")
    parser.add_argument("--lock-run", type=float, default=LOCK_RUN, help="seconds of closed loop")
    args = parser.parse_args()

    behavioural = set(CELLS) if args.behavioural == "all" else {c for c in args.behavioural.split(",") if c}
    unknown = behavioural - set(CELLS)
    if unknown:
        parser.error("unknown cells: " + ", ".join(sorted(unknown)))

    if args.corner:
        if behavioural != set(CELLS):
            parser.error("outside signoff every block must be behavioural")
        corners = {"tt": (1.8, 27.0), "ss": (1.71, 125.0), "ff": (1.89, -40.0)}
        vdd, temp = corners[args.corner]
        env = {"root": os.getcwd(), "process": args.corner, "vdd": vdd, "temp": temp}
        workdir = Path(args.workdir)
    else:
        env = spice.signoff_env()
        workdir = Path(env["dir"])
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        figures = run_loop(env, behavioural, workdir, args.lock_run)
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
