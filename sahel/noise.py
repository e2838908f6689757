"""Noise part of the loop model"""

import dataclasses
import math
import typing

import numpy as np

from . import model

# Where a source enters the loop
REFERENCE = "reference"
OSCILLATOR = "oscillator"
OUTPUT = "output"
PLACES = (REFERENCE, OSCILLATOR, OUTPUT)


@dataclasses.dataclass(frozen=True)
class Source:
    """One noise source as the one-sided PSD of excess time (s^2/Hz) where it enters.

    A reference source is excess time at the detector's input, which the closed loop
    passes as H. An oscillator source is the free-running ring's excess time, which
    the loop passes as 1 - H. An output source is added after the loop.
    """
    name: str
    place: str
    psd: typing.Callable[[np.ndarray], np.ndarray]

    def __post_init__(self):
        if not self.name.isidentifier():
            raise ValueError(f"source name must be an identifier, got {self.name!r}")
        if self.place not in PLACES:
            raise ValueError(f"{self.name}: place must be one of {PLACES}, got {self.place!r}")


def white_edges(name, place, sigma, rate):
    """Source of independent edge errors of sigma seconds rms at rate edges a second.

    Its one-sided PSD is flat at 2 sigma^2 / rate up to rate / 2.
    """
    for label, value in (("sigma", sigma), ("rate", rate)):
        if not math.isfinite(value) or value < 0 or (label == "rate" and value == 0):
            raise ValueError(f"{name}: {label} must be finite and positive, got {value}")
    level = 2 * sigma ** 2 / rate

    def psd(f):
        f = np.asarray(f, dtype=float)
        return np.where(f <= rate / 2, level, 0.0)

    return Source(name, place, psd)


def tabulated(name, place, frequencies, psd):
    """Source from a PSD simulated on a grid, interpolated on log scales.

    A frequency outside the grid is refused rather than extrapolated.
    """
    f = np.asarray(frequencies, dtype=float)
    level = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.size < 2 or f.shape != level.shape:
        raise ValueError(f"{name}: need a grid of at least two frequencies and one PSD value each")
    if not np.all(np.isfinite(f)) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError(f"{name}: frequencies must be positive, finite and increasing")
    if not np.all(np.isfinite(level)) or np.any(level <= 0):
        raise ValueError(f"{name}: PSD must be positive and finite")
    log_f, log_level = np.log(f), np.log(level)

    def interpolated(points):
        points = np.asarray(points, dtype=float)
        if np.any(points < f[0] * (1 - 1e-9)) or np.any(points > f[-1] * (1 + 1e-9)):
            raise ValueError(f"{name}: asked outside {f[0]:.3g} to {f[-1]:.3g} Hz")
        return np.exp(np.interp(np.log(points), log_f, log_level))

    return Source(name, place, interpolated)


# Band and carrier of the jitter figure
BAND = (100e3, 125e6)
F_CARRIER = 3.0e9

TOTAL = "total"

# Points a decade of the integration grid; the peaking spans about half a decade
PER_DECADE = 400


def shaping(loop, place, f):
    """|transfer|^2 from a place to the output's excess time."""
    h = model.closed_loop(loop, f)
    if place == REFERENCE:
        return np.abs(h) ** 2
    if place == OSCILLATOR:
        return np.abs(1 - h) ** 2
    if place == OUTPUT:
        return np.ones_like(np.abs(h))
    raise ValueError(f"place must be one of {PLACES}, got {place!r}")


def _checked(sources):
    sources = list(sources)
    if not sources:
        raise ValueError("no noise sources")
    for source in sources:
        if not isinstance(source, Source):
            raise ValueError(f"not a noise source: {source!r}")
    names = [source.name for source in sources]
    if len(set(names)) != len(names) or TOTAL in names:
        raise ValueError(f"source names must differ from each other and from {TOTAL!r}: {names}")
    return sources


def output_psd(loop, sources, f):
    """Output excess-time PSD (s^2/Hz) of each source, by name."""
    f = np.asarray(f, dtype=float)
    result = {}
    for source in _checked(sources):
        level = np.asarray(source.psd(f), dtype=float) * np.ones_like(f)
        if not np.all(np.isfinite(level)) or np.any(level < 0):
            raise ValueError(f"{source.name}: PSD is negative or not finite")
        result[source.name] = level * shaping(loop, source.place, f)
    return result


def grid(band=BAND, per_decade=PER_DECADE):
    low, high = band
    if not (math.isfinite(low) and math.isfinite(high)) or low <= 0 or high <= low:
        raise ValueError(f"band must run upwards from a positive frequency, got {band}")
    count = max(2, int(math.ceil(per_decade * math.log10(high / low))) + 1)
    return np.logspace(math.log10(low), math.log10(high), count)


class Jitter(typing.NamedTuple):
    total: float
    by_source: dict


def jitter(loop, sources, band=BAND):
    """Integrated rms jitter (s) of each source over the band, and their root sum."""
    f = grid(band)
    densities = output_psd(loop, sources, f)
    by_source = {name: math.sqrt(np.trapezoid(level, f)) for name, level in densities.items()}
    total = math.sqrt(sum(value ** 2 for value in by_source.values()))
    return Jitter(total, by_source)


def phase_noise_dbc(loop, sources, f, f0=F_CARRIER):
    """Output phase noise L(f) = (2 pi f0)^2 S_t / 2 in dBc/Hz, by source and in total."""
    densities = output_psd(loop, sources, f)
    densities[TOTAL] = sum(densities.values())
    scale = (2 * math.pi * f0) ** 2 / 2
    with np.errstate(divide="ignore"):
        return {name: 10 * np.log10(scale * level) for name, level in densities.items()}


def figure_of_merit_db(sigma, power):
    """10 log10((sigma / 1 s)^2 (P / 1 mW)), sigma in seconds and P in watts."""
    for label, value in (("sigma", sigma), ("power", power)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{label} must be positive and finite, got {value}")
    return 10 * math.log10(sigma ** 2 * power / 1e-3)


# Detector and pump

def pump_time_per_current(icp, f_ref):
    """Time error at the detector (s) that gives one ampere of mean pump current.

    Both edges compare, so a time error dt gives 2 Icp dt / T_ref of mean current.
    """
    if not (math.isfinite(icp) and math.isfinite(f_ref)) or icp <= 0 or f_ref <= 0:
        raise ValueError(f"pump current and reference rate must be positive, got {icp}, {f_ref}")
    return 1 / (2 * icp * f_ref)


def pump_source(frequencies, on_density, off_density, on_fraction, icp, f_ref, name="pump"):
    """Pump current noise (A^2/Hz with both halves on and with both off) as reference time."""
    if not math.isfinite(on_fraction) or not 0 < on_fraction < 1:
        raise ValueError(f"{name}: on-time fraction must lie between 0 and 1, got {on_fraction}")
    on_density = np.asarray(on_density, dtype=float)
    off_density = np.asarray(off_density, dtype=float)
    if np.any(~np.isfinite(on_density)) or np.any(~np.isfinite(off_density)) \
            or np.any(on_density < 0) or np.any(off_density < 0):
        raise ValueError(f"{name}: current densities must be finite and not negative")
    current = on_density * on_fraction + off_density * (1 - on_fraction)
    return tabulated(name, REFERENCE, frequencies,
                     current * pump_time_per_current(icp, f_ref) ** 2)


# Filter resistor

BOLTZMANN = 1.380649e-23


def resistor_transfer(loop, f):
    """vctrl over a noise voltage in series with R, pump open: (C1/(C1+C2)) / (1 + s tau_p)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (loop.c1 / (loop.c1 + loop.c2)) / (1 + s * loop.tau_p)


def free_running_time(kvco, f0, f, voltage_psd):
    """Free-running excess-time PSD of a voltage PSD on a tuning input of kvco Hz/V."""
    f = np.asarray(f, dtype=float)
    return (kvco / f0) ** 2 * np.asarray(voltage_psd, dtype=float) / (2 * np.pi * f) ** 2


def resistor_source(loop, temp_c, f0, name="filter_resistor"):
    """4kTR of the filter resistor on vctrl, as the free-running ring's excess time."""
    kelvin = temp_c + 273.15
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise ValueError(f"{name}: temperature must be above absolute zero, got {temp_c} C")
    level = 4 * BOLTZMANN * kelvin * loop.r

    def psd(f):
        f = np.asarray(f, dtype=float)
        vctrl = level * np.abs(resistor_transfer(loop, f)) ** 2
        return free_running_time(loop.kvco, f0, f, vctrl)

    return Source(name, OSCILLATOR, psd)


# Ring supply

def rail_gain(f, k_low, k_high, pole):
    """Ring sensitivity to its rail (Hz/V): k_low at DC, falling to k_high above the pole."""
    f = np.asarray(f, dtype=float)
    return k_high + (k_low - k_high) / (1 + 1j * f / pole)


def rail_source(frequencies, voltage_density, k_low, k_high, pole, f0, name="regulator"):
    """Regulator output noise (V^2/Hz) through the ring's rail sensitivity, as ring time."""
    for label, value in (("k_low", k_low), ("k_high", k_high), ("pole", pole)):
        if not math.isfinite(value):
            raise ValueError(f"{name}: {label} is not finite")
    if pole <= 0:
        raise ValueError(f"{name}: pole must be positive, got {pole}")
    f = np.asarray(frequencies, dtype=float)
    gain = np.abs(rail_gain(f, k_low, k_high, pole))
    return tabulated(name, OSCILLATOR, f, free_running_time(gain, f0, f, voltage_density))
