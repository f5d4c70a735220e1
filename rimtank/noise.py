"""Phase noise and jitter estimates from impulse sensitivity and .noise results.

ngspice has no periodic noise analysis and its devices are silent in transient, so
every figure here is an estimate. Device noise comes from .noise at frozen points of
the cycle and turns into phase through the impulse sensitivity function measured with
charge kicks, after the IEEE conference paper on integrated LC oscillators, section
III (device noise to phase noise conversion). Densities are single-sided throughout.
"""

import math
from pathlib import Path

import numpy as np

from rimtank import spice
from rimtank.loop import loop_gain, port_gain
from rimtank.measure import MeasurementError

BAND = (10e3, 20e6)
GRID_POINTS = 2000


def _finite_array(values, name):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


def dbc(value):
    """Single-sideband phase noise L in dBc/Hz from its linear value."""
    if not value > 0 or not math.isfinite(value):
        raise MeasurementError(f"phase noise {value!r} is not a positive number")
    return 10.0 * math.log10(value)


# oscillator phase noise from the ISF

def white_isf(sensitivity, density, offset):
    """L at offset from white device noise seen through an ISF.

    sensitivity: effective phase sensitivity h(x) in rad/C at evenly spread points
    of the cycle, with the device's noise modulation already folded in when density
    is given per point; density: current noise density in A^2/Hz at those points
    (or one value). Returns mean(h^2 S) / (2 w^2).
    """
    h = _finite_array(sensitivity, "sensitivity")
    s = _finite_array(density, "density")
    if np.any(s < 0):
        raise MeasurementError("a noise density is negative")
    omega = 2.0 * math.pi * offset
    return float(np.mean(h ** 2 * s)) / (2.0 * omega ** 2)


def flicker_isf(sensitivity, density, offset):
    """L at offset from low-frequency noise: (mean of h sqrt(S))^2 / (2 w^2).

    density is the device's low-frequency density at the offset, in A^2/Hz, at
    each point of the cycle; the dc part of the effective ISF upconverts it.
    """
    h = _finite_array(sensitivity, "sensitivity")
    s = _finite_array(density, "density")
    if np.any(s < 0):
        raise MeasurementError("a noise density is negative")
    omega = 2.0 * math.pi * offset
    return float(np.mean(h * np.sqrt(s))) ** 2 / (2.0 * omega ** 2)


def signed_flicker(weighted, signs, offset):
    """L from densities already weighted by h^2, given the sign of h at each point."""
    w = _finite_array(weighted, "weighted density")
    sign = _finite_array(signs, "signs")
    if np.any(w < 0):
        raise MeasurementError("a noise density is negative")
    if w.shape != sign.shape:
        raise MeasurementError("one sign is needed for each point")
    omega = 2.0 * math.pi * offset
    return float(np.mean(np.sign(sign) * np.sqrt(w))) ** 2 / (2.0 * omega ** 2)


def modulation(frequency_density, offset):
    """L at offset from a frequency-noise density in Hz^2/Hz: S_f / (2 f^2)."""
    if not frequency_density >= 0:
        raise MeasurementError(f"frequency noise density {frequency_density!r} is negative or not a number")
    return float(frequency_density) / (2.0 * offset ** 2)


def isf_statistics(phase, sensitivity):
    """rms and dc of a periodic ISF sampled at unevenly spread phases (rad)."""
    x = _finite_array(phase, "phase")
    h = _finite_array(sensitivity, "sensitivity")
    if x.shape != h.shape or x.size < 4:
        raise MeasurementError("need at least four phases with a sensitivity each")
    grid = np.linspace(0.0, 2.0 * math.pi, 720, endpoint=False)
    values = periodic(x, h, grid)
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


def periodic(phase, values, at):
    """Linear interpolation of a 2 pi periodic function known at scattered phases."""
    x = np.mod(_finite_array(phase, "phase"), 2.0 * math.pi)
    y = _finite_array(values, "values")
    if x.shape != y.shape or x.size < 2:
        raise MeasurementError("need at least two phases with a value each")
    # kicks that land at the same phase are averaged
    x, inverse = np.unique(x, return_inverse=True)
    y = np.bincount(inverse, weights=y) / np.bincount(inverse)
    if x.size < 2:
        raise MeasurementError("every value lies at one phase")
    return np.interp(np.mod(at, 2.0 * math.pi), x, y, period=2.0 * math.pi)


# loop transfer functions and the jitter budget

def transfers(loop, f):
    """Magnitude squared of the transfer from each kind of source to the output phase.

    oscillator: rad/rad, high-passed by the loop. reference: rad at the reference
    input, low-passed and times N. pump_p, pump_i: A of noise at each pump's output.
    vtp: V in series with R (its thermal noise, the Vp0 buffer). The pumps and vtp
    reach the oscillator through the varactor gate networks, as the loop does.
    """
    f = np.asarray(f, dtype=float)
    s = 2j * math.pi * f
    gain = loop_gain(loop, s)
    closed = 1.0 / (1.0 + gain)
    proportional = 2.0 * math.pi * port_gain(loop.kvp, loop.gate_p, s) / s / (1.0 + s * loop.r * loop.cp)
    integral = 2.0 * math.pi * port_gain(loop.kvi, loop.gate_i, s) / (s * s * loop.c1)
    return {
        "oscillator": np.abs(closed) ** 2,
        "reference": np.abs(loop.n * gain * closed) ** 2,
        "pump_p": np.abs(proportional * loop.r * closed) ** 2,
        "pump_i": np.abs(integral * closed) ** 2,
        "vtp": np.abs(proportional * closed) ** 2,
    }


KINDS = ("oscillator", "reference", "pump_p", "pump_i", "vtp")


def density(source, f):
    """A source's density at frequencies f: a number (white), or a table (freqs, values).

    Tables are interpolated in log-log and held flat beyond their ends.
    """
    f = np.asarray(f, dtype=float)
    if isinstance(source, (int, float)):
        if not (math.isfinite(source) and source >= 0):
            raise MeasurementError(f"density {source!r} is negative or not a number")
        return np.full_like(f, float(source))
    try:
        freqs, values = source
    except (TypeError, ValueError):
        raise MeasurementError("a density is a number or a (frequencies, values) pair") from None
    freqs = _finite_array(freqs, "density frequencies")
    values = _finite_array(values, "density values")
    if freqs.shape != values.shape or freqs.ndim != 1 or freqs.size < 2:
        raise MeasurementError("a density table needs two or more frequencies, one value each")
    if np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise MeasurementError("density frequencies must be positive and rising")
    if np.any(values < 0):
        raise MeasurementError("a density value is negative")
    floor = np.maximum(values, 1e-300)
    return np.exp(np.interp(np.log(f), np.log(freqs), np.log(floor)))


def budget(loop, sources, band=BAND):
    """Integrated jitter of the closed loop and its table by source.

    loop: a rimtank.loop.Loop, whose pump gains ip and ii are charge gains in A.
    sources: {name: (kind, density)} with kind one of
      oscillator  free-running oscillator phase noise S_phi in rad^2/Hz
      reference   phase noise at the reference input in rad^2/Hz (reference buffer,
                  dividers referred to the input)
      pump_p, pump_i  pump output current noise in A^2/Hz, averaged over the cycle
                  (noise while on times the on-time share)
      vtp         voltage noise in V^2/Hz in series with R (R's thermal noise at the
                  corner's temperature, the Vp0 buffer's output noise)
    and density a number (white) or a (frequencies, values) table.
    Returns (rms jitter in s, {name: rms jitter in s}); the squares add to the total.
    """
    missing = [name for name in ("kvp", "kvi", "r", "ip", "ii", "c1", "cp", "n", "f_ref", "delay", "gate_p", "gate_i")
               if not hasattr(loop, name)]
    if missing:
        raise MeasurementError("loop lacks " + ", ".join(missing))
    if not sources:
        raise MeasurementError("no noise sources given")
    low, high = band
    if not 0 < low < high:
        raise MeasurementError(f"integration band {band!r} is not rising")
    f = np.logspace(math.log10(low), math.log10(high), GRID_POINTS)
    transfer = transfers(loop, f)
    carrier = loop.n * loop.f_ref

    table = {}
    for name, entry in sources.items():
        try:
            kind, source = entry
        except (TypeError, ValueError):
            raise MeasurementError(f"source {name}: expected (kind, density)") from None
        if kind not in KINDS:
            raise MeasurementError(f"source {name}: unknown kind {kind!r}")
        phase = transfer[kind] * density(source, f)
        variance = float(np.trapezoid(phase, f))
        table[name] = math.sqrt(variance) / (2.0 * math.pi * carrier)
    total = math.sqrt(sum(value ** 2 for value in table.values()))
    return total, table


def jitter_from_plateau(level_dbc, band=BAND, carrier=2.5e9):
    """rms jitter of a flat L(f) over the band, in s (the closed form a test checks against)."""
    variance = 2.0 * 10 ** (level_dbc / 10.0) * (band[1] - band[0])
    return math.sqrt(variance) / (2.0 * math.pi * carrier)


# supply noise as frequency modulation of the oscillator

SUPPLY_DENSITY = (100e-9) ** 2
SUPPLY_BAND = (10e3, 100e6)


def supply_pushing(f, pushing, corner):
    """Supply pushing in Hz/V at frequencies f, complex.

    pushing: {frequency in Hz: Hz/V}, with 0 for the DC figure and one or more figures above
    the varactor gates' corner (Hz). Below the corner the gates hold their bias and the DC
    figure holds; above it the gates follow the tank's common mode through their coupling
    capacitors, one pole apart. The coupled figures are interpolated in log frequency and
    held beyond their ends.
    """
    f = _finite_array(f, "frequencies")
    if 0.0 not in pushing:
        raise MeasurementError("supply pushing has no DC figure")
    coupled = sorted((frequency, value) for frequency, value in pushing.items() if frequency != 0.0)
    if not coupled:
        raise MeasurementError("supply pushing has no figure above DC")
    if not (math.isfinite(corner) and 0 < corner < coupled[0][0]):
        raise MeasurementError(f"gate corner {corner!r} Hz is not below the lowest pushing figure")
    frequencies = _finite_array([frequency for frequency, _ in coupled], "pushing frequencies")
    values = _finite_array([value for _, value in coupled], "pushing figures")
    dc = float(_finite_array([pushing[0.0]], "DC pushing")[0])
    if np.any(frequencies <= 0):
        raise MeasurementError("a pushing frequency is negative")
    above = np.interp(np.log(f), np.log(frequencies), values)
    gate = 1j * f / corner / (1.0 + 1j * f / corner)
    return dc + (above - dc) * gate


def supply_source(pushing, corner, density=SUPPLY_DENSITY, band=SUPPLY_BAND, points=400):
    """Oscillator phase noise S_phi in rad^2/Hz from white noise on vdd, as a source of kind oscillator.

    density: the supply's noise in V^2/Hz, white over band and absent outside it.
    """
    if not (math.isfinite(density) and density >= 0):
        raise MeasurementError(f"supply density {density!r} is negative or not a number")
    if not 0 < band[0] < band[1]:
        raise MeasurementError(f"supply band {band!r} is not rising")
    f = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    return "oscillator", (f, np.abs(supply_pushing(f, pushing, corner)) ** 2 * density / f ** 2)


# sources at the corner

BOLTZMANN = 1.380649e-23
SOURCES_DECK = Path(__file__).resolve().parent.parent / "benches" / "noise_sources.sp"


def resistor_density(resistance, temperature_c):
    """Thermal noise of a resistor in V^2/Hz, 4 k T R."""
    if not (resistance > 0 and temperature_c > -273.15):
        raise MeasurementError("resistance and temperature must be physical")
    return 4.0 * BOLTZMANN * (temperature_c + 273.15) * resistance


def switching_jitter(capacitance, slew, temperature_c):
    """rms jitter of one edge from the kT/C noise of its node, sqrt(kT/C) / slew, in s.

    A stated estimate for the reference buffer and divider stages, whose transient
    runs are noiseless; capacitance in F, slew in V/s at the switching point.
    """
    if not (capacitance > 0 and slew > 0 and temperature_c > -273.15):
        raise MeasurementError("capacitance, slew and temperature must be positive")
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance) / slew


def reference_density(edge_jitters, f_ref=156.25e6):
    """White phase noise at the reference input in rad^2/Hz from uncorrelated edge jitters (s rms).

    Each reference period carries every listed edge once, so the jitter is sampled at
    f_ref and spreads over 0 to f_ref / 2.
    """
    sigmas = _finite_array(edge_jitters, "edge jitters")
    if np.any(sigmas < 0):
        raise MeasurementError("an edge jitter is negative")
    variance = float(np.sum(sigmas ** 2)) * (2.0 * math.pi * f_ref) ** 2
    return variance / (f_ref / 2.0)


def chopped(density, share):
    """Mean density of a noise current that reaches the output for a share of each period.

    The white floor (the density's least value) folds in from every harmonic of the
    switching and scales with the share; the excess above it is flicker, far below
    the switching rate, whose amplitude scales with the share, so its density with
    the share squared.
    """
    values = _finite_array(density, "density")
    if np.any(values < 0):
        raise MeasurementError("a noise density is negative")
    if not 0 < share <= 1:
        raise MeasurementError(f"share {share!r} is not between 0 and 1")
    floor = float(np.min(values))
    return share * floor + share ** 2 * (values - floor)


def measure_sources(env, workdir, code, cvtp, on_time, f_ref=156.25e6):
    """Noise of both pumps and of the Vp0 buffer at the corner, as budget sources.

    env: the corner's signoff settings (header, netlist with bias, lpf, cp_prop and
    cp_int). code: the proportional pump's code. cvtp: the proportional varactor's
    load on vtp in F. on_time: how long both pumps are on in each reference period
    (the PFD reset), in s. Each pump's noise while on is scaled by its on-time share
    (its flicker by the share squared, see chopped).
    Returns the sources and R in ohm as the pump sees it (the Vp0 buffer's output
    resistance included), whose thermal noise is taken at the corner's temperature.
    """
    if not 0 <= code < 32 or int(code) != code:
        raise MeasurementError(f"proportional code {code!r} is not 0 to 31")
    share = on_time * f_ref
    if not 0 < share < 1:
        raise MeasurementError(f"on-time share {share!r} is not between 0 and 1")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    bits = {f"bit{index}": (int(code) >> index) & 1 for index in range(5)}
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".param {name}={value}" for name, value in bits.items()]
    lines.append(f".param cvtp={cvtp:.6g}")
    (workdir / "noise_sources.inc").write_text("\n".join(lines) + "\n")
    log = spice.run_file(SOURCES_DECK, workdir)
    currents = spice.measures(log)
    if "current_low" not in currents or "current_high" not in currents:
        raise MeasurementError("the noise sources run printed no resistor currents")
    step = currents["current_low"] - currents["current_high"]
    if not step > 0:
        raise MeasurementError("vtp drew no more current above Vp0 than below it")
    resistance = 0.1 / step

    def spectrum(name):
        data = spice.read_wrdata(workdir / f"noise_{name}.txt")
        return spice.column(data, "frequency"), spice.column(data, "onoise_spectrum")

    prop_f, prop = spectrum("prop")
    int_f, integral = spectrum("int")
    vp0_f, vp0 = spectrum("vp0")
    sources = {
        "proportional pump": ("pump_p", (prop_f, chopped(prop, share))),
        "integral pump": ("pump_i", (int_f, chopped(integral, share))),
        "Vp0 buffer": ("vtp", (vp0_f, vp0)),
        "loop filter resistor": ("vtp", resistor_density(resistance, float(env["temp"]))),
    }
    return sources, resistance
