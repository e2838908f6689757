"""Waveform and edge measurements"""

import math
import numbers
import typing

import numpy as np


class MeasureError(ValueError):
    pass


EDGES = ("rise", "fall")


def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value}")
    if positive and value <= 0.0:
        raise MeasureError(f"{name} must be positive, got {value}")
    return value


def _count(value, name, least=1):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise MeasureError(f"{name} must be an integer, got {value!r}")
    if value < least:
        raise MeasureError(f"{name} must be at least {least}, got {value}")
    return int(value)


def _samples(values, name, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < least:
        raise MeasureError(f"{name} has {array.size} values, needs at least {least}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _times(values, name, least=1):
    array = _samples(values, name, least)
    if array.size > 1 and not np.all(np.diff(array) > 0.0):
        raise MeasureError(f"{name} is not strictly increasing")
    return array


def _slope(times):
    index = np.arange(times.size, dtype=float)
    return float(np.polyfit(index, times, 1)[0])


def crossings(t, v, level, edge):
    """Times where v(t) crosses level on the given edge, by linear interpolation."""
    t = _times(t, "t", least=2)
    v = _samples(v, "v", least=2)
    if t.size != v.size:
        raise MeasureError(f"t has {t.size} samples but v has {v.size}")
    level = _number(level, "level")
    if edge not in EDGES:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")

    # A sample exactly on the level counts as above it, so each crossing is found once
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def period_and_frequency(times):
    """Mean period and frequency from edge times of one kind."""
    times = _times(times, "edge times", least=3)
    period = _slope(times)
    return period, 1.0 / period


def duty_pct(rise, fall):
    """Mean duty in percent of one signal from its rising and falling edges."""
    rise = _times(rise, "rising edges", least=3)
    fall = _times(fall, "falling edges", least=1)
    period = _slope(rise)

    # Pair each rise with the next fall
    following = np.searchsorted(fall, rise, side="right")
    paired = following < fall.size
    if np.count_nonzero(paired) < 2:
        raise MeasureError("fewer than two rising edges have a falling edge after them")
    high = fall[following[paired]] - rise[paired]

    # Reject a fall that lands past the next rise
    if np.any(high >= period):
        raise MeasureError("a falling edge is missing between two rising edges")
    return float(np.mean(high) / period * 100.0)


def signed_offsets(ref, fb):
    """Signed offset of each fb edge from the nearest ref edge, positive when fb lags."""
    ref = _times(ref, "ref edges", least=2)
    fb = _times(fb, "fb edges", least=1)

    # Drop fb edges that have no ref edge within half a period
    spacing = float(np.median(np.diff(ref)))
    inside = (fb >= ref[0] - spacing / 2) & (fb <= ref[-1] + spacing / 2)
    fb = fb[inside]
    if fb.size == 0:
        raise MeasureError("no fb edge falls inside the span of the ref edges")

    # Find the nearest ref edge
    after = np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)
    before = after - 1
    index = np.where(fb - ref[before] <= ref[after] - fb, before, after)

    # Reject a ref edge that several fb edges would share, as a cycle slip or a
    # divider glitch makes
    shared = np.flatnonzero(np.diff(index) == 0)
    if shared.size:
        first = shared[0]
        raise MeasureError(f"fb edges at {fb[first]:.6e} and {fb[first + 1]:.6e} s pair with "
                           f"one ref edge at {ref[index[first]]:.6e} s")
    return fb - ref[index], fb


def _mean_offset(ref, fb, last, name):
    offsets, _ = signed_offsets(ref, fb)
    if last is not None:
        last = _count(last, "last")
        if offsets.size < last:
            raise MeasureError(f"{name} edges give {offsets.size} comparisons, fewer than last={last}")
        offsets = offsets[-last:]
    return float(np.mean(offsets))


def signed_static_phase_error(ref_rise, ref_fall, fb_rise, fb_fall, last=None):
    """Mean of the rising and falling offsets, positive when fb lags."""
    rising = _mean_offset(ref_rise, fb_rise, last, "rising")
    falling = _mean_offset(ref_fall, fb_fall, last, "falling")
    return (rising + falling) / 2.0


def static_phase_error(ref_rise, ref_fall, fb_rise, fb_fall, last=None):
    """Size of the static phase error, for holding against a limit."""
    return abs(signed_static_phase_error(ref_rise, ref_fall, fb_rise, fb_fall, last))


def _outside(offsets, window):
    offsets = _samples(offsets, "offsets", least=1)
    window = _number(window, "window", positive=True)
    return np.abs(offsets) > window


def lock_index(offsets, window, count):
    """Index of the first of count consecutive offsets inside the window, or None."""
    outside = _outside(offsets, window)
    count = _count(count, "count")

    run = 0
    for index, out in enumerate(outside):
        run = 0 if out else run + 1
        if run == count:
            return index - count + 1
    return None


def holds_lock(offsets, window, start, dropout=4):
    """True when no dropout consecutive offsets from start on leave the window."""
    outside = _outside(offsets, window)
    if start is None:
        raise MeasureError("no lock to hold: start is None")
    start = _count(start, "start", least=0)
    dropout = _count(dropout, "dropout")
    if outside.size - start < dropout:
        raise MeasureError(f"only {max(outside.size - start, 0)} comparisons after start, "
                           f"too few to judge a dropout of {dropout}")

    run = 0
    for out in outside[start:]:
        run = run + 1 if out else 0
        if run == dropout:
            return False
    return True


def spur_dbc(edge_times, f_mod, f_out=None, detrend=2):
    """Sideband level in dBc at f_mod from the rising edge times of a clock.

    Edges over whole periods of f_mod keep the other reference harmonics out of the fit.
    """
    times = _times(edge_times, "edge times", least=3)
    f_mod = _number(f_mod, "f_mod", positive=True)
    detrend = _count(detrend, "detrend")
    if times.size < detrend + 4:
        raise MeasureError(f"{times.size} edges are too few for a fit of order {detrend}")
    period = _slope(times)
    if f_out is None:
        f_out = 1.0 / period
    f_out = _number(f_out, "f_out", positive=True)
    if times[-1] - times[0] < 1.0 / f_mod:
        raise MeasureError(f"edges span {times[-1] - times[0]:.3e} s, "
                           f"less than one period of {f_mod:.4g} Hz")
    if f_mod >= f_out / 2.0:
        raise MeasureError(f"f_mod {f_mod:.4g} Hz is not below half the edge rate {f_out:.4g} Hz")

    # Fit the polynomial trend and the sinusoid together
    # The sinusoid is taken at the ideal edge times, because the displaced ones would mix the tones
    index = np.linspace(-1.0, 1.0, times.size)
    phase = 2.0 * np.pi * f_mod * period * np.arange(times.size)
    columns = [index ** order for order in range(detrend + 1)]
    columns += [np.sin(phase), np.cos(phase)]
    design = np.column_stack(columns)
    scale = times[-1] - times[0]
    solution, _, rank, _ = np.linalg.lstsq(design, (times - times[0]) / scale, rcond=None)
    if rank < design.shape[1]:
        raise MeasureError("edge times cannot separate the sinusoid from the trend")

    amplitude = math.hypot(solution[-2], solution[-1]) * scale
    if amplitude == 0.0:
        raise MeasureError("no displacement at f_mod, spur level is minus infinity")
    return 20.0 * math.log10(math.pi * f_out * amplitude)


class Spur(typing.NamedTuple):
    figure: float
    level: float
    floor: float
    below_floor: bool


def spur_above_floor(edge_times, f_mod, floor_at, f_out=None, detrend=2):
    """Sideband at f_mod, held against the same fit's floor at tone-free frequencies.

    The floor is the highest reading of spur_dbc at the frequencies floor_at on the
    same edges, where the clock carries no tone, so it is what the record's own
    residue (a transient the trend leaves, the time step) reads as a spur. A level
    under the floor is not resolved, so the figure is then the floor. Returns the
    figure, the level, the floor and whether the level lay under the floor.
    """
    frequencies = _samples(floor_at, "floor frequencies")
    level = spur_dbc(edge_times, f_mod, f_out, detrend)
    floor = max(spur_dbc(edge_times, float(f), f_out, detrend) for f in frequencies)
    return Spur(max(level, floor), level, floor, bool(level < floor))


def _response(t, e, name):
    t = _times(t, f"t_{name}", least=2)
    e = _samples(e, f"e_{name}", least=2)
    if t.size != e.size:
        raise MeasureError(f"t_{name} has {t.size} samples but e_{name} has {e.size}")
    return t, e


def step_mismatch_pct(t_a, e_a, t_b, e_b, step):
    """Largest gap between two phase-error responses as a percentage of the step."""
    t_a, e_a = _response(t_a, e_a, "a")
    t_b, e_b = _response(t_b, e_b, "b")
    step = _number(step, "step")
    if step == 0.0:
        raise MeasureError("step is zero")

    # Compare at the times of a inside the common span
    inside = (t_a >= max(t_a[0], t_b[0])) & (t_a <= min(t_a[-1], t_b[-1]))
    if not np.any(inside):
        raise MeasureError("the two responses share no time span")
    gap = e_a[inside] - np.interp(t_a[inside], t_b, e_b)
    return float(np.max(np.abs(gap)) / abs(step) * 100.0)


def band_overlap_pct(bands):
    """Least overlap of adjacent bands in percent of their mean centre, negative for a gap."""
    try:
        edges = np.asarray(bands, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"bands are not (f_low, f_high) pairs: {error}") from None
    if edges.ndim != 2 or edges.shape[1] != 2:
        raise MeasureError(f"bands must be (f_low, f_high) pairs, got shape {edges.shape}")
    if edges.shape[0] < 2:
        raise MeasureError(f"{edges.shape[0]} band given, at least 2 are needed")
    if not np.all(np.isfinite(edges)):
        raise MeasureError("bands hold NaN or infinite frequencies")
    if np.any(edges[:, 0] >= edges[:, 1]):
        raise MeasureError("a band has f_low at or above f_high")

    centre = edges.mean(axis=1)
    order = np.argsort(centre)
    low, high, centre = edges[order, 0], edges[order, 1], centre[order]
    overlap = (high[:-1] - low[1:]) / ((centre[:-1] + centre[1:]) / 2.0) * 100.0
    return float(np.min(overlap))


def range_figures(table, v_low, v_high):
    """Least frequency at v_low and greatest at v_high over every band."""
    if not table:
        raise MeasureError("frequency table is empty")
    v_low = _number(v_low, "v_low")
    v_high = _number(v_high, "v_high")
    if v_low >= v_high:
        raise MeasureError(f"v_low {v_low} is not below v_high {v_high}")

    # Group the points by band
    points = {}
    for key, frequency in table.items():
        try:
            band, vctrl = key
        except (TypeError, ValueError):
            raise MeasureError(f"table key {key!r} is not (band, vctrl)") from None
        vctrl = _number(vctrl, f"vctrl of band {band}")
        frequency = _number(frequency, f"frequency of band {band} at {vctrl} V", positive=True)
        points.setdefault(band, []).append((vctrl, frequency))

    def at(band, voltage):
        found = [f for v, f in points[band] if math.isclose(v, voltage, abs_tol=1e-9)]
        if not found:
            raise MeasureError(f"band {band} has no point at {voltage} V")
        if len(found) > 1:
            raise MeasureError(f"band {band} has {len(found)} points at {voltage} V")
        return found[0]

    fmin = min(at(band, v_low) for band in points)
    fmax = max(at(band, v_high) for band in points)
    return fmin, fmax


def spacing_errors_deg(phases):
    """Signed error in degrees of each spacing between four phases, given by one kind of edge.

    The phases are in order 0, 90, 180 and 270 degrees. Each spacing is the mean
    delay from a phase's edge to the next phase's following edge, less 90 degrees,
    and 270 to 0 closes the cycle.
    """
    if len(phases) != 4:
        raise MeasureError(f"need four phases, got {len(phases)}")
    edges = [_times(phase, f"phase {index * 90}", least=3) for index, phase in enumerate(phases)]
    period = _slope(edges[0])
    errors = []
    for index in range(4):
        start, stop = edges[index], edges[(index + 1) % 4]
        following = np.searchsorted(stop, start, side="right")
        paired = following < stop.size
        if np.count_nonzero(paired) < 2:
            raise MeasureError(f"phase {index * 90} has too few following edges")
        spacing = stop[following[paired]] - start[paired]
        if np.any(spacing >= period):
            raise MeasureError(f"phase {((index + 1) % 4) * 90} misses an edge")
        errors.append(float(np.mean(spacing)) / period * 360.0 - 90.0)
    return errors


def quadrature_error_deg(phases):
    """Worst spacing error in degrees between four phases, each given by one kind of edge."""
    return float(np.max(np.abs(spacing_errors_deg(phases))))


def turn_off_level(gate, current):
    """Gate voltage at which a switch's channel turns off, from its conductance curve.

    gate is a rising sweep of the gate voltage and current the channel current at a
    small fixed drain-source voltage. The level is the linear extrapolation to zero
    current at the point of greatest transconductance, the usual extrapolated
    threshold of a device in its linear region.
    """
    gate = _times(gate, "gate voltage", least=5)
    current = _samples(current, "channel current", least=5)
    if gate.size != current.size:
        raise MeasureError(f"gate has {gate.size} points but current has {current.size}")
    if current[-1] <= 0.0 or current[-1] <= current[0]:
        raise MeasureError("the channel current does not rise with the gate voltage")
    slope = np.gradient(current, gate)
    steepest = int(np.argmax(slope))
    if steepest in (0, gate.size - 1):
        raise MeasureError("the steepest point lies at the end of the sweep, widen it")
    return float(gate[steepest] - current[steepest] / slope[steepest])


class LockFlag(typing.NamedTuple):
    rise: float
    held: bool


def lock_flag(time, flag, level):
    """First rise of a lock flag and whether it stays high from there to the end.

    rise is nan when the flag never rises, and then held is False.
    """
    time = _times(time, "time", least=2)
    flag = _samples(flag, "flag", least=2)
    if time.shape != flag.shape:
        raise MeasureError(f"time and flag differ in length: {time.size} and {flag.size}")
    level = _number(level, "level")
    if flag[0] > level:
        raise MeasureError("the lock flag is high at the start of the run")
    rises = crossings(time, flag, level, "rise")
    if rises.size == 0:
        return LockFlag(math.nan, False)
    falls = crossings(time, flag, level, "fall")
    held = not np.any(falls > rises[0]) and bool(flag[-1] > level)
    return LockFlag(float(rises[0]), held)
