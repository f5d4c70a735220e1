import numpy as np


class MeasurementError(ValueError):
    pass


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError("time and value must be equal one-dimensional arrays")
    if t.size < 2:
        raise MeasurementError("waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time runs backwards")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _waveform(t, v)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be rise or fall, not {edge!r}")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, t_start=0.0):
    """Mean frequency from the rising crossings after t_start."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= t_start]
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} rising crossings of {level} after {t_start}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(t, v, level, t_start=0.0):
    """Mean share of each whole period spent above level, in percent."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[rises >= t_start]
    if rises.size < 2:
        raise MeasurementError("fewer than two whole periods")
    shares = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} falling edges in one period")
        shares.append((inside[0] - start) / (stop - start))
    return 100.0 * float(np.mean(shares))


def phase_errors(ref_edges, fb_edges):
    """Feedback edge time less reference edge time, for each reference edge.

    Each reference edge is paired with the nearest feedback edge, which must lie
    within half a reference period, and consecutive reference edges must pair
    with consecutive feedback edges; otherwise the loop is not locked.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise MeasurementError("too few edges to pair")
    period = float(np.median(np.diff(ref_edges)))
    index = np.clip(np.searchsorted(fb_edges, ref_edges), 1, max(fb_edges.size - 1, 1))
    after = np.minimum(index, fb_edges.size - 1)
    closer = np.abs(fb_edges[after] - ref_edges) < np.abs(fb_edges[index - 1] - ref_edges)
    nearest = np.where(closer, after, index - 1)
    errors = fb_edges[nearest] - ref_edges
    if np.any(np.abs(errors) > period / 2):
        raise MeasurementError("a feedback edge is more than half a period from its reference edge")
    if np.any(np.diff(nearest) != 1):
        raise MeasurementError("feedback edges do not pair one to one with reference edges")
    return errors


def residual(ref_edges, fb_edges, cycles=10):
    """Largest magnitude of the phase error over the last cycles, in seconds."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles:
        raise MeasurementError(f"only {ref_edges.size} reference edges for {cycles} cycles")
    fb_edges = np.asarray(fb_edges, dtype=float)
    last = ref_edges[-cycles:]
    # a feedback edge still to come after the run's end would pair wrongly
    if fb_edges.size == 0 or fb_edges[-1] < last[-1] - 0.5 * float(np.median(np.diff(ref_edges))):
        raise MeasurementError("the run ends before the last feedback edge")
    return float(np.max(np.abs(phase_errors(last, fb_edges))))


def band_overlap_pct(bands):
    """Least overlap of adjacent bands as a share of the narrower one.

    bands: (low, high) frequency of each band, in code order.  A gap gives a
    negative share.
    """
    bands = np.asarray(bands, dtype=float)
    if bands.ndim != 2 or bands.shape[1] != 2 or bands.shape[0] < 2:
        raise MeasurementError("need at least two (low, high) bands")
    if not np.all(np.isfinite(bands)):
        raise MeasurementError("band edge is not finite")
    if np.any(bands[:, 1] <= bands[:, 0]):
        raise MeasurementError("a band's high edge is not above its low edge")
    shares = []
    for (low_a, high_a), (low_b, high_b) in zip(bands[:-1], bands[1:]):
        overlap = min(high_a, high_b) - max(low_a, low_b)
        shares.append(100.0 * overlap / min(high_a - low_a, high_b - low_b))
    return float(min(shares))


def tone(t, v, frequency_hz, periods):
    """Complex amplitude (peak) of v at frequency_hz over the last whole periods."""
    t, v = _waveform(t, v)
    span = periods / frequency_hz
    start = t[-1] - span
    if start < t[0]:
        raise MeasurementError(f"waveform is shorter than {periods} periods")
    grid = np.linspace(start, t[-1], 64 * periods, endpoint=False)
    samples = np.interp(grid, t, v)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency_hz * grid))


def spur_dbc(t, v, f_ref, kv_hz_per_v, periods=8):
    """Reference spur from control-voltage ripple, narrowband FM.

    v and kv_hz_per_v may be sequences (vtp with Kvp, vti with Kvi); their
    tones add as phasors before the spur is taken.
    """
    if np.ndim(v) == 1 and np.ndim(kv_hz_per_v) == 0:
        v, kv_hz_per_v = [v], [kv_hz_per_v]
    if len(v) != len(kv_hz_per_v):
        raise MeasurementError("one gain is needed for each control voltage")
    if all(np.ptp(np.asarray(node, dtype=float)) == 0 for node in v):
        raise MeasurementError("control voltages are flat")
    deviation = sum(gain * tone(t, node, f_ref, periods) for node, gain in zip(v, kv_hz_per_v))
    index = abs(deviation) / f_ref
    if index == 0:
        raise MeasurementError("no ripple at the reference frequency")
    return float(20.0 * np.log10(index / 2.0))


def static_error(offsets, charges):
    """Offset at which the net charge a cycle crosses zero, interpolated.

    offsets in any unit, in rising order; charges of the same length.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.size < 2:
        raise MeasurementError("need at least two offsets with a charge each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasurementError("offset or charge is not finite")
    if np.any(np.diff(offsets) <= 0):
        raise MeasurementError("offsets must rise")
    for index in range(offsets.size - 1):
        q0, q1 = charges[index], charges[index + 1]
        if q0 == 0:
            return float(offsets[index])
        if q0 * q1 < 0:
            return float(offsets[index] - q0 * (offsets[index + 1] - offsets[index]) / (q1 - q0))
    if charges[-1] == 0:
        return float(offsets[-1])
    raise MeasurementError("net charge keeps one sign over the offsets tried")


def settling_time(t, v, final, band):
    """Time from which v stays within band of final to the end of the record, interpolated at the last exit."""
    t, v = _waveform(t, v)
    if not band > 0:
        raise MeasurementError(f"settling band must be positive, not {band}")
    error = np.abs(v - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return float(t[0])
    last = outside[-1]
    if last == v.size - 1:
        raise MeasurementError(f"still {error[-1]:.4g} from {final:.4g} at the end of the record")
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]))


def step_response(ref_edges, fb_edges, enable):
    """Phase error of a phase step at the PFD inputs, one value a reference cycle.

    Returns the time of each reference edge after the enable, counted from the first
    of them, and the feedback edge less that reference edge (positive when fb lags).
    Time starts at the first reference edge rather than at the enable because the
    pumps first act there, and the part of a period between the two differs from
    one run to the next.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.ndim != 1 or not np.all(np.isfinite(ref_edges)):
        raise MeasurementError("reference edges must be finite and one-dimensional")
    ref = ref_edges[ref_edges > enable]
    if ref.size < 2:
        raise MeasurementError("fewer than two reference edges after the enable")
    return ref - ref[0], phase_errors(ref, fb_edges)


def _settled_step(times, errors, band, cycles):
    """Checked phase-step response, settled within band over its last cycles."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise MeasurementError("times and errors must be equal one-dimensional arrays")
    if times.size < cycles + 2:
        raise MeasurementError(f"{times.size} cycles of response, fewer than {cycles + 2}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise MeasurementError("the response holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("the response's times do not rise")
    if np.any(np.abs(errors[-cycles:]) > band):
        raise MeasurementError("the response has not settled within its last cycles")
    if abs(errors[0]) <= band:
        raise MeasurementError("the response starts inside the settling band")
    return times, errors


def overshoot(times, errors, band=20e-12, cycles=10):
    """Peak of a phase-step response past zero error, as a magnitude in seconds.

    After the error first crosses zero, the largest error on the far side is taken.
    The overshoot follows the loop's damping (the integral zero against the crossover,
    and the C3 pole), which is what the comparison of the model with the transistors
    tests, whereas the first error is set by the bench. The errors must be given about
    the loop's rest point. A loop rests at the integral pump's static offset, not at
    zero, so the caller subtracts that rest (rest_point), which is the final value only
    when the run starts at rest and lasts long enough: a run that starts off frequency
    is still pulling its error back at the end. A response that never crosses zero
    fails, since a zero would make the comparison meaningless.
    """
    _, errors = _settled_step(times, errors, band, cycles)
    far_side = -np.sign(errors[0]) * errors
    crossed = np.nonzero(far_side > 0)[0]
    if crossed.size == 0:
        raise MeasurementError("the response never crosses zero")
    return float(np.max(far_side[crossed[0]:]))


def step_settling(times, errors, band=20e-12, cycles=10):
    """Time after which a phase-step response stays within band of zero error, in seconds.

    The band is the lock row's 20 ps, about the rest point as under overshoot, and the
    last cycles must lie inside it. The time is interpolated between the last
    cycle outside the band and the next, so it is not rounded to whole reference periods.
    """
    times, errors = _settled_step(times, errors, band, cycles)
    return settling_time(times, errors, 0.0, band)


def rest_point(errors, cycles=10):
    """Mean phase error over the last cycles of a response, where the loop has come to rest."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < cycles or cycles < 1:
        raise MeasurementError(f"{errors.size} cycles of response, fewer than the {cycles} to rest on")
    if not np.all(np.isfinite(errors[-cycles:])):
        raise MeasurementError("the response holds a value that is not finite")
    return float(np.mean(errors[-cycles:]))


def agreement_pct(value, reference):
    """Distance of value from reference, in per cent of the reference's magnitude."""
    value, reference = float(value), float(reference)
    if not (np.isfinite(value) and np.isfinite(reference)):
        raise MeasurementError("a figure to compare is not finite")
    if reference == 0:
        raise MeasurementError("the reference figure is zero")
    return 100.0 * abs(value - reference) / abs(reference)


def fm_deviation(t, v, frequency_hz, start):
    """Frequency deviation of a carrier at frequency_hz, from the rising crossings of v through zero after start.

    Returns the complex peak deviation D in Hz, such that the carrier's frequency moves by
    Im(D exp(j 2 pi frequency_hz (t - start))): a deviation in phase with a sine that starts
    at start is real and positive. Each carrier period gives its mean frequency at its middle,
    and a constant, a linear drift and the tone are fitted to them. The crossings must cover
    one period of the tone.
    """
    if not (np.isfinite(frequency_hz) and frequency_hz > 0):
        raise MeasurementError(f"modulation frequency {frequency_hz!r} is not positive")
    edges = crossings(t, v, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 8:
        raise MeasurementError(f"only {edges.size} carrier periods after {start:.4g} s")
    if edges[-1] - start < 1.0 / frequency_hz - 2.0 * float(np.median(np.diff(edges))):
        raise MeasurementError("the carrier's crossings cover less than one period of the modulation")
    periods = np.diff(edges)
    # a lost or extra crossing shows as a period far from the rest
    if np.any(np.abs(periods / np.median(periods) - 1.0) > 0.2):
        raise MeasurementError("the carrier's periods are uneven, a crossing is missing or extra")
    middle = (edges[:-1] + edges[1:]) / 2.0 - start
    angle = 2.0 * np.pi * frequency_hz * middle
    design = np.column_stack([np.ones_like(middle), middle, np.sin(angle), np.cos(angle)])
    solution = np.linalg.lstsq(design, 1.0 / periods, rcond=None)[0]
    # the mean over a carrier period shrinks the tone by sinc(f T)
    return complex(solution[2], solution[3]) / np.sinc(frequency_hz * float(np.mean(periods)))
