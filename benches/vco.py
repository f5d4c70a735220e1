import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from rimtank import measure, spice

WINDOW = (0.35, 1.35)
VTI_MIDDLE = 0.85
TARGET_HZ = 2.5e9
BANDS = range(8)
TEMPERATURE_ENDS = (-40.0, 125.0)
DRIFT_SUPPLIES = (1.71, 1.89)

# band and vti of the gain points
GAIN_BAND = 4
KVI_STEP = 0.05
# vtp offsets from Vp0: small-signal Kvp, and the swing that the trim forces
KVP_STEP = 0.02
FORCE_STEP = 0.15
# supply offsets for the pushing figure, everything on the one supply
PUSH_STEP = 0.09

STEP = 7e-12
STOP = 20e-9
SETTLED = 14e-9
RAMP = (10e-9, 20e-9, 0.80, 0.90)
# share of the settled swing that marks the end of the start-up
STARTED = 0.9

# vti comes through this from the bench, so that lpf's C1 holds it at the carrier as the integral pump does
VTI_OHMS = "100k"
# current forced into vtp for the measurement of lpf's R, which sets the currents of the vtp offsets
R_PROBE_AMPS = 10e-6
# AC sweep for the gate nodes' time constant
GATE_AC = (1e3, 1e9)

# a point runs band at vti, with vtp moved off Vp0 by vtp_step through lpf's R
Point = namedtuple("Point", "band vti vtp_step", defaults=(0.0,))

# lpf's vtp output reaches the oscillator, and a DC current into vtp stands in for the forced proportional pump
VTP_FROM_LPF = """\
ivtp 0 vtp dc 0
"""

# the oscillator's vtp port driven alone, lpf's own vtp left on its R and C3
VTP_RAMP = """\
vtp_src vtp 0 pwl(0 {v0} {t0} {v0} {t1} {v1})
"""

# the operating point of the whole deck fails without a starting point, because gmin and source stepping drive
# the varactor model out of range (cosh). Bias and lpf are solved first, then the oscillator cell alone with its
# tank ports at the supply, one band at a time, and their nodes only start the deck of that band.

# bias and lpf alone, with resistors for the diodes that they feed
REFERENCE_POINT = """\
* rimtank oscillator, operating point of bias and lpf for {name}
.include {header}
.include {netlist}
{temperature}
vrefs vddr 0 dc {supply}
xbias 0 ivco idiv iref_p iref_i vddr 0 bias
riref_p iref_p 0 28k
riref_i iref_i 0 28k
rivco ivco 0 11k
ridiv idiv 0 8k
xlpf vtp vti vb 0 vddr 0 lpf
vti_src vti_s 0 dc {vti}
rti vti_s vti {vti_ohms}

.control
set num_threads=1
set width=300
op
print all > {name}_refs.txt
.endc
.end
"""

# the oscillator cell alone, tank ports at the supply, fed as bias and lpf feed it
OSCILLATOR_POINT = """\
* rimtank oscillator, operating point of the oscillator cell for {name}
.include {header}
.include {netlist}
{temperature}
vsupply vdd 0 dc {supply}
vb vb 0 dc {vb}
vtp vtp 0 dc {vtp}
vti vti 0 dc {vti}
iosc vdd ivco dc {ivco}
vbit0 b0 0 dc 0
vbit1 b1 0 dc 0
vbit2 b2 0 dc 0
xvco vdd vdd vti vtp vb b0 b1 b2 ivco vdd 0 vco

.control
set num_threads=1
set width=300
{runs}
.endc
.end
"""

DECK = """\
* rimtank oscillator, {name}
.include {header}
.include {netlist}
.include {coil}
{temperature}
.option method=trap
{nodesets}

* supplies, all at one level: the oscillator core (power_mw), its loads, and lpf with bias
vsupply vdd 0 dc {supply}
vloads vddl 0 dc {supply}
vrefs vddr 0 dc {supply}
vct vdd ct dc 0

* bias and loop filter as in the core: bias on, preset low
xbias 0 ivco_bias idiv iref_p iref_i vddr 0 bias
vm_ivco ivco_bias ivco dc 0
riref_p iref_p 0 28k
riref_i iref_i 0 28k
xlpf {lpf_vtp} vti vb_lpf 0 vddr 0 lpf
vm_vb vb_lpf vb dc 0 ac 1
cw_vtp vtp 0 20f
cw_vti vti 0 20f
cw_vb vb 0 10f
cw_ivco ivco 0 20f
cw_idiv idiv 0 20f

* vti from the bench, held at the carrier by lpf's C1
vti_src vti_s 0 dc {vti}
rti vti_s vti {vti_ohms}
{vtp_circuit}
* oscillator and its coil
xcoil outp outn ct coil
xvco outp outn vti vtp vb b0 b1 b2 ivco vdd 0 vco
{bits}

* loads as in the core: wire, divide-by-2 with its buffer, output buffer
cw_outp outp 0 20f
cw_outn outn 0 20f
xdiv2 outp outn div2p div2n idiv vddl 0 div2
xc2c_div div2p div2n divclk divclkb vddl 0 c2c
cw_div2p div2p 0 10f
cw_div2n div2n 0 10f
cw_divclk divclk 0 10f
xc2c_out outp outn clk_out clk_outb vddl 0 c2c
cw_clk_out clk_out 0 20f
cw_clk_outb clk_outb 0 5f
xload_p clk_in clk_out vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xload_n clk_in clk_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

* start-up kick, since a balanced tank at its operating point never starts in a noiseless run
ikick 0 outp pulse(0 300u 0.2n 20p 20p 100p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""

def vco_devices(netlist_text):
    """Terminal pairs of the oscillator's MOSFETs and varactors, as (device, net, net)."""
    ports, lines = spice.subcircuit(netlist_text, "vco")

    # junctions to the substrate are left out, since only oxide carries the 1.95 V limit
    pairs = []
    for line in lines:
        tokens = line.lower().split()
        model = next((index for index, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        name, nets = tokens[0], tokens[1:model]
        kind = tokens[model]
        if "fet" in kind:
            drain, gate, source = nets[:3]
            pairs += [(name, drain, gate), (name, gate, source), (name, drain, source)]
        elif "cap_var" in kind:
            pairs.append((name, nets[0], nets[1]))
    if not pairs:
        raise spice.SimulationError("the vco subcircuit holds no MOSFET or varactor")
    return ports, pairs


def probe(net, ports, connections):
    if net in ports:
        net = connections[ports.index(net)]
        return None if net == "0" else f"v({net})"
    return f"v(xvco.{net})"


def stress_probes(env):
    ports, pairs = vco_devices(Path(env["netlist"]).read_text())
    connections = "outp outn vti vtp vb b0 b1 b2 ivco vdd 0".split()
    return [(device, probe(a, ports, connections), probe(b, ports, connections)) for device, a, b in pairs]


# vectors that every run writes beside the stress probes
RUN_VECTORS = {"v(outp)", "v(outn)", "i(vct)", "i(vsupply)", "i(vm_ivco)", "v(vtp)", "v(vti)", "v(vb)",
               "v(xlpf.vp0)"}


def point_runs(name, index, point, vtp_ramp, vectors):
    """Control lines of one transient: vti and the vtp offset."""
    # a second tran after alter alone starts from a state that is not the operating point
    runs = ["reset", f"alter vti_src dc = {point.vti}"]
    if not vtp_ramp:
        # the current that moves vtp by vtp_step through lpf's R, as the trim's forced pump does
        runs.append(f"let ivtp_dc = {point.vtp_step} / $r_lpf")
        runs.append("alter ivtp dc = $&ivtp_dc")
    runs.append(f"tran {STEP} {STOP} 0 {STEP}")
    runs.append(f"wrdata {name}_{index}.txt " + " ".join(vectors))
    runs.append("destroy all")
    return runs


def temperature_line(temperature):
    return "" if temperature is None else f".temp {temperature}"


def bit_levels(band, supply):
    return [supply if (band >> bit) & 1 else 0 for bit in range(3)]


def bit_sources(band, supply):
    return "\n".join(f"vbit{bit} b{bit} 0 dc {level}" for bit, level in enumerate(bit_levels(band, supply)))


def node_values(path):
    """Node voltages from a print all file, keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no operating point file {path}")
    return spice.measures(path.read_text())


def reference_point(env, name, temperature, supply):
    """Operating point of bias and lpf at this temperature and supply."""
    deck = REFERENCE_POINT.format(name=name, header=env["header"], netlist=env["netlist"],
                                  temperature=temperature_line(temperature), supply=supply, vti=VTI_MIDDLE,
                                  vti_ohms=VTI_OHMS)
    spice.run(deck, f"{name}_refs", env["dir"])
    return node_values(Path(env["dir"]) / f"{name}_refs.txt")


def oscillator_points(env, name, bands, temperature, supply, refs):
    """Operating point of the oscillator cell for each band, fed with the bias and lpf outputs in refs."""
    for node in ("vb", "vtp", "ivco"):
        if node not in refs:
            raise spice.SimulationError(f"the operating point of bias and lpf lacks {node}")
    runs = []
    for band in bands:
        runs.append("reset")
        runs += [f"alter vbit{bit} dc = {level}" for bit, level in enumerate(bit_levels(band, supply))]
        runs += ["op", f"print all > {name}_vco_{band}.txt", "destroy all"]
    # the reference point loads ivco with 11k in place of the oscillator's mirror diode
    deck = OSCILLATOR_POINT.format(name=name, header=env["header"], netlist=env["netlist"],
                                   temperature=temperature_line(temperature), supply=supply, vb=refs["vb"],
                                   vtp=refs["vtp"], vti=VTI_MIDDLE, ivco=refs["ivco"] / 11e3, runs="\n".join(runs))
    spice.run(deck, f"{name}_vco", env["dir"])
    return {band: node_values(Path(env["dir"]) / f"{name}_vco_{band}.txt") for band in bands}


def nodeset_lines(values):
    """.nodeset of every node one level inside bias, lpf and vco, leaving device nodes and branches out."""
    nodes = {name: value for name, value in values.items() if re.fullmatch(r"x(bias|lpf|vco)\.\w+", name)}
    for cell in ("bias", "lpf", "vco"):
        if not any(name.startswith(f"x{cell}.") for name in nodes):
            raise spice.SimulationError(f"the starting point lacks the nodes of {cell}")
    items = [f"v({name})={value:.6g}" for name, value in sorted(nodes.items())]
    return "\n".join(".nodeset " + " ".join(items[start:start + 8]) for start in range(0, len(items), 8))


def write_deck(env, name, points, temperature=None, supply=None, vtp_ramp=False, gate_ac=False, nodesets=""):
    """One deck that runs every point in turn, each a Point of one band, at one temperature and supply."""
    supply = env["vdd"] if supply is None else supply
    bands = {point.band for point in points}
    if len(bands) != 1:
        raise ValueError(f"a deck runs one band, not {sorted(bands)}")
    band = bands.pop()
    if vtp_ramp:
        vtp_circuit = VTP_RAMP.format(t0=RAMP[0], t1=RAMP[1], v0=RAMP[2], v1=RAMP[3])
        lpf_vtp = "vtp_lpf"
    else:
        vtp_circuit = VTP_FROM_LPF
        lpf_vtp = "vtp"

    vectors = set(RUN_VECTORS)
    if vtp_ramp:
        vectors.add("i(vtp_src)")
    for _, a, b in stress_probes(env):
        vectors.update(node for node in (a, b) if node)
    vectors = sorted(vectors)

    runs = []
    if not vtp_ramp:
        # lpf's R at the corner, from the step that a small forced current gives at the operating point
        runs += [f"alter ivtp dc = {R_PROBE_AMPS}", "op",
                 f"let r_probe = (v(vtp) - v(xlpf.vp0)) / {R_PROBE_AMPS}",
                 'set r_lpf = "$&r_probe"', "echo r_lpf = $r_lpf", "destroy all"]
    if gate_ac:
        # gate nodes against vb at the operating point, for their time constant
        runs += ["reset", f"ac dec 20 {GATE_AC[0]} {GATE_AC[1]}",
                 "let h_main = mag(v(xvco.gmp) / v(vb))", "let h_prop = mag(v(xvco.gpp) / v(vb))",
                 f"wrdata {name}_gate.txt h_main h_prop", "destroy all"]
    for index, point in enumerate(points):
        runs += point_runs(name, index, point, vtp_ramp, vectors)

    return DECK.format(name=name, header=env["header"], netlist=env["netlist"],
                       coil=Path(env["root"]) / "spice" / "coil.spice", temperature=temperature_line(temperature),
                       nodesets=nodesets, supply=supply, vti=VTI_MIDDLE, vti_ohms=VTI_OHMS, lpf_vtp=lpf_vtp,
                       vtp_circuit=vtp_circuit, bits=bit_sources(band, supply), runs="\n".join(runs))


def start_time(time, differential, share=STARTED):
    """Time at which a period's peak first reaches share of the settled peak."""
    edges = crossings_index(time, differential)
    if edges.size < 4:
        raise measure.MeasurementError(f"only {edges.size} periods to follow the start-up")
    peaks = np.maximum.reduceat(differential, edges)[:-1]
    starts = time[edges[:-1]]
    settled = peaks[starts >= SETTLED]
    if settled.size < 2:
        raise measure.MeasurementError("too few settled periods to judge the start-up")
    reached = np.nonzero(peaks >= share * float(np.mean(settled)))[0]
    return float(starts[reached[0]])


def crossings_index(time, value):
    """Sample indices just after each rising zero crossing."""
    above = value >= 0.0
    return np.nonzero(~above[:-1] & above[1:])[0] + 1


def settled_mean(wave, name):
    time = spice.column(wave, "time")
    return float(np.mean(spice.column(wave, name)[time >= SETTLED]))


def differential_output(wave):
    return spice.column(wave, "time"), spice.column(wave, "v(outp)") - spice.column(wave, "v(outn)")


def carrier_frequency(wave):
    """Frequency of a run's settled part, from the rising zero crossings of the differential output."""
    time, differential = differential_output(wave)
    return measure.frequency(time, differential, 0.0, SETTLED)


def analyse(path, probes):
    wave = spice.read_wrdata(path)
    time, differential = differential_output(wave)
    frequency = carrier_frequency(wave)

    settled = time >= SETTLED
    outp = spice.column(wave, "v(outp)")[settled]
    stress = 0.0
    for _, a, b in probes:
        va = spice.column(wave, a) if a else 0.0
        vb = spice.column(wave, b) if b else 0.0
        stress = max(stress, float(np.max(np.abs(va - vb))))
    supply_current = -float(np.mean(spice.column(wave, "i(vsupply)")[settled]))
    return {
        "frequency": frequency,
        "amplitude": float(outp.max() - outp.min()) / 2.0,
        "stress": stress,
        "tail": float(np.mean(spice.column(wave, "i(vct)")[settled])),
        "supply_current": supply_current,
        "ivco": settled_mean(wave, "i(vm_ivco)"),
        "vtp": settled_mean(wave, "v(vtp)"),
        "vp0": settled_mean(wave, "v(xlpf.vp0)"),
        "vb": settled_mean(wave, "v(vb)"),
        "start": start_time(time, differential),
        "wave": wave,
    }


def simulate(env, points, name, temperature=None, supply=None, vtp_ramp=False, gate_ac=False):
    """Run the points at one temperature and supply, one deck a band, and return one result for each.

    With gate_ac, the deck of the first band also writes NAME_gate.txt for the gate time constants.
    """
    supply = env["vdd"] if supply is None else supply
    bands = list(dict.fromkeys(point.band for point in points))
    refs = reference_point(env, name, temperature, supply)
    starts = oscillator_points(env, name, bands, temperature, supply, refs)
    probes = stress_probes(env)
    results = {}
    for band in bands:
        indices = [index for index, point in enumerate(points) if point.band == band]
        deck_name = name if len(bands) == 1 else f"{name}_b{band}"
        first = band == bands[0]
        deck = write_deck(env, deck_name, [points[index] for index in indices], temperature, supply, vtp_ramp,
                          gate_ac and first, nodeset_lines(refs | starts[band]))
        spice.run(deck, deck_name, env["dir"])
        if gate_ac and first and deck_name != name:
            (Path(env["dir"]) / f"{deck_name}_gate.txt").replace(Path(env["dir"]) / f"{name}_gate.txt")
        for order, index in enumerate(indices):
            results[index] = analyse(Path(env["dir"]) / f"{deck_name}_{order}.txt", probes)
    return [results[index] for index in range(len(points))]


def gate_time_constants(path):
    """Time constants of the main and proportional gate nodes, from the -3 dB point of vb to each gate."""
    wave = spice.read_wrdata(path)
    frequency = spice.column(wave, "frequency")
    taus = []
    for name in ("h_main", "h_prop"):
        gain = spice.column(wave, name)
        # the gain is flat at 1 below the pole and falls through 1/sqrt(2) once
        below = np.nonzero(gain < gain[0] / np.sqrt(2.0))[0]
        if gain[0] < 0.9 or below.size == 0 or below[0] == 0:
            raise measure.MeasurementError(f"{name} has no single pole in the AC sweep")
        index = below[0]
        level = np.log(gain[0] / np.sqrt(2.0))
        corner = np.exp(np.interp(level, np.log(gain[[index, index - 1]]), np.log(frequency[[index, index - 1]])))
        taus.append(1.0 / (2.0 * np.pi * corner))
    return tuple(taus)


def sweep(env, bands=BANDS, vti_values=(WINDOW[0], VTI_MIDDLE, WINDOW[1]), name="sweep",
          temperature=None, supply=None):
    """Frequency in Hz for every band and vti, keyed (band, vti), with vtp at Vp0."""
    points = [Point(band, vti) for band in bands for vti in vti_values]
    results = simulate(env, points, name, temperature, supply)
    return {(point.band, point.vti): result["frequency"] for point, result in zip(points, results)}


def band_curve(table, band):
    vti = np.array(sorted(value for code, value in table if code == band))
    frequency = np.array([table[(band, value)] for value in vti])
    if vti.size < 2:
        raise measure.MeasurementError(f"band {band} has fewer than two points")
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError(f"band {band} does not rise with vti")
    return vti, frequency


def vti_for(table, band, target_hz=TARGET_HZ):
    """vti at which band gives target_hz, extrapolated from the end segment outside the band."""
    vti, frequency = band_curve(table, band)
    if target_hz < frequency[0]:
        low, high = 0, 1
    elif target_hz > frequency[-1]:
        low, high = -2, -1
    else:
        return float(np.interp(target_hz, frequency, vti))
    slope = (vti[high] - vti[low]) / (frequency[high] - frequency[low])
    return float(vti[low] + slope * (target_hz - frequency[low]))


def pick(table, target_hz=TARGET_HZ):
    """Band whose frequency at the middle of the window is nearest target_hz, and its vti for target_hz."""
    bands = sorted({band for band, _ in table})
    middle = {}
    for band in bands:
        vti, frequency = band_curve(table, band)
        middle[band] = float(np.interp(VTI_MIDDLE, vti, frequency))
    band = min(bands, key=lambda code: abs(middle[code] - target_hz))
    return band, vti_for(table, band, target_hz)


def vtp_load(env):
    """Capacitance on vtp from the charge drawn while vtp ramps, with the oscillator running.

    The varactor gates hold their charge through the 1 Mohm bias resistors over the 10 ns ramp,
    so this is the load that the loop sees above a few tens of kHz. lpf's own R and C3 are not in it.
    """
    result = simulate(env, [Point(GAIN_BAND, VTI_MIDDLE)], "vtp_load", vtp_ramp=True)[0]
    wave = result["wave"]
    time = spice.column(wave, "time")
    vtp = spice.column(wave, "v(vtp)")
    edges = measure.crossings(time, spice.column(wave, "v(outp)") - spice.column(wave, "v(outn)"), 0.0, "rise")

    # whole carrier periods only, so the ripple at twice the carrier drops out
    before = edges[(edges > SETTLED - 6e-9) & (edges < RAMP[0])]
    during = edges[(edges > RAMP[0] + 1e-9) & (edges < RAMP[1])]
    if before.size < 3 or during.size < 3:
        raise measure.MeasurementError("too few periods around the vtp ramp")
    drawn = -spice.column(wave, "i(vtp_src)")

    def charge(start, stop):
        keep = (time >= start) & (time <= stop)
        return float(np.trapezoid(drawn[keep], time[keep]))

    # the source drives vtp directly, so a step far short of the applied ramp means a broken run
    step = float(np.interp(during[-1], time, vtp) - np.interp(during[0], time, vtp))
    applied = (RAMP[3] - RAMP[2]) / (RAMP[1] - RAMP[0]) * (during[-1] - during[0])
    if not step / applied > 0.5:
        raise measure.MeasurementError(f"vtp moved {step:.4g} V during the ramp, against {applied:.4g} V applied")

    baseline = charge(before[0], before[-1]) / (before[-1] - before[0])
    return (charge(during[0], during[-1]) - baseline * (during[-1] - during[0])) / step


def drift_margin(env, table, band, vti_here):
    """Least distance of the vti for 2.5 GHz from the window edges, here and at the other temperature end.

    The second value repeats this for targets half a bank step either side of the band's middle,
    the worst that the band search can leave.
    """
    middle = {code: float(np.interp(VTI_MIDDLE, *band_curve(table, code))) for code in BANDS}
    half_step = (middle[max(BANDS)] - middle[min(BANDS)]) / (len(BANDS) - 1) / 2.0
    targets = [middle[band] - half_step, middle[band] + half_step]

    tables = [table]
    for end in [end for end in TEMPERATURE_ENDS if end != env["temp"]]:
        for supply in DRIFT_SUPPLIES:
            name = f"drift_{'cold' if end < 0 else 'hot'}_{supply:.2f}".replace(".", "v")
            tables.append(sweep(env, [band], name=name, temperature=end, supply=supply))

    def distance(value):
        return min(value - WINDOW[0], WINDOW[1] - value)

    nominal = min(distance(vti_for(each, band)) for each in tables)
    worst = min(distance(vti_for(each, band, target)) for each in tables for target in targets)
    return nominal, worst


def slope(low, high, key="vtp"):
    """Frequency change over the change of a measured voltage between two runs."""
    span = high[key] - low[key]
    if not abs(span) > 1e-3:
        raise measure.MeasurementError(f"{key} moved {span:.3g} V between the gain points")
    return (high["frequency"] - low["frequency"]) / span


def main():
    env = spice.signoff_env()
    vdd = env["vdd"]

    # bands over the window, with the points for Kvi, Kvp, the trim's forced swing and supply pushing
    vti_values = (WINDOW[0], VTI_MIDDLE, WINDOW[1])
    points = [Point(band, vti) for band in BANDS for vti in vti_values]
    gain = {
        "kvi": (Point(GAIN_BAND, VTI_MIDDLE - KVI_STEP), Point(GAIN_BAND, VTI_MIDDLE + KVI_STEP)),
        "kvp": (Point(GAIN_BAND, VTI_MIDDLE, -KVP_STEP), Point(GAIN_BAND, VTI_MIDDLE, KVP_STEP)),
        "force": (Point(GAIN_BAND, VTI_MIDDLE, -FORCE_STEP), Point(GAIN_BAND, VTI_MIDDLE, FORCE_STEP)),
    }
    points += [point for pair in gain.values() for point in pair]
    results = simulate(env, points, "bands", gate_ac=True)
    result = dict(zip(points, results))
    table = {(point.band, point.vti): result[point]["frequency"] for point in points[:len(BANDS) * len(vti_values)]}

    bands = [(min(table[(band, vti)] for vti in vti_values), max(table[(band, vti)] for vti in vti_values))
             for band in BANDS]
    overlap = measure.band_overlap_pct(bands)
    kvi = (result[gain["kvi"][1]]["frequency"] - result[gain["kvi"][0]]["frequency"]) / (2 * KVI_STEP)
    kvp = slope(*(result[point] for point in gain["kvp"]))
    force = slope(*(result[point] for point in gain["force"]))
    # the whole oscillator, with lpf and bias, on a supply moved either way
    pushed_low, pushed_high = (simulate(env, [Point(GAIN_BAND, VTI_MIDDLE)], name, supply=round(vdd + step, 4))[0]
                               for name, step in (("push_low", -PUSH_STEP), ("push_high", PUSH_STEP)))
    pushing = (pushed_high["frequency"] - pushed_low["frequency"]) / (2 * PUSH_STEP)
    middle = result[Point(GAIN_BAND, VTI_MIDDLE)]
    band_results = results[:len(table)]
    stress = max(each["stress"] for each in results)
    tau_main, tau_prop = gate_time_constants(Path(env["dir"]) / "bands_gate.txt")

    cvtp = vtp_load(env)
    band, vti = pick(table)
    margin, worst = drift_margin(env, table, band, vti)

    figures = {
        "f_low_ghz": min(low for low, _ in bands) / 1e9,
        "f_high_ghz": max(high for _, high in bands) / 1e9,
        "overlap_pct": overlap,
        "step_mhz": (bands[7][0] - bands[0][0]) / 7 / 1e6,
        "kvi_mhz_per_v": kvi / 1e6,
        "kvp_mhz_per_v": kvp / 1e6,
        "kvp_force_ratio": force / kvp,
        "cvtp_pf": cvtp * 1e12,
        "supply_pushing_mhz_per_v": pushing / 1e6,
        "swing_v": middle["amplitude"],
        "stress_v": stress,
        "start_ns": max(each["start"] for each in band_results) * 1e9,
        "tail_ma": middle["tail"] * 1e3,
        "ivco_ua": middle["ivco"] * 1e6,
        "power_mw": middle["supply_current"] * vdd * 1e3,
        "vb_v": middle["vb"],
        "vp0_v": middle["vp0"],
        "gate_tau_main_us": tau_main * 1e6,
        "gate_tau_prop_us": tau_prop * 1e6,
        "band_2g5": band,
        "vti_2g5_v": vti,
        "drift_margin_v": margin,
        "drift_worst_v": worst,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
