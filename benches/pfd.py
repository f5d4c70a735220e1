import sys

import numpy as np

from benches import stimulus
from rimtank import measure, spice

REF_PERIOD = 6.4e-9
DIV_PERIOD = REF_PERIOD / 8
STEP = DIV_PERIOD / 100
RAMP = 1e-9
FIRST_EDGE = 2e-9
# widths repeat to 0.02 ps from the first cycle on, so two cycles settle and two are counted
SETTLE_CYCLES = 2
BLOCK_CYCLES = 2
LEADS = (0.0, 50e-12, -50e-12)
SCHEDULE = (0.0,) * SETTLE_CYCLES + tuple(lead for lead in LEADS for _ in range(BLOCK_CYCLES))
EDGE = 100e-12

CIRCUIT = """
.subckt c2c_driver in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.ends

Vdd vdd 0 pwl(0 0 {ramp} {{vdd}})
Vss vss 0 0

Vref refsrc 0 {ref_source}
Rref refsrc ref 50
Xrefbuf ref refo clk vdd vss refbuf
Cclk clk 0 20f

Vdiv divsrc 0 pulse(0 {{vdd}} 1.5n 50p 50p 350p 800p)
Rdiv divsrc divdrive 50
Xdriver divdrive divclk vdd vss c2c_driver
Xdiv8 divclk fb vdd vss div8
Clogic fb 0 10f

Xpfd refo fb up upb dn dnb vdd vss pfd
* wire to both pumps
Cw1 up 0 5f
Cw2 upb 0 5f
Cw3 dn 0 5f
Cw4 dnb 0 5f

* pump outputs held mid-window, since the filter is not in this bench
Xprop up upb dn dnb vss vss vss vss vdd vss vss vdd vtp iref_p vdd vss cp_prop
Vtp vtp 0 0.85
Xint up upb dn dnb vss vti iref_i vdd vss cp_int
Vti vti 0 0.85

* pump references from the bias cell, whose other outputs feed copies of the vco and div2 inputs
Xbias vss ivco idiv iref_p iref_i vdd vss bias
{ivco}
{idiv}
"""


def deck(env, title, ref_source, stop):
    circuit = CIRCUIT.format(ramp=RAMP, ref_source=ref_source,
                             ivco=stimulus.diode("ivco", "ivco", "nfet_01v8", 2, 0.5),
                             idiv=stimulus.diode("idiv", "idiv", "nfet_01v8", 8, 0.3, 4))
    return (f"* {title}\n{spice.header_lines(env)}{circuit}\n"
            f"* at the default reltol, ngspice stops with timestep too small on an edge of the 1.25 GHz source\n"
            f".options method=trap reltol=1e-4\n"
            f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}\n"
            f"wrdata {title}.dat v(ref) v(refo) v(fb) v(up) v(upb) v(dn) v(dnb)\n"
            f".endc\n.end\n")


def simulate(env, title, ref_source, stop):
    spice.run(deck(env, title, ref_source, stop), title, env["dir"])
    return spice.read_wrdata(f"{env['dir']}/{title}.dat")


def pulses(t, v, level):
    """(rise, fall) of every whole pulse above level."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    result = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            result.append((rise, later[0]))
    return result


def pulse_after(candidates, time, window):
    found = [pulse for pulse in candidates if 0 < pulse[0] - time < window]
    if len(found) != 1:
        raise measure.MeasurementError(f"{len(found)} pulses start within {window * 1e12:.0f} ps after {time * 1e9:.3f} ns")
    return found[0]


def first_after(edges, time):
    later = edges[edges > time]
    if later.size == 0:
        raise measure.MeasurementError(f"no edge after {time * 1e9:.3f} ns")
    return later[0]


def nearest(edges, time):
    if edges.size == 0:
        raise measure.MeasurementError("no edges")
    return edges[np.argmin(np.abs(edges - time))]


def alignment(data, level, cycles):
    """refbuf delay and the fb edges of the counted cycles, from the run with a plain ref clock."""
    time = spice.column(data, "time")
    refo_edges = measure.crossings(time, spice.column(data, "v(refo)"), level, "rise")
    fb_edges = measure.crossings(time, spice.column(data, "v(fb)"), level, "rise")

    starts = FIRST_EDGE + REF_PERIOD * np.arange(cycles + 1)
    late = starts[SETTLE_CYCLES:]
    refo_late = np.array([first_after(refo_edges, start) for start in late])
    delay = float(np.median(refo_late - late))

    fb_edges = fb_edges[fb_edges > FIRST_EDGE + REF_PERIOD]
    if fb_edges.size < cycles:
        raise measure.MeasurementError(f"only {fb_edges.size} fb edges for {cycles} cycles")
    return delay, fb_edges[:cycles]


def ref_pwl(fb_edges, schedule, delay, vdd):
    """ref source whose refo edge leads each fb edge by the lead of its cycle."""
    if len(fb_edges) != len(schedule):
        raise measure.MeasurementError(f"{len(fb_edges)} fb edges for {len(schedule)} cycles")
    points = [(0.0, 0.0)]
    for fb_edge, lead in zip(fb_edges, schedule):
        rise = fb_edge - lead - delay
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + REF_PERIOD / 2, vdd), (rise + REF_PERIOD / 2 + EDGE, 0.0)]
    if points[1][0] <= 0:
        raise measure.MeasurementError("first fb edge too early to place a ref edge before it")
    return "pwl(" + " ".join(f"{time:.6e} {value:.4g}" for time, value in points) + ")"


def widths(time, data, fb_edges, schedule, level):
    """up, dn and overlap widths of each counted cycle, by lead of ref over fb."""
    if len(fb_edges) != len(schedule):
        raise measure.MeasurementError(f"{len(fb_edges)} fb edges for {len(schedule)} cycles")
    refo_edges = measure.crossings(time, spice.column(data, "v(refo)"), level, "rise")
    up = pulses(time, spice.column(data, "v(up)"), level)
    dn = pulses(time, spice.column(data, "v(dn)"), level)

    results = {lead: {"up": [], "dn": [], "both": []} for lead in LEADS}
    for index, (fb_edge, lead) in enumerate(zip(fb_edges, schedule)):
        if index < SETTLE_CYCLES:
            continue
        refo_edge = nearest(refo_edges, fb_edge)
        if abs((fb_edge - refo_edge) - lead) > 2e-12:
            raise measure.MeasurementError(f"ref leads fb by {(fb_edge - refo_edge) * 1e12:.1f} ps, not {lead * 1e12:.0f} ps")
        up_pulse = pulse_after(up, refo_edge, 1e-9)
        dn_pulse = pulse_after(dn, fb_edge, 1e-9)
        results[lead]["up"].append(up_pulse[1] - up_pulse[0])
        results[lead]["dn"].append(dn_pulse[1] - dn_pulse[0])
        results[lead]["both"].append(min(up_pulse[1], dn_pulse[1]) - max(up_pulse[0], dn_pulse[0]))
    return results


def figures(results):
    """Reset pulse at zero offset and the widened up and dn pulses, in ps."""
    for lead in LEADS:
        if not all(results[lead].values()):
            raise measure.MeasurementError(f"no counted cycle at {lead * 1e12:.0f} ps")
    if min(results[0.0]["both"]) <= 0:
        raise measure.MeasurementError("up and dn not high together at zero offset")
    return {
        "reset_ps": np.mean(results[0.0]["both"]) * 1e12,
        "up_ps_at_50": np.mean(results[50e-12]["up"]) * 1e12,
        "dn_ps_at_50": np.mean(results[-50e-12]["dn"]) * 1e12,
    }


def main():
    env = spice.signoff_env()
    vdd = env["vdd"]
    level = vdd / 2
    cycles = len(SCHEDULE)
    stop = FIRST_EDGE + (cycles + 1) * REF_PERIOD

    # find where fb lands and how long refbuf takes
    width = REF_PERIOD / 2 - EDGE
    source = f"pulse(0 {{vdd}} {FIRST_EDGE:.4g} {EDGE:.4g} {EDGE:.4g} {width:.4g} {REF_PERIOD:.4g})"
    delay, fb_edges = alignment(simulate(env, "pfd_align", source, stop), level, cycles)

    # place each ref edge against its fb edge
    data = simulate(env, "pfd_offsets", ref_pwl(fb_edges, SCHEDULE, delay, vdd), fb_edges[-1] + REF_PERIOD / 2)

    results = widths(spice.column(data, "time"), data, fb_edges, SCHEDULE, level)
    for name, value in figures(results).items():
        print(f"{name} = {value:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"pfd bench: {error}", file=sys.stderr)
        sys.exit(1)
