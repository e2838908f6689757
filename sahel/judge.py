"""Transistor loop run checks"""

import typing

import numpy as np

from . import decks, measure, spice
from .measure import MeasureError, _count, _number, _samples, _times

REF_PERIOD = 1.0 / decks.F_REF
REF_DUTY = 0.45
PLACE_FIRST_EDGE = 1e-9
REF_RAMP = 20e-12
DRIFT_LIMIT = 1e-12

# Cycles whose mean offsets span under 1 ps are settled, and a static phase error or
# a spur needs at least four of them
SETTLED_SPREAD = 1e-12
SETTLED_LEAST = 4

# The pump current comes from its DC table at the corner, and the transistor loop at
# tt read 0.95 over four periods after a 40 ps step. A charge halved by a dead
# comparison, or doubled, lands outside 0.7 to 1.4.
CORRECTION_RATIO = (0.7, 1.4)


class Check(typing.NamedTuple):
    figure: float
    passed: bool


class Count(typing.NamedTuple):
    counts: np.ndarray
    passed: bool


class Correction(typing.NamedTuple):
    measured: float
    expected: float
    ratio: float
    sign_ok: bool
    passed: bool


class Follow(typing.NamedTuple):
    delays: np.ndarray
    passed: bool


class Margin(typing.NamedTuple):
    least: typing.Optional[float]
    left: list
    passed: bool


# Comparisons and reference planning

def comparisons(ref_edges, fb_edges):
    """Rising and falling offsets of fb from ref, merged in time order."""
    rise, rise_times = measure.signed_offsets(ref_edges[0], fb_edges[0])
    fall, fall_times = measure.signed_offsets(ref_edges[1], fb_edges[1])
    times = np.concatenate([rise_times, fall_times])
    offsets = np.concatenate([rise, fall])
    order = np.argsort(times)
    return times[order], offsets[order]


def cycle_means(times, offsets):
    """Mean of each comparison and the next, so that a duty error cancels."""
    if offsets.size < 4:
        raise MeasureError("too few comparisons to average over reference cycles")
    pairs = offsets.size // 2
    means = (offsets[0:2 * pairs:2] + offsets[1:2 * pairs:2]) / 2
    return times[0:2 * pairs:2], means


def detector_idle_before(ref_edges, fb_edges, at):
    """Whether a tri-state detector fed these edges is idle just before time 'at'."""
    events = sorted([(t, "ref") for t in ref_edges if t < at] +
                    [(t, "fb") for t in fb_edges if t < at])
    up = down = False
    for _, source in events:
        up, down = (True, down) if source == "ref" else (up, True)
        if up and down:
            up = down = False
    return not (up or down)


def align_reference(waves, ref_name, fb_name, level, offset, anchor_after, duty=REF_DUTY):
    """Reference plan for a run in which ref leads fb by 'offset' at the anchor.

    The anchor is the first fb rising edge after anchor_after in a run with the pump
    off and the reference starting with a rising edge at PLACE_FIRST_EDGE. The whole
    reference grid moves by one shift, and the run plays the grid from time zero:
    its first edge is the first whose ramp ends after zero, so every level the
    corrector sees, the one at zero included, lasts no longer than in its settled
    run. The detector pairs each edge with the next edge of the other input, so an
    fb edge that comes before the first reference edge, as the divider's first
    edges can, would leave it pairing every fb edge with the following reference
    edge. Where the grid alone leaves the detector busy at the anchor, the run
    presets one of its two latches, which stands for one earlier edge of that input.
    Returns the plan (first edge, whether it rises, preset latch "ref", "fb" or
    None), the first fb edge and the time of the reference edge at the anchor.
    """
    t = waves["time"]
    ref = {kind: measure.crossings(t, waves[f"v({ref_name})"], level, kind)
           for kind in ("rise", "fall")}
    fb = {kind: measure.crossings(t, waves[f"v({fb_name})"], level, kind)
          for kind in ("rise", "fall")}
    duty = _number(duty, "duty", positive=True)
    for name, edges in ((ref_name, ref), (fb_name, fb)):
        for kind, times in edges.items():
            if times.size == 0:
                raise MeasureError(f"{name} has no {kind} edge in the placing run")

    # Delay of the corrector on each edge, against the source's own edges
    source = {"rise": PLACE_FIRST_EDGE, "fall": PLACE_FIRST_EDGE + duty * REF_PERIOD}
    delay = {kind: float(np.min((ref[kind] - source[kind]) % REF_PERIOD)) for kind in ref}

    # Shift the grid so that a ref rise lands 'offset' ahead of the anchor
    later = fb["rise"][fb["rise"] > anchor_after]
    if later.size == 0:
        raise MeasureError(f"no fb rising edge after {anchor_after:.4e} s to anchor the reference")
    anchor = later[0]
    anchor_ref = anchor - offset
    shift = (anchor_ref - delay["rise"]) - PLACE_FIRST_EDGE
    cycles = int(np.ceil(anchor_ref / REF_PERIOD)) + 2
    grid = sorted((base + shift + k * REF_PERIOD, kind) for kind, base in source.items()
                  for k in range(-cycles, 2))
    grid = [edge for edge in grid if edge[0] > -REF_RAMP]
    first_edge, kind = grid[0]
    if first_edge + delay[kind] > anchor_ref - 1e-12:
        raise spice.SimulationError("no reference edge reaches the detector before the anchor")
    arrivals = [edge + delay[edge_kind] for edge, edge_kind in grid]
    fb_edges = np.sort(np.concatenate([fb["rise"], fb["fall"]]))

    # The detector must be idle before the first of the two anchor edges, which is
    # the fb edge when fb leads (a negative offset)
    idle_at = min(anchor, anchor_ref) - 1e-12
    for preset in (None, "ref", "fb"):
        extra_ref = [0.0] if preset == "ref" else []
        extra_fb = [0.0] if preset == "fb" else []
        if detector_idle_before(extra_ref + arrivals, extra_fb + list(fb_edges), idle_at):
            return (first_edge, kind == "rise", preset), fb_edges[0], anchor_ref
    raise spice.SimulationError("no detector preset leaves the detector idle at the anchor")


def lead_step(anchor_ref, lead, duty=REF_DUTY):
    """Reference step that brings the anchor's reference edge 'lead' ahead of fb.

    The run is placed with ref and fb aligned at the anchor, and every source edge
    from the returned instant on comes 'lead' earlier. The instant lies halfway
    through the low level before the anchor's rising edge, so the corrector's delay
    on that edge may be up to half the low level. The step shortens that low level
    only, and the corrector never holds a level longer than in its settled run.
    Returns the instant and the step (negative, in seconds).
    """
    anchor_ref = _number(anchor_ref, "anchor")
    lead = _number(lead, "lead", positive=True)
    duty = _number(duty, "duty", positive=True)
    if duty >= 1:
        raise MeasureError(f"duty {duty} is not below 1")
    low = (1 - duty) * REF_PERIOD

    # Keep the stepped edge well clear of the previous falling comparison
    if lead >= low / 2:
        raise MeasureError(f"a lead of {lead:.4e} s is not under half the reference's "
                           f"{low:.4e} s low level")
    return anchor_ref - low / 2, -lead


# Checks of the ten judged cycles

def cycles_per_feedback(clk0_rise, fb_rise, start, n, least):
    """clk0 rising edges in each fb period (rise to rise) that opens after start.

    Passes when at least 'least' periods were counted and every one holds exactly n.
    """
    clk0 = _times(clk0_rise, "clk0 rising edges", least=2)
    fb = _times(fb_rise, "fb rising edges", least=2)
    start = _number(start, "start")
    n = _count(n, "n")
    least = _count(least, "least")
    fb = fb[fb > start]
    if fb.size < 2:
        raise MeasureError(f"{fb.size} fb rising edges after start, no whole period to count")

    # Count each period as [rise, next rise)
    counts = np.searchsorted(clk0, fb[1:]) - np.searchsorted(clk0, fb[:-1])
    return Count(counts, bool(counts.size >= least and np.all(counts == n)))


def clock_follows(source_rise, clock_rise, start, stop, within, least):
    """Delay of a buffered clock's rising edge after each source rising edge.

    Every source edge in [start, stop - within] is judged. Passes when at least
    'least' were judged, each has exactly one clock edge within 'within' after it,
    and no other clock edge falls between the first judged edge and the last
    one's window.
    """
    source = _times(source_rise, "source rising edges", least=0)
    clock = _times(clock_rise, "clock rising edges", least=0)
    start = _number(start, "start")
    stop = _number(stop, "stop")
    within = _number(within, "within", positive=True)
    least = _count(least, "least")
    judged = source[(source >= start) & (source <= stop - within)]
    if judged.size == 0:
        return Follow(np.array([]), False)
    clock = clock[(clock > judged[0]) & (clock <= judged[-1] + within)]

    # Pair each source edge with the clock edges inside its window
    first = np.searchsorted(clock, judged, side="right")
    last = np.searchsorted(clock, judged + within, side="right")
    single = last - first == 1
    delays = clock[first[single]] - judged[single]
    paired = int(np.sum(last - first))
    passed = bool(judged.size >= least and np.all(single) and paired == clock.size)
    return Follow(delays, passed)


def first_correction(t, vctrl, nz, times, offsets, start, period, icp, c1, c2, balance=0.0,
                     ratio_bounds=CORRECTION_RATIO, periods=1):
    """Filter voltage change over the first periods after start, against I_cp offsets / (C1 + C2).

    The comparisons of those periods are summed with their signs, less the balance
    (the mean offset at which the settled loop's pump charge nets to zero), so a
    lagging fb must raise the filter voltage.
    """
    t = _times(t, "t", least=2)
    vctrl = _samples(vctrl, "vctrl", least=2)
    nz = _samples(nz, "nz", least=2)
    if not t.size == vctrl.size == nz.size:
        raise MeasureError(f"t, vctrl and nz have {t.size}, {vctrl.size} and {nz.size} samples")
    times = _times(times, "comparison times")
    offsets = _samples(offsets, "offsets")
    if times.size != offsets.size:
        raise MeasureError(f"{times.size} comparison times but {offsets.size} offsets")
    start = _number(start, "start")
    period = _number(period, "period", positive=True)
    icp = _number(icp, "icp", positive=True)
    c1 = _number(c1, "c1", positive=True)
    c2 = _number(c2, "c2", positive=True)
    balance = _number(balance, "balance")
    low, high = (_number(bound, "ratio bound", positive=True) for bound in ratio_bounds)
    periods = _count(periods, "periods")
    stop = start + periods * period
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"waveform spans {t[0]:.4e} to {t[-1]:.4e} s, "
                           f"not the first period {start:.4e} to {stop:.4e} s")

    # Take the rising and falling comparisons of the periods
    inside = (times > start) & (times <= stop)
    if np.count_nonzero(inside) != 2 * periods:
        raise MeasureError(f"{np.count_nonzero(inside)} comparisons in the first {periods} "
                           f"period(s), expected {2 * periods}")
    excess = float(np.sum(offsets[inside] - balance))
    if abs(excess) < 1e-15:
        raise MeasureError(f"the first period's offsets net to {excess:.3e} s against the "
                           "balance, too little correction to judge")
    expected = icp * excess / (c1 + c2)

    # Weigh vctrl and nz by their capacitors. The filter's 3 ns pole leaves vctrl
    # alone over ten times the step at the end of the period.
    level = (c2 * vctrl + c1 * nz) / (c1 + c2)
    measured = float(np.interp(stop, t, level) - np.interp(start, t, level))
    ratio = measured / expected
    sign_ok = measured * excess > 0
    return Correction(measured, expected, ratio, sign_ok, bool(sign_ok and low <= ratio <= high))


def _judged_cycles(times, offsets, period):
    times = _times(times, "comparison times", least=4)
    offsets = _samples(offsets, "offsets", least=4)
    if times.size != offsets.size:
        raise MeasureError(f"{times.size} comparison times but {offsets.size} offsets")
    period = _number(period, "period", positive=True)
    starts, means = cycle_means(times, offsets)

    # Reject a missing comparison, which would pair offsets across two cycles
    gaps = np.diff(starts)
    if np.any(np.abs(gaps - period) > period / 4):
        worst = gaps[np.argmax(np.abs(gaps - period))]
        raise MeasureError(f"reference cycles {worst:.4e} s apart against a period of "
                           f"{period:.4e} s, a comparison is missing")
    return starts, means


def offset_drift(times, offsets, period, limit=DRIFT_LIMIT):
    """Slope of the per-cycle mean offset in seconds a cycle, by a straight-line fit."""
    starts, means = _judged_cycles(times, offsets, period)
    if starts.size < 3:
        raise MeasureError(f"{starts.size} reference cycles, at least 3 are needed for a slope")
    limit = _number(limit, "limit", positive=True)
    slope = float(np.polyfit((starts - starts[0]) / period, means, 1)[0])
    return Check(slope, abs(slope) <= limit)


def final_offset(times, offsets, period, bound):
    """Mean offset of the last judged cycle, held against bound in size."""
    _, means = _judged_cycles(times, offsets, period)
    bound = _number(bound, "bound", positive=True)
    final = float(means[-1])
    return Check(final, abs(final) <= bound)


def frequency_error(clk0_rise, start, stop, target):
    """Signed fractional error of the clk0 frequency over exactly start to stop."""
    clk0 = _times(clk0_rise, "clk0 rising edges", least=2)
    start = _number(start, "start")
    stop = _number(stop, "stop")
    target = _number(target, "target", positive=True)
    if stop <= start:
        raise MeasureError(f"span ends at {stop:.4e} s, not after its start {start:.4e} s")
    if start < clk0[0] or stop > clk0[-1]:
        raise MeasureError(f"clk0 edges span {clk0[0]:.4e} to {clk0[-1]:.4e} s, "
                           f"not the span {start:.4e} to {stop:.4e} s")

    # Interpolate the cycle count at both ends of the span
    index = np.arange(clk0.size, dtype=float)
    cycles = np.interp(stop, clk0, index) - np.interp(start, clk0, index)
    return float(cycles / (stop - start) / target - 1.0)


def handed_over(clk0_rise, wake, cycles, period, target, limit):
    """Open-loop frequency error over the last cycles before the wake, held against limit.

    The judged cycles are shorter than the loop's slowest pole, so a ring handed
    over off frequency is still being pulled in there, and its offsets can lie flat
    enough to pass as settled while they carry part of that error.
    """
    cycles = _count(cycles, "cycles")
    period = _number(period, "period", positive=True)
    limit = _number(limit, "limit", positive=True)
    error = frequency_error(clk0_rise, wake - cycles * period, wake, target)
    return Check(error, abs(error) <= limit)


class Settled(typing.NamedTuple):
    starts: np.ndarray
    means: np.ndarray
    enough: bool


def settled_cycles(times, offsets, period, spread=SETTLED_SPREAD, least=SETTLED_LEAST):
    """The last reference cycles whose mean offsets lie within 'spread' of each other.

    The run grows back from the last cycle while the means of the cycles taken
    span no more than 'spread' in all. Returns their start times and means, and
    whether there are at least 'least' of them.
    """
    starts, means = _judged_cycles(times, offsets, period)
    spread = _number(spread, "spread", positive=True)
    least = _count(least, "least")
    first = means.size - 1
    while first > 0:
        taken = means[first - 1:]
        if np.max(taken) - np.min(taken) > spread:
            break
        first -= 1
    return Settled(starts[first:], means[first:], bool(means.size - first >= least))


def duty_change(rise, fall, start, stop, period):
    """Largest change of the duty (in %) of a clock from its first whole cycle in a span.

    Each cycle opens at a rise inside start to stop and holds the next fall, and its
    duty is the high time over the period. Returns the change of the farthest
    cycle, with its sign, and the number of cycles.
    """
    rise = _times(rise, "rising edges", least=2)
    fall = _times(fall, "falling edges", least=2)
    start = _number(start, "start")
    stop = _number(stop, "stop")
    period = _number(period, "period", positive=True)
    opens = rise[(rise >= start) & (rise <= stop)]
    following = np.searchsorted(fall, opens, side="right")
    whole = (following < fall.size)
    opens, closes = opens[whole], fall[following[whole]]
    closes_in_time = closes <= stop
    opens, closes = opens[closes_in_time], closes[closes_in_time]
    if opens.size < 2:
        raise MeasureError(f"{opens.size} whole cycles from {start:.4e} to {stop:.4e} s, "
                           "at least 2 are needed for a change of duty")
    high = closes - opens
    if np.any(high >= period) or np.any(np.diff(opens) < period / 2):
        raise MeasureError("an edge is missing or doubled inside the span")
    duty = high / period * 100.0
    change = duty - duty[0]
    farthest = int(np.argmax(np.abs(change)))
    return float(change[farthest]), int(opens.size)


def window_mean_change(t, values, end, span):
    """Time mean over the last span before end, less the mean over the span before it."""
    t = _times(t, "time", least=4)
    values = _samples(values, "values", least=4)
    if values.size != t.size:
        raise MeasureError(f"{values.size} values for {t.size} time points")
    end = _number(end, "end")
    span = _number(span, "span", positive=True)
    if end - 2 * span < t[0] - 1e-15 or end > t[-1] + 1e-15:
        raise MeasureError(f"waveform spans {t[0]:.4e} to {t[-1]:.4e} s, not two spans of "
                           f"{span:.4e} s before {end:.4e} s")

    def mean(start, stop):
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"fewer than two points from {start:.4e} to {stop:.4e} s")
        return float(np.trapezoid(values[inside], t[inside]) / (t[inside][-1] - t[inside][0]))

    return mean(end - span, end) - mean(end - 2 * span, end - span)


# Bench helpers

def _trim_points(history):
    """(vctrl, frequency) pairs of a trim history, each checked, or MeasureError."""
    if isinstance(history, (str, bytes)) or not history:
        raise MeasureError("trim history holds no (vctrl, frequency) point")
    points = []
    for point in history:
        try:
            vctrl, frequency = point
        except (TypeError, ValueError):
            raise MeasureError(f"trim point {point!r} is not (vctrl, frequency)") from None
        points.append((_number(vctrl, "trim vctrl"),
                       _number(frequency, "trim frequency", positive=True)))
    return points


def next_trim_vctrl(history, target, slope):
    """Next vctrl of the open-loop trim from its (vctrl, frequency) points.

    The step is the secant through the last two points, or the fitted slope where
    there is one point or the last two share a vctrl or a frequency.
    """
    points = _trim_points(history)
    target = _number(target, "target", positive=True)
    slope = _number(slope, "fitted slope")
    if slope <= 0.0:
        raise MeasureError(f"fitted slope {slope:.4e} Hz/V is not positive")

    vctrl, frequency = points[-1]
    if len(points) > 1:
        (v1, f1), (v2, f2) = points[-2:]
        if v2 != v1 and f2 != f1:
            slope = (f2 - f1) / (v2 - v1)
            if slope < 0.0:
                raise MeasureError(f"frequency fell from {f1:.6e} to {f2:.6e} Hz as vctrl "
                                   f"went from {v1:.6f} to {v2:.6f} V")
    return vctrl - (frequency - target) / slope


def drift_margin(needed, window):
    """Least margin of the needed vctrl of every lock point inside the window.

    needed maps each point's name to its vctrl, or to None where the point left
    its band. Fails where a point left its band or a margin is negative.
    """
    if not hasattr(needed, "items") or not needed:
        raise MeasureError("drift margin needs a mapping of lock points to vctrl")
    try:
        low, high = window
    except (TypeError, ValueError):
        raise MeasureError(f"window {window!r} is not (low, high)") from None
    low = _number(low, "window low")
    high = _number(high, "window high")
    if low >= high:
        raise MeasureError(f"window low {low} is not below window high {high}")

    left = [name for name, vctrl in needed.items() if vctrl is None]
    margins = []
    for name, vctrl in needed.items():
        if vctrl is not None:
            vctrl = _number(vctrl, f"vctrl of {name}")
            margins.append(min(vctrl - low, high - vctrl))
    least = min(margins) if margins else None
    return Margin(least, left, bool(not left and least >= 0.0))


class PairTrim(typing.NamedTuple):
    vctrl: float
    slope: float
    bound: float
    inside: bool


def trim_from_pair(history, target, curvature):
    """vctrl for the target frequency from two trim points, by the straight line.

    The points are two (vctrl, frequency) pairs in either order at distinct vctrl.
    A curve whose second derivative stays within 'curvature' (Hz/V^2) departs from
    its chord between v1 and v2 by at most curvature (v - v1)(v2 - v) / 2, so that
    over the target is the error bound returned. Returns the line's vctrl for the
    target, its slope, the bound as a share of the target, and whether the target
    lies between the two frequencies.
    """
    points = _trim_points(history)
    target = _number(target, "target", positive=True)
    curvature = abs(_number(curvature, "curvature"))
    if len(points) != 2:
        raise MeasureError(f"a trim pair needs two points, got {len(points)}")
    (v1, f1), (v2, f2) = sorted(points)
    if v1 == v2:
        raise MeasureError(f"both trim points sit at {v1:.6f} V")
    slope = (f2 - f1) / (v2 - v1)
    if slope <= 0:
        raise MeasureError(f"trim frequency falls with vctrl ({slope:.3e} Hz/V)")
    vctrl = v1 + (target - f1) / slope
    bound = curvature * abs((vctrl - v1) * (v2 - vctrl)) / 2 / target
    return PairTrim(float(vctrl), float(slope), float(bound), bool(f1 <= target <= f2))


# Hand-over of a block's state

def state_at_phase(t, signals, edges, lead, earliest):
    """Values of signals at 'lead' before the last of 'edges' that leaves that instant
    at or after 'earliest' and inside the waveform.

    A block that a periodic input drives is handed over at the phase of that input at
    which the next run starts: 'lead' before its first edge of the same kind. A
    negative lead is an instant after the edge, for a run that starts inside a ramp.
    Returns the instant and a mapping of each signal's name to its value there.
    """
    t = _times(t, "time", least=2)
    edges = _times(edges, "edges")
    lead = _number(lead, "lead")
    earliest = _number(earliest, "earliest")
    instants = edges - lead
    inside = instants[(instants >= max(earliest, t[0])) & (instants <= t[-1])]
    if inside.size == 0:
        raise MeasureError(f"no edge leaves an instant {lead:.4e} s before it between "
                           f"{max(earliest, t[0]):.4e} and {t[-1]:.4e} s")
    at = float(inside[-1])
    values = {}
    for name, samples in signals.items():
        samples = _samples(samples, f"signal {name}", least=2)
        if samples.size != t.size:
            raise MeasureError(f"signal {name} has {samples.size} samples against {t.size} times")
        values[name] = float(np.interp(at, t, samples))
    return at, values


# Superposition of two runs

def superposed(times, offsets, base_times, base_offsets, tolerance):
    """Offsets of one run less those of a base run, comparison by comparison.

    Both runs start from one state and differ by a disturbance, so the difference
    is the disturbance's own response, free of what the base run does on its own.
    Each comparison is paired with the base run's comparison nearest in time; a
    comparison with none within 'tolerance', or two sharing one, is an error.
    Returns the times and the differences.
    """
    times = _times(times, "comparison times")
    offsets = _samples(offsets, "offsets")
    base_times = _times(base_times, "base comparison times", least=2)
    base_offsets = _samples(base_offsets, "base offsets", least=2)
    if times.size != offsets.size or base_times.size != base_offsets.size:
        raise MeasureError("comparison times and offsets differ in length")
    tolerance = _number(tolerance, "tolerance", positive=True)
    after = np.clip(np.searchsorted(base_times, times), 1, base_times.size - 1)
    before = after - 1
    index = np.where(times - base_times[before] <= base_times[after] - times, before, after)
    gap = np.abs(times - base_times[index])
    if np.any(gap > tolerance):
        first = int(np.argmax(gap > tolerance))
        raise MeasureError(f"the comparison at {times[first]:.6e} s has no base comparison "
                           f"within {tolerance:.3e} s")
    if np.any(np.diff(index) == 0):
        raise MeasureError("two comparisons pair with one base comparison")
    return times, offsets - base_offsets[index]
