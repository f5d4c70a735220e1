"""Small-signal equations of the dual-path loop.

With the gains in Hz/V and the pumps' charge gains in A, the open loop is

    L(s) = (Kvp Gp(s) R Ip / (1 + s R Cp) + Kvi Gi(s) Ii / (s C1)) exp(-s Td) / (N s)

where Cp is C3 with the proportional varactor's load on vtp, C1 includes the
main varactor's load on vti, and Td is the sampling delay of the phase
detector, half a reference period unless given. Kvp and Kvi are the gains with
the varactor gates held at their bias. Each varactor Cv sits behind its
coupling capacitor Cc with its gate biased through a conductance Gb, so the
share of a port's voltage that reaches it is

    G(s) = (1 + s Cc / Gb) / (1 + s (Cc + Cv) / Gb)

one at DC and Cc / (Cc + Cv) above the gates' corner, near 40 kHz. The loads in
Cp and C1 are taken above that corner, as Cv in series with Cc.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.special import comb

from rimtank.measure import MeasurementError

GRID_POINTS = 4000
# terms of the Euler inversion of the step response, good to about nine digits in double precision
EULER_TERMS = 15


def _positive(owner, names):
    for name in names:
        value = getattr(owner, name)
        if not (np.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} must be positive and finite, not {value!r}")


@dataclass
class Gate:
    """A port's varactor behind its coupling capacitor, with its gate biased through a conductance."""
    coupling: float
    varactor: float
    conductance: float

    def __post_init__(self):
        _positive(self, ("coupling", "varactor", "conductance"))

    @property
    def share(self):
        """Part of a fast step on the port that reaches the varactor."""
        return self.coupling / (self.coupling + self.varactor)

    @property
    def corner_hz(self):
        return self.conductance / (self.coupling + self.varactor) / (2 * np.pi)

    def response(self, s):
        return (1 + s * self.coupling / self.conductance) / (1 + s * (self.coupling + self.varactor) / self.conductance)


def port_gain(kv, gate, s):
    """Kv G(s), or Kv alone for a port whose varactor gates are held."""
    return kv if gate is None else kv * gate.response(s)


@dataclass
class Loop:
    kvp: float
    kvi: float
    r: float
    ip: float
    ii: float
    c1: float
    cp: float
    n: int = 16
    f_ref: float = 156.25e6
    delay: float | None = None
    gate_p: Gate | None = None
    gate_i: Gate | None = None

    def __post_init__(self):
        _positive(self, ("kvp", "kvi", "r", "ip", "ii", "c1", "cp", "n", "f_ref"))
        for name in ("gate_p", "gate_i"):
            if getattr(self, name) is not None and not isinstance(getattr(self, name), Gate):
                raise MeasurementError(f"{name} must be a Gate or None")
        if self.delay is None:
            self.delay = 0.5 / self.f_ref
        elif not (np.isfinite(self.delay) and self.delay >= 0):
            raise MeasurementError(f"sampling delay must be zero or positive, not {self.delay!r}")

    @property
    def proportional(self):
        """Kvp R Ip in 1/s, above the gates' corner."""
        return self.kvp * _share(self.gate_p) * self.r * self.ip

    @property
    def integral(self):
        """Kvi Ii / C1 in 1/s^2, above the gates' corner."""
        return self.kvi * _share(self.gate_i) * self.ii / self.c1

    @property
    def pole_hz(self):
        return 1.0 / (2 * np.pi * self.r * self.cp)

    @property
    def zero_hz(self):
        return self.integral / self.proportional / (2 * np.pi)


def _share(gate):
    return 1.0 if gate is None else gate.share


def loop_gain(loop, s):
    """L(s) at complex s."""
    kvp = port_gain(loop.kvp, loop.gate_p, s)
    kvi = port_gain(loop.kvi, loop.gate_i, s)
    paths = kvp * loop.r * loop.ip / (1 + s * loop.r * loop.cp) + kvi * loop.ii / (s * loop.c1)
    return paths * np.exp(-s * loop.delay) / (loop.n * s)


def open_loop(loop, frequency):
    return loop_gain(loop, 2j * np.pi * np.asarray(frequency, dtype=float))


def closed_loop(loop, frequency):
    """Output phase over reference phase, divided by N so that it is one at DC."""
    gain = open_loop(loop, frequency)
    return gain / (1 + gain)


def _grid(loop):
    return np.logspace(np.log10(loop.f_ref * 1e-5), np.log10(loop.f_ref / 2), GRID_POINTS)


def _first_crossing(function, grid, level):
    values = function(grid)
    below = np.nonzero(values < level)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasurementError(f"no crossing of {level:g} between {grid[0]:.3g} and {grid[-1]:.3g} Hz")
    index = below[0]
    return brentq(lambda f: function(f) - level, grid[index - 1], grid[index], xtol=1e-6 * grid[index])


def crossover_hz(loop):
    """Lowest frequency at which the open-loop gain falls to one."""
    return _first_crossing(lambda f: np.abs(open_loop(loop, f)), _grid(loop), 1.0)


def phase_margin_deg(loop):
    angle = np.degrees(np.angle(open_loop(loop, crossover_hz(loop))))
    # the two integrators start the phase at -180, so wrap into (-360, 0]
    return float(180.0 + (angle - 360.0 if angle > 0 else angle))


def bandwidth_hz(loop):
    """Closed-loop -3 dB frequency, past any peaking."""
    return _first_crossing(lambda f: np.abs(closed_loop(loop, f)), _grid(loop), 1 / np.sqrt(2))


def peaking_db(loop):
    return float(20 * np.log10(np.max(np.abs(closed_loop(loop, _grid(loop))))))


def step_response(loop, times, step=1.0):
    """Phase error (fb behind ref) at times after the reference steps ahead by step, in the units of step.

    The error is step / (s (1 + L(s))), inverted by the Euler method of Abate and Whitt, which
    keeps to the right half-plane where the sampling delay stays bounded.
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)) or np.any(times <= 0):
        raise MeasurementError("step response times must be positive and finite")
    terms = EULER_TERMS
    beta = terms * np.log(10) / 3 + 1j * np.pi * np.arange(2 * terms + 1)
    weights = np.ones(2 * terms + 1)
    weights[0] = 0.5
    weights[-1] = 2.0 ** -terms
    for k in range(1, terms):
        weights[2 * terms - k] = weights[2 * terms - k + 1] + 2.0 ** -terms * comb(terms, k)
    weights *= (-1.0) ** np.arange(2 * terms + 1)

    s = beta[None, :] / times[:, None]
    error = 1 / (s * (1 + loop_gain(loop, s)))
    values = 10 ** (terms / 3) / times * np.sum(weights * error.real, axis=1)
    return step * values


def sizing(kvp_r_ip, kvi, fc_ratio_zero=6.0, n=16):
    """Ii / C1 in V/s that puts the integral zero at the crossover over fc_ratio_zero."""
    omega_c = kvp_r_ip / n
    return omega_c / fc_ratio_zero * kvp_r_ip / kvi


def trim_constant(kvp_r_ip, measure_code, cycles=1024, n=16, f_ref=156.25e6):
    """Count difference times code that meets kvp_r_ip.

    The trim forces vtp to Vp0 plus and minus Ip R at measure_code for cycles
    reference periods each and counts fb, so the count difference is
    2 measure_code Kvp R Iu cycles / (N f_ref) for a unit current Iu.
    """
    return kvp_r_ip * 2 * measure_code * cycles / (n * f_ref)
