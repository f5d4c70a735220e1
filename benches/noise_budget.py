"""Integrated jitter, 10 kHz to 20 MHz, from the noise budget at one corner (an estimate).

The oscillator's own phase noise comes from the phase-noise bench's decks, the pumps,
the Vp0 buffer and R from noise_sources.sp, and the reference path from the kT/C
noise of its switching nodes. White noise on vdd, through the supply pushing that the
oscillator bench's decks measure here, is a line of its own and stays out of the total.
Run by hand with `make noise-budget CORNER=slow`; the model bench builds its loop from
its own fits and calls rimtank.noise.budget itself.
"""

import math
import sys
from pathlib import Path

from benches import model, phasenoise, vco
from rimtank import measure, noise, spice
from rimtank.loop import Gate, Loop, bandwidth_hz, phase_margin_deg

# loop after trim: the trim target Kvp R Ip = 2 pi N fc, the lpf and cp_int cells' design
# values, and the varactors' loads on vtp and vti as the model takes them nominally
CROSSOVER = 2.2e6
C1 = 23e-12
C3 = 3e-12
VTP_LOAD = 0.9e-12
VTI_LOAD = 1.5e-12
INTEGRAL_CURRENT = 80e-6
PUMP_UNIT = 15.625e-6
CODES = (1, 31)

# both pumps run for the PFD's reset in every reference period: the pfd cell's delayed reset
# lasts 360 to 620 ps over the corners, the long end at slow
ON_TIME = 620e-12

# reference path: refbuf (2), PFD input, div2 and its converter (2), div8 (3)
EDGES = 8
EDGE_CAPACITANCE = 10e-15
EDGE_SLEW = 0.8 * 1.71 / 61e-12


def trimmed_code(kvp, resistance, n=16):
    """Proportional code whose Kvp R Ip lies nearest the trim target."""
    target = 2.0 * math.pi * n * CROSSOVER
    return min(CODES[1], max(CODES[0], round(target / (kvp * resistance * PUMP_UNIT))))


def trimmed_loop(kvp, kvi, resistance, code, n=16, f_ref=156.25e6):
    """The loop at the trimmed code, pump charge gains taken as their DC currents, gate networks as the model's nominal."""
    values = model.varactor_parameters(dict(model.NOMINAL, cvti=VTI_LOAD, cvtp=VTP_LOAD))
    gates = {port: Gate(coupling=values[f"cc_{port}"], varactor=values[f"cv_{port}"], conductance=values[f"gb_{port}"])
             for port in model.CONTROL_PORTS}
    return Loop(kvp=kvp, kvi=kvi, r=resistance, ip=code * PUMP_UNIT, ii=INTEGRAL_CURRENT,
                c1=C1 + VTI_LOAD, cp=C3 + VTP_LOAD, n=n, f_ref=f_ref, gate_p=gates["vtp"], gate_i=gates["vti"])


def main():
    env = spice.signoff_env()
    oscillator, core = phasenoise.oscillator_source(env)
    kvp, kvi = core["gains"]["vtp"], core["gains"]["vti"]

    # R does not depend on the code, so a first run at the preset code finds the trimmed one
    workdir = Path(env["dir"]) / "sources"
    sources, resistance = noise.measure_sources(env, workdir, 16, VTP_LOAD, ON_TIME)
    code = trimmed_code(kvp, resistance)
    if code != 16:
        sources, resistance = noise.measure_sources(env, workdir, code, VTP_LOAD, ON_TIME)
    loop = trimmed_loop(kvp, kvi, resistance, code)

    sigma = noise.switching_jitter(EDGE_CAPACITANCE, EDGE_SLEW, env["temp"])
    sources["oscillator"] = oscillator
    sources["reference path"] = ("reference", noise.reference_density([sigma] * EDGES, loop.f_ref))
    total, table = noise.budget(loop, sources)

    supply_env = dict(env, dir=str(Path(env["dir"]) / "supply"))
    pushing = vco.supply_pushing(supply_env)
    supply, _ = noise.budget(loop, {"supply": noise.supply_source(pushing, vco.gate_corner_hz(supply_env))})

    lines = ["| Source | Jitter (fs rms) |", "|---|---|"]
    lines += [f"| {name} | {value * 1e15:.1f} |" for name, value in sorted(table.items(), key=lambda item: -item[1])]
    lines.append(f"| all | {total * 1e15:.1f} |")
    lines.append(f"| supply, {noise.SUPPLY_DENSITY ** 0.5 * 1e9:.0f} nV/rtHz on vdd, not in all | {supply * 1e15:.1f} |")
    (Path(env["dir"]) / "jitter_budget.md").write_text("\n".join(lines) + "\n")

    print("jitter figures are estimates from the noise budget (no periodic noise analysis)")
    figures = {
        "jitter_ps": total * 1e12,
        "kvp_mhz_per_v": kvp / 1e6,
        "kvi_mhz_per_v": kvi / 1e6,
        "r_kohm": resistance / 1e3,
        "ptrim": code,
        "ip_ua": loop.ip * 1e6,
        "ii_ua": loop.ii * 1e6,
        "bw_mhz": bandwidth_hz(loop) / 1e6,
        "pm_deg": phase_margin_deg(loop),
    }
    for name, value in table.items():
        figures["jitter_" + name.replace(" ", "_").lower() + "_fs"] = value * 1e15
    figures["jitter_supply_fs"] = supply * 1e15
    figures.update(vco.pushing_figures(pushing))
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        sys.exit(1)
