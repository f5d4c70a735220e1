import re
import sys
from pathlib import Path

import numpy as np

from rimtank import measure, spice

WINDOW = (0.35, 1.35)
VTI_MIDDLE = 0.85
VP0 = 0.85
VB = 1.15
TARGET_HZ = 2.5e9
BANDS = range(8)
TEMPERATURE_ENDS = (-40.0, 125.0)
DRIFT_SUPPLIES = (1.71, 1.89)

STEP = 7e-12
STOP = 20e-9
SETTLED = 14e-9
RAMP = (10e-9, 20e-9, 0.80, 0.90)

# lpf outputs as the oscillator sees them
SOURCE_CIRCUIT = """\
vti_src vti_s 0 dc {vti}
rti vti_s vti 1k
cti vti 0 20p
{vtp_circuit}
vb_src vb_s 0 dc {vb}
rvb vb_s vb 1k
"""

VTP_FILTERED = """\
vtp_src vtp_s 0 dc {vtp}
rtp vtp_s vtp 3.6k
ctp vtp 0 1p
"""

VTP_RAMP = "vtp_src vtp 0 pwl(0 {v0} {t0} {v0} {t1} {v1})\n"

DECK = """\
* rimtank oscillator, {name}
.include {header}
.include {netlist}
.include {coil}
{temperature}
.option method=trap

* supplies
vsupply vdd 0 dc {supply}
vloads vddl 0 dc {supply}
vct vdd ct dc 0
iosc vdd ibias dc 100u
idiv vddl idiv dc 100u

* oscillator and its coil
xcoil outp outn ct coil
xvco outp outn vti vtp vb b0 b1 b2 ibias vdd 0 vco
{sources}
vbit0 b0 0 dc 0
vbit1 b1 0 dc 0
vbit2 b2 0 dc 0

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
    connections = "outp outn vti vtp vb b0 b1 b2 ibias vdd 0".split()
    return [(device, probe(a, ports, connections), probe(b, ports, connections)) for device, a, b in pairs]


def write_deck(env, name, points, temperature=None, supply=None, vtp_ramp=False):
    """One deck that runs every point in turn: a point is (band, vti, vtp)."""
    supply_value = "{vdd}" if supply is None else f"{supply}"
    bit_high = env["vdd"] if supply is None else supply
    if vtp_ramp:
        vtp_circuit = VTP_RAMP.format(t0=RAMP[0], t1=RAMP[1], v0=RAMP[2], v1=RAMP[3])
    else:
        vtp_circuit = VTP_FILTERED.format(vtp=VP0)
    sources = SOURCE_CIRCUIT.format(vti=VTI_MIDDLE, vb=VB, vtp_circuit=vtp_circuit)

    vectors = {"v(outp)", "v(outn)", "i(vct)", "i(vsupply)", "i(vtp_src)", "v(vtp)"}
    for _, a, b in stress_probes(env):
        vectors.update(node for node in (a, b) if node)
    vectors = sorted(vectors)

    runs = []
    for index, (band, vti, vtp) in enumerate(points):
        # a second tran after alter alone starts from a state that is not the operating point
        runs.append("reset")
        for bit in range(3):
            runs.append(f"alter vbit{bit} dc = {bit_high * ((band >> bit) & 1)}")
        runs.append(f"alter vti_src dc = {vti}")
        if not vtp_ramp:
            runs.append(f"alter vtp_src dc = {vtp}")
        runs.append(f"tran {STEP} {STOP} 0 {STEP}")
        runs.append(f"wrdata {name}_{index}.txt " + " ".join(vectors))
        runs.append("destroy all")

    temperature_line = "" if temperature is None else f".temp {temperature}"
    return DECK.format(name=name, header=env["header"], netlist=env["netlist"],
                       coil=Path(env["root"]) / "spice" / "coil.spice", temperature=temperature_line,
                       supply=supply_value, sources=sources, runs="\n".join(runs))


def analyse(path, probes):
    wave = spice.read_wrdata(path)
    time = spice.column(wave, "time")
    differential = spice.column(wave, "v(outp)") - spice.column(wave, "v(outn)")
    frequency = measure.frequency(time, differential, 0.0, SETTLED)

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
        "wave": wave,
    }


def simulate(env, points, name, temperature=None, supply=None, vtp_ramp=False):
    """Run the points in one deck and return one result for each."""
    deck = write_deck(env, name, points, temperature, supply, vtp_ramp)
    spice.run(deck, name, env["dir"])
    probes = stress_probes(env)
    return [analyse(Path(env["dir"]) / f"{name}_{index}.txt", probes) for index in range(len(points))]


def sweep(env, bands=BANDS, vti_values=(WINDOW[0], VTI_MIDDLE, WINDOW[1]), name="sweep",
          temperature=None, supply=None):
    """Frequency in Hz for every band and vti, keyed (band, vti), with vtp at Vp0."""
    points = [(band, vti, VP0) for band in bands for vti in vti_values]
    results = simulate(env, points, name, temperature, supply)
    return {(band, vti): result["frequency"] for (band, vti, _), result in zip(points, results)}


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

    The varactor gates hold their charge through the 100k bias resistors over the 10 ns ramp,
    so this is the load that the loop sees above a few hundred kHz.
    """
    result = simulate(env, [(4, VTI_MIDDLE, VP0)], "vtp_load", vtp_ramp=True)[0]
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


def main():
    env = spice.signoff_env()

    # bands over the window, with the points for Kvi and Kvp
    vti_values = (WINDOW[0], VTI_MIDDLE, WINDOW[1])
    points = [(band, vti, VP0) for band in BANDS for vti in vti_values]
    points += [(4, VTI_MIDDLE - 0.05, VP0), (4, VTI_MIDDLE + 0.05, VP0)]
    points += [(4, VTI_MIDDLE, VP0 - 0.05), (4, VTI_MIDDLE, VP0 + 0.05)]
    results = simulate(env, points, "bands")
    frequency = {point: result["frequency"] for point, result in zip(points, results)}
    table = {(band, vti): frequency[(band, vti, VP0)] for band in BANDS for vti in vti_values}

    bands = [(min(table[(band, vti)] for vti in vti_values), max(table[(band, vti)] for vti in vti_values))
             for band in BANDS]
    overlap = measure.band_overlap_pct(bands)
    kvi = (frequency[(4, VTI_MIDDLE + 0.05, VP0)] - frequency[(4, VTI_MIDDLE - 0.05, VP0)]) / 0.1
    kvp = (frequency[(4, VTI_MIDDLE, VP0 + 0.05)] - frequency[(4, VTI_MIDDLE, VP0 - 0.05)]) / 0.1
    middle = results[points.index((4, VTI_MIDDLE, VP0))]
    stress = max(result["stress"] for result in results)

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
        "cvtp_pf": cvtp * 1e12,
        "swing_v": middle["amplitude"],
        "stress_v": stress,
        "tail_ma": middle["tail"] * 1e3,
        "power_mw": middle["supply_current"] * env["vdd"] * 1e3,
        "band_2g5": band,
        "vti_2g5_v": vti,
        "drift_margin_v": margin,
        "drift_worst_v": worst,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
