"""Phase-domain loop model"""

import dataclasses
import math
import typing

import numpy as np
from scipy import linalg, optimize, signal

GAIN_TARGET = 120e-6 * 1e9 / 12
GAIN_TOLERANCE = 0.12

# Grid for the searches, wide enough for any loop the pump and ring can make
GRID = np.logspace(3, 11, 16001)


@dataclasses.dataclass(frozen=True)
class Loop:
    icp: float
    kvco: float
    n: float
    r: float
    c1: float
    c2: float
    f_ref: float = 250e6

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.number)):
                raise ValueError(f"{field.name} must be a number, got {value!r}")
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{field.name} must be positive and finite, got {value}")

    @property
    def gain(self):
        """K in G(s) = K (1 + s tau_z) / (s^2 (1 + s tau_p))."""
        return (self.icp / math.pi) * (2 * math.pi * self.kvco) / (self.n * (self.c1 + self.c2))

    @property
    def tau_z(self):
        return self.r * self.c1

    @property
    def tau_p(self):
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)


class GainCode(typing.NamedTuple):
    code: int
    error: float

    @property
    def calibrated(self):
        """True when the chosen code holds I_cp K_vco / N within the calibration tolerance."""
        return abs(self.error) <= GAIN_TOLERANCE


class SweepResult(typing.NamedTuple):
    bw_min: float
    bw_max: float
    peaking_db: float


def _frequencies(f):
    f = np.asarray(f, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("frequencies must be positive and finite")
    return f


def filter_impedance(loop, f):
    s = 2j * np.pi * _frequencies(f)
    c = loop.c1 + loop.c2
    return (1 + s * loop.tau_z) / (s * c * (1 + s * loop.tau_p))


def open_loop(loop, f):
    s = 2j * np.pi * _frequencies(f)
    detector = loop.icp / np.pi
    oscillator = 2 * np.pi * loop.kvco
    return detector * filter_impedance(loop, f) * oscillator / (loop.n * s)


def closed_loop(loop, f):
    g = open_loop(loop, f)
    return g / (1 + g)


def _refine(function, grid):
    """Root of function on the first sign change over grid."""
    values = function(grid)
    change = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    if change.size == 0:
        return None
    i = change[0]
    return optimize.brentq(lambda x: float(function(x)), grid[i], grid[i + 1], xtol=1e-6, rtol=1e-12)


def bandwidth_hz(loop):
    """Closed-loop -3 dB frequency."""
    f = _refine(lambda f: np.abs(closed_loop(loop, f)) ** 2 - 0.5, GRID)
    if f is None:
        raise ValueError(f"no -3 dB point between {GRID[0]:.0e} and {GRID[-1]:.0e} Hz")
    return f


def peaking_db(loop):
    """Largest closed-loop gain in dB."""
    magnitude = np.abs(closed_loop(loop, GRID))
    i = int(np.argmax(magnitude))
    if i == 0 or i == GRID.size - 1:
        return float(20 * np.log10(magnitude[i]))

    # Refine the peak between the neighbouring grid points
    result = optimize.minimize_scalar(
        lambda x: -abs(closed_loop(loop, 10 ** x)[()]),
        bounds=(math.log10(GRID[i - 1]), math.log10(GRID[i + 1])),
        method="bounded", options={"xatol": 1e-9})
    return float(20 * np.log10(max(-result.fun, magnitude[i])))


def crossover_hz(loop):
    """Frequency where the open-loop gain falls through one."""
    f = _refine(lambda f: np.log(np.abs(open_loop(loop, f))), GRID)
    if f is None:
        raise ValueError(f"no gain crossover between {GRID[0]:.0e} and {GRID[-1]:.0e} Hz")
    return f


def phase_margin_deg(loop):
    # Use the phase in closed form, so it never wraps
    w = 2 * math.pi * crossover_hz(loop)
    phase = -180 + math.degrees(math.atan(w * loop.tau_z) - math.atan(w * loop.tau_p))
    return 180 + phase


def phase_error_step(loop, t, step):
    """Phase error (s) after a reference phase step of step seconds, positive when fb lags."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)):
        raise ValueError("t must be at least two finite times")
    if t[0] < 0 or np.any(np.diff(t) <= 0):
        raise ValueError("t must start at or after zero and increase strictly")
    if not math.isfinite(step):
        raise ValueError(f"step is not finite: {step}")

    # Work in nanoseconds to keep the coefficients near one
    unit = 1e-9
    k = loop.gain * unit ** 2
    a = loop.tau_p / unit
    b = loop.tau_z / unit

    # E / step = 1 - H = 1 / (1 + G) = s^2 (1 + a s) / (s^2 (1 + a s) + k (1 + b s))
    error = signal.lti([a, 1, 0, 0], [a, 1, k * b, k])

    # Integrate the state equation exactly at each time, since lsim needs even steps
    space = error.to_ss()
    poles, vectors = np.linalg.eig(space.A)
    scaled = t[:, None] / unit
    if np.linalg.cond(vectors) < 1e6:
        weights = np.linalg.solve(vectors, space.B[:, 0]) * (space.C[0] @ vectors)
        response = (np.expm1(poles * scaled) / poles) @ weights
        response = response.real + space.D[0, 0]
    else:
        # Fall back to the matrix exponential when the poles nearly coincide
        order = space.A.shape[0]
        augmented = np.zeros((order + 1, order + 1))
        augmented[:order, :order] = space.A
        augmented[:order, order] = space.B[:, 0]
        propagated = linalg.expm(augmented * scaled[:, :, None])
        response = propagated[:, :order, order] @ space.C[0] + space.D[0, 0]
    return step * response


def gain_code(icp_per_code, kvco, n, target=GAIN_TARGET):
    """Pump gain code whose I_cp K_vco / N is nearest target, with its relative error."""
    currents = np.asarray(icp_per_code, dtype=float)
    if currents.shape != (8,):
        raise ValueError(f"need 8 pump currents, one per gain code, got shape {currents.shape}")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError("pump currents must be positive and finite")
    for name, value in (("kvco", kvco), ("n", n), ("target", target)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive and finite, got {value}")

    error = currents * kvco / n / target - 1
    code = int(np.argmin(np.abs(error)))
    return GainCode(code, float(error[code]))


def sweep(loops):
    """Bandwidth range and worst peaking over a set of loops."""
    loops = list(loops)
    if not loops:
        raise ValueError("no loops to sweep")
    bandwidth = [bandwidth_hz(loop) for loop in loops]
    peaking = [peaking_db(loop) for loop in loops]
    return SweepResult(min(bandwidth), max(bandwidth), max(peaking))
