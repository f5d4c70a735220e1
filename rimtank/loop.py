"""Small-signal equations of the dual-path loop.

With the gains in Hz/V and the pumps' charge gains in A, the open loop is

    L(s) = (Kvp R Ip / (1 + s R Cp) + Kvi Ii / (s C1)) exp(-s Td) / (N s)

where Cp is C3 with the proportional varactor's load on vtp, C1 includes the
main varactor's load on vti, and Td is the sampling delay of the phase
detector, half a reference period unless given.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from rimtank.measure import MeasurementError

GRID_POINTS = 4000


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

    def __post_init__(self):
        for name in ("kvp", "kvi", "r", "ip", "ii", "c1", "cp", "n", "f_ref"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise MeasurementError(f"loop parameter {name} must be positive and finite, not {value!r}")
        if self.delay is None:
            self.delay = 0.5 / self.f_ref
        elif not (np.isfinite(self.delay) and self.delay >= 0):
            raise MeasurementError(f"sampling delay must be zero or positive, not {self.delay!r}")

    @property
    def proportional(self):
        """Kvp R Ip in 1/s."""
        return self.kvp * self.r * self.ip

    @property
    def integral(self):
        """Kvi Ii / C1 in 1/s^2."""
        return self.kvi * self.ii / self.c1

    @property
    def pole_hz(self):
        return 1.0 / (2 * np.pi * self.r * self.cp)

    @property
    def zero_hz(self):
        return self.integral / self.proportional / (2 * np.pi)


def open_loop(loop, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    paths = loop.proportional / (1 + s * loop.r * loop.cp) + loop.integral / s
    return paths * np.exp(-s * loop.delay) / (loop.n * s)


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
