"""Supply ripple measurements"""

import math

import numpy as np

from .measure import MeasureError, _number, _samples, _times

# Samples a modulation period needs before a tone can be fitted
LEAST_PER_PERIOD = 4


def whole_periods(times, f_mod):
    """Mask of the samples inside the longest run of whole periods of f_mod from the first."""
    times = _times(times, "times", least=2)
    f_mod = _number(f_mod, "f_mod", positive=True)
    periods = math.floor((times[-1] - times[0]) * f_mod * (1 + 1e-9))
    if periods < 1:
        raise MeasureError(f"samples span {times[-1] - times[0]:.4e} s, less than one period "
                           f"of {f_mod:.4g} Hz")
    return times <= times[0] + periods / f_mod * (1 + 1e-9)


def tone(times, values, f_mod, order=2):
    """Phasor P of the tone at f_mod in values, fitted with a polynomial trend.

    values ~ trend(t) + Re(P exp(j 2 pi f_mod t)), over whole periods of f_mod
    from the first sample, so the phase is referred to t = 0.
    """
    times = _times(times, "times", least=2)
    values = _samples(values, "values", least=2)
    if times.size != values.size:
        raise MeasureError(f"{times.size} times but {values.size} values")
    f_mod = _number(f_mod, "f_mod", positive=True)
    if isinstance(order, bool) or not isinstance(order, int) or order < 0:
        raise MeasureError(f"order must be a count, got {order!r}")

    # Keep whole periods
    inside = whole_periods(times, f_mod)
    times, values = times[inside], values[inside]
    periods = round((times[-1] - times[0]) * f_mod)
    if times.size < max(LEAST_PER_PERIOD * periods, order + 4):
        raise MeasureError(f"{times.size} samples over {periods} periods of {f_mod:.4g} Hz "
                           "are too few for the fit")

    # Fit the trend and the tone together
    span = times[-1] - times[0]
    scaled = 2.0 * (times - times[0]) / span - 1.0
    angle = 2.0 * np.pi * f_mod * times
    columns = [scaled ** power for power in range(order + 1)]
    columns += [np.cos(angle), np.sin(angle)]
    design = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(design, values, rcond=None)
    if rank < design.shape[1]:
        raise MeasureError("the samples cannot separate the tone from the trend")
    return complex(solution[-2], -solution[-1])


def displacement(edges, base_edges):
    """Shift of each edge from its partner in the run without ripple.

    Returns the partners' times and the shifts, positive for a late edge. Every
    edge must have one partner within a quarter period.
    """
    edges = _times(edges, "edges", least=3)
    base_edges = _times(base_edges, "base edges", least=3)
    period = float(np.median(np.diff(base_edges)))
    after = np.clip(np.searchsorted(base_edges, edges), 1, base_edges.size - 1)
    before = after - 1
    nearest = np.where(edges - base_edges[before] <= base_edges[after] - edges, before, after)
    shift = edges - base_edges[nearest]
    keep = np.abs(shift) < period / 4
    if np.count_nonzero(keep) < 3:
        raise MeasureError("fewer than three edges have a partner within a quarter period")
    inner = (edges >= base_edges[0]) & (edges <= base_edges[-1])
    if np.any(inner & ~keep):
        first = edges[inner & ~keep][0]
        raise MeasureError(f"the edge at {first:.6e} s has no partner within a quarter period")
    if np.any(np.diff(nearest[keep]) == 0):
        raise MeasureError("two edges share one partner in the run without ripple")
    return base_edges[nearest[keep]], shift[keep]


def edge_phasor(edges, base_edges, f_mod, start, order=2):
    """Phasor of the edge shift at f_mod, from start over whole periods, in seconds."""
    start = _number(start, "start")
    times, shift = displacement(edges, base_edges)
    late = times >= start
    if np.count_nonzero(late) < 3:
        raise MeasureError(f"fewer than three edges after {start:.4e} s")
    return tone(times[late], shift[late], f_mod, order)


def level_phasor(times, values, base_times, base_values, f_mod, start, order=2):
    """Phasor at f_mod of a waveform less the same waveform of the run without ripple."""
    times = _times(times, "times", least=2)
    values = _samples(values, "values", least=2)
    base_times = _times(base_times, "base times", least=2)
    base_values = _samples(base_values, "base values", least=2)
    if times.size != values.size or base_times.size != base_values.size:
        raise MeasureError("times and values differ in length")
    start = _number(start, "start")
    late = (times >= start) & (times <= base_times[-1])
    difference = values[late] - np.interp(times[late], base_times, base_values)
    return tone(times[late], difference, f_mod, order)


def ring_shift_per_volt(sensitivity, f_mod, f_osc):
    """Edge shift phasor of a ring whose frequency moves by sensitivity (Hz/V, complex).

    A ring that runs fast on the crest of the ripple gains phase, so its edges come
    early a quarter period later: shift = -sensitivity / (j 2 pi f_mod f_osc).
    """
    f_mod = _number(f_mod, "f_mod", positive=True)
    f_osc = _number(f_osc, "f_osc", positive=True)
    sensitivity = complex(sensitivity)
    if not (math.isfinite(sensitivity.real) and math.isfinite(sensitivity.imag)):
        raise MeasureError(f"sensitivity is not finite: {sensitivity}")
    return -sensitivity / (2j * math.pi * f_mod * f_osc)


def _phasor(value, name):
    try:
        value = complex(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise MeasureError(f"{name} is not finite: {value}")
    return value


def through_loop(ring, outputs, error):
    """Output phasors with the ring's part taken through the loop's error transfer.

    Each output's own part (its phasor less the ring's) passes unshaped.
    """
    ring = _phasor(ring, "ring phasor")
    error = _phasor(error, "error transfer")
    if not outputs:
        raise MeasureError("no output phasors")
    return {name: ring * error + (_phasor(value, name) - ring)
            for name, value in outputs.items()}


def worst_pp(phasors):
    """Name and peak-to-peak size of the largest phasor."""
    if not phasors:
        raise MeasureError("no phasors to judge")
    sizes = {name: 2.0 * abs(_phasor(value, name)) for name, value in phasors.items()}
    name = max(sizes, key=sizes.get)
    return name, sizes[name]


# Time constants a settling fit may return
SETTLING_GRID = np.logspace(math.log10(20e-12), math.log10(50e-9), 601)


def settling(times, values, start):
    """Size a and time constant tau of values ~ a exp(-(t - start) / tau).

    A time constant at either end of SETTLING_GRID means that the record does not
    show the settling, which raises.
    """
    times = _times(times, "times", least=4)
    values = _samples(values, "values", least=4)
    if times.size != values.size:
        raise MeasureError(f"{times.size} times but {values.size} values")
    start = _number(start, "start")
    if times[0] < start:
        raise MeasureError("a sample lies before the start of the settling")

    # Solve for the size at each time constant and keep the best
    decays = np.exp(-(times[None, :] - start) / SETTLING_GRID[:, None])
    sizes = (decays @ values) / np.sum(decays ** 2, axis=1)
    residuals = np.sum((values[None, :] - sizes[:, None] * decays) ** 2, axis=1)
    best = int(np.argmin(residuals))
    if best in (0, SETTLING_GRID.size - 1):
        raise MeasureError(f"no settling between {SETTLING_GRID[0]:.1e} and "
                           f"{SETTLING_GRID[-1]:.1e} s in the record")
    return float(sizes[best]), float(SETTLING_GRID[best])
