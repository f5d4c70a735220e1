import re
import sys
from pathlib import Path

from benches import loop, model, phasenoise
from rimtank import measure, noise, spice

SUFFIX = "_unshaped"
NETLIST = "netlist_unshaped.spice"
VCO_HEAD = re.compile(r"^\**\.subckt\s+vco\s", re.IGNORECASE)
SUBCIRCUIT_END = re.compile(r"^\**\.ends", re.IGNORECASE)
FIT_NAMES = ("vp0", "vi0", "vb", "kvp", "kvi", "cvtp", "cvti", "iu_p", "ii", "gain_p", "gain_i", "r", "c3", "c1",
             "pfd_offset")


def unshaped_netlist(netlist_text):
    """The netlist with the vco cell's tail-shaping MIM left out, found as the phase-noise bench finds it."""
    name = phasenoise.vco_topology(netlist_text)["tail_cap"]
    kept, inside, dropping, dropped = [], False, False, 0
    for line in netlist_text.splitlines():
        stripped = line.strip()
        if dropping and stripped.startswith("+"):
            continue
        dropping = inside and bool(stripped) and stripped.split()[0].lower() == name
        if dropping:
            dropped += 1
            continue
        if VCO_HEAD.match(stripped):
            inside = True
        elif SUBCIRCUIT_END.match(stripped):
            inside = False
        kept.append(line)
    if dropped != 1:
        raise spice.SimulationError(f"the vco cell holds {name} {dropped} times, not once")
    return "\n".join(kept) + "\n"


def write_netlist(env, folder):
    """A copy of the corner's netlist without the tail capacitor, and the settings that name it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / NETLIST
    path.write_text(unshaped_netlist(Path(env["netlist"]).read_text()))
    return dict(env, netlist=str(path.resolve()))


def phase_noise(env, folder):
    """Both cores through the phase-noise bench's decks, the netlist itself left as it is."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    local = dict(env, dir=str(folder))
    nodesets = phasenoise.tank_nodesets(local)
    shaped = phasenoise.analyse_core(local, True, nodesets)
    unshaped = phasenoise.analyse_core(local, False, nodesets)
    phasenoise.write_table(folder / "phasenoise_sources.md", shaped, unshaped)
    with_cap = noise.dbc(phasenoise.total(shaped["table"]))
    without_cap = noise.dbc(phasenoise.total(unshaped["table"]))
    figures = {"pn_1mhz_dbc": with_cap, "pn_unshaped_1mhz_dbc": without_cap, "shaping_gain_db": without_cap - with_cap}
    return unshaped, figures


def suffixed(figures):
    return {name + SUFFIX: value for name, value in figures.items()}


def report(figures, run):
    for name, value in figures.items():
        print(f"{name} = {value:.6g} ({run})")


def loop_names(listed, taken):
    """The loop bench's figures, those whose names the model's figures already hold taken as loop_NAME.

    The loop bench prints the model's start codes as band and ptrim, which can differ from the codes
    that the model's cold start trims to, so one name must not carry both.
    """
    return [("loop_" + name if name in taken else name, value, run) for name, value, run in listed]


def fit_figures(fits):
    """The block fits that the model bench prints before its loop."""
    return {f"fit_{name}": fits[name] for name in FIT_NAMES}


def main():
    env = spice.signoff_env()
    workdir = Path(env["dir"])
    unshaped_env = write_netlist(env, workdir)
    failed = []

    # oscillator alone, with and without the capacitor
    core = None
    try:
        core, figures = phase_noise(env, workdir / "phasenoise")
        print("phase noise figures are estimates from the ISF and .noise (no periodic noise analysis)")
        report(figures, "schematic oscillator")
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"unshaped: phase noise: {error}", file=sys.stderr)
        failed.append("phase noise")

    # block fits of the core without the capacitor, the model's cold start and its loop
    fits = started = None
    taken = set()
    try:
        fits = model.fit(unshaped_env, workdir / "model", offset=True)
        started, loop_fits = model.loop_start(fits, workdir / "model")
        report(suffixed(fit_figures(loop_fits)), "schematic blocks")
        equations, figures = model.lock_figures(fits, started)
        taken.update(figures)
        report(suffixed(figures), "model")
        # the specification sets jitter at the slow corner
        if env["corner"] == "slow":
            if core is None:
                raise measure.MeasurementError("the jitter estimate needs the phase noise of the core")
            total, table = model.jitter(unshaped_env, workdir / "model" / "jitter", equations, started["ptrim"],
                                        fits["cvtp"], oscillator=phasenoise.budget_source(core))
            print("jitter is an estimate from the noise budget, not from a noise simulation of the loop")
            report(suffixed(model.jitter_figures(total, table)), "model, estimate")
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"unshaped: model: {error}", file=sys.stderr)
        failed.append("model")

    # phase step of the transistor loop from the codes of the model's cold start
    if started is None:
        print("unshaped: the transistor loop needs the model's cold start", file=sys.stderr)
        failed.append("loop")
    else:
        try:
            listed = loop.bench(unshaped_env, set(), workdir / "loop", loop.CYCLES, loop_fits, started)
            for name, value, run in loop_names(listed, taken):
                print(f"{name}{SUFFIX} = {value:.6g} ({run})")
            loop.pure_step(listed)
        except (spice.SimulationError, measure.MeasurementError) as error:
            print(f"unshaped: loop: {error}", file=sys.stderr)
            failed.append("loop")

    if failed:
        print("unshaped: failed: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
