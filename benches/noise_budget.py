"""Integrated jitter, 10 kHz to 20 MHz, from the noise budget at one corner (an estimate).

The oscillator's own phase noise comes from the phase-noise bench's decks, the pumps,
the Vp0 buffer and R from noise_sources.sp, and the reference path from the kT/C
noise of its switching nodes. Run by hand with `make noise-budget CORNER=slow`; the
model bench builds its loop from its own fits and calls rimtank.noise.budget itself.
"""

import math
import sys
from pathlib import Path

from benches import phasenoise
from rimtank import measure, noise, spice

# loop after trim, from the architecture's loop table: Kvp R Ip = 2 pi N fc, fz = fc / 6
CROSSOVER = 2.2e6
ZERO_RATIO = 6.0
C1 = 20e-12
C3 = 1e-12
PUMP_UNIT = 15.625e-6
VTP_LOAD = 0.65e-12

# both pumps run for the PFD's reset in every reference period (pfd bench, slow)
ON_TIME = 192e-12

# reference path: refbuf (2), PFD input, div2 and its converter (2), div8 (3)
EDGES = 8
EDGE_CAPACITANCE = 10e-15
EDGE_SLEW = 0.8 * 1.71 / 61e-12


def design_loop(kvp, kvi, resistance, n=16, f_ref=156.25e6):
    """The trimmed loop for measured gains and R: pump currents from the trim target."""
    target = 2.0 * math.pi * n * CROSSOVER
    ip = target / (kvp * resistance)
    omega_c = target / n
    ii = C1 * omega_c / ZERO_RATIO * target / kvi
    return noise.Loop(kvp=kvp, kvi=kvi, r=resistance, ip=ip, ii=ii, c1=C1, cp=C3 + VTP_LOAD, n=n, f_ref=f_ref)


def main():
    env = spice.signoff_env()
    oscillator, core = phasenoise.oscillator_source(env)
    kvp, kvi = core["gains"]["vtp"], core["gains"]["vti"]

    # pumps at the code that the trim would choose with the R measured here
    code = None
    sources, resistance = None, None
    for _ in range(2):
        loop_code = 16 if code is None else code
        sources, resistance = noise.measure_sources(env, Path(env["dir"]) / "sources", loop_code, VTP_LOAD, ON_TIME)
        loop = design_loop(kvp, kvi, resistance)
        code = min(31, max(1, round(loop.ip / PUMP_UNIT)))
        if code == loop_code:
            break

    sigma = noise.switching_jitter(EDGE_CAPACITANCE, EDGE_SLEW, env["temp"])
    sources["oscillator"] = oscillator
    sources["reference path"] = ("reference", noise.reference_density([sigma] * EDGES, loop.f_ref))
    total, table = noise.budget(loop, sources)

    lines = ["| Source | Jitter (fs rms) |", "|---|---|"]
    lines += [f"| {name} | {value * 1e15:.1f} |" for name, value in sorted(table.items(), key=lambda item: -item[1])]
    lines.append(f"| all | {total * 1e15:.1f} |")
    (Path(env["dir"]) / "jitter_budget.md").write_text("\n".join(lines) + "\n")

    print("jitter figures are estimates from the noise budget (no periodic noise analysis)")
    figures = {
        "jitter_ps": total * 1e12,
        "kvp_mhz_per_v": kvp / 1e6,
        "kvi_mhz_per_v": kvi / 1e6,
        "r_kohm": resistance / 1e3,
        "ip_ua": loop.ip * 1e6,
        "ii_ua": loop.ii * 1e6,
        "bw_mhz": noise.bandwidth(loop) / 1e6,
    }
    for name, value in table.items():
        figures["jitter_" + name.replace(" ", "_").lower() + "_fs"] = value * 1e15
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        sys.exit(1)
