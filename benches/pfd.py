import sys
from pathlib import Path

import numpy as np

from benches import pump
from rimtank import measure, spice

DECK = Path(__file__).resolve().parent / "pfd.sp"

REF_PERIOD = 6.4e-9
FIRST_EDGE = 2e-9
# widths repeat to 0.02 ps from the first cycle on, so two cycles settle and two are counted
SETTLE_CYCLES = 2
BLOCK_CYCLES = 2
LEADS = (0.0, 50e-12, -50e-12)
SCHEDULE = (0.0,) * SETTLE_CYCLES + tuple(lead for lead in LEADS for _ in range(BLOCK_CYCLES))
EDGE = 100e-12


def simulate(env, stage, ref_source, stop, outputs):
    """Run the deck on one ref source and keep its data as STAGE.txt in the run folder.

    outputs: the pump output levels, {"vtp": Vp0, "vti": the lock vti}.
    """
    folder = Path(env["dir"])
    # both stages write pfd.txt, so the last one's is removed before a run that might write none
    data = folder / "pfd.txt"
    data.unlink(missing_ok=True)
    levels = f".param vtp_level={outputs['vtp']:.4f} vti_level={outputs['vti']:.4f}\n"
    spice.run_with_setup(DECK, f"{spice.header_lines(env)}.param stop={stop:.4g}\n{levels}Vref refsrc 0 {ref_source}\n",
                         folder, stage)
    result = spice.read_wrdata(data)
    data.replace(folder / f"{stage}.txt")
    return result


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

    # the pump outputs where the loop holds them, from the pump bench's oscillator deck
    folder = Path(env["dir"])
    *_, references, lock = pump.oscillator_figures(env, folder, "pump")
    outputs = {"vtp": references["vp0"], "vti": lock}

    # find where fb lands and how long refbuf takes
    width = REF_PERIOD / 2 - EDGE
    source = f"pulse(0 {{vdd}} {FIRST_EDGE:.4g} {EDGE:.4g} {EDGE:.4g} {width:.4g} {REF_PERIOD:.4g})"
    delay, fb_edges = alignment(simulate(env, "pfd_align", source, stop, outputs), level, cycles)

    # place each ref edge against its fb edge
    data = simulate(env, "pfd_offsets", ref_pwl(fb_edges, SCHEDULE, delay, vdd), fb_edges[-1] + REF_PERIOD / 2,
                    outputs)

    results = widths(spice.column(data, "time"), data, fb_edges, SCHEDULE, level)
    for name, value in figures(results).items():
        print(f"{name} = {value:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"pfd bench: {error}", file=sys.stderr)
        sys.exit(1)
