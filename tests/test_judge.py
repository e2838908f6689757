"""Transistor loop run check tests"""

import numpy as np
import pytest

from sahel import spice
from sahel.judge import (
    CORRECTION_RATIO, DRIFT_LIMIT, PLACE_FIRST_EDGE, REF_PERIOD, align_reference,
    clock_follows, comparisons, cycle_means, cycles_per_feedback, detector_idle_before, drift_margin,
    duty_change, final_offset, first_correction, frequency_error, next_trim_vctrl,
    handed_over, lead_step, offset_drift, settled_cycles, state_at_phase, superposed,
    trim_from_pair, window_mean_change)
from sahel.measure import MeasureError

PS = 1e-12
NS = 1e-9
UV = 1e-6
T_REF = 4 * NS
F_OUT = 3e9
N = 12
ICP = 25e-6
R, C1, C2 = 3.5e3, 29e-12, 0.93e-12
V0 = 0.325
CYCLES = 14
CLK0_START = 0.05 * NS
DIVIDER_DELAY = 0.3 * NS
PUMP_LEAD = 0.6 * NS
STATIC_LIMIT = 25 * PS


def per_cycle(value, cycles):
    return np.broadcast_to(np.asarray(value, dtype=float), (cycles,)).copy()


def filter_voltages(t, charges):
    """vctrl and nz of the passive filter after charge pulses (time, coulombs) into vctrl."""
    tau = R * C1 * C2 / (C1 + C2)
    vctrl = np.full_like(t, V0)
    nz = np.full_like(t, V0)
    for at, charge in charges:
        after = t >= at
        decay = np.exp(-(t[after] - at) / tau)
        vctrl[after] += charge / (C1 + C2) * (1 + C1 / C2 * decay)
        nz[after] += charge / (C1 + C2) * (1 - decay)
    return vctrl, nz


def loop_case(rising=10 * PS, falling=None, divide=N, pump=1.0, creep=0.0, balance=0.0,
              cycles=CYCLES):
    """Synthetic ten-cycle run: ideal 3.0 GHz clk0, fb from clk0, ref leading fb by the offsets.

    pump scales the charge of every judged comparison, and creep is a vctrl ramp
    per reference cycle on top of it.
    """
    rising = per_cycle(rising, cycles)
    falling = rising.copy() if falling is None else per_cycle(falling, cycles)
    clk0 = CLK0_START + np.arange((cycles + 1) * N + 1) / F_OUT

    # Reference from the divide-by-12 schedule, feedback from the divider under test
    ref_rise = clk0[0:cycles * N:N] + DIVIDER_DELAY - rising
    ref_fall = clk0[N // 2:cycles * N:N] + DIVIDER_DELAY - falling
    fb_rise = clk0[0::divide] + DIVIDER_DELAY
    fb_fall = clk0[divide // 2::divide] + DIVIDER_DELAY
    if divide == N:
        fb_rise, fb_fall = fb_rise[:cycles], fb_fall[:cycles]

    # Wake the pump before the second reference rise and judge what follows
    pump_at = ref_rise[1] - PUMP_LEAD
    times, offsets = np.empty(0), np.empty(0)
    if divide == N:
        times, offsets = comparisons((ref_rise, ref_fall), (fb_rise, fb_fall))
        judged = times > pump_at
        times, offsets = times[judged], offsets[judged]

    # Charge the filter at each judged comparison
    t = np.arange(0.0, clk0[-1] + 0.1 * NS, 2 * PS)
    charges = [(at, pump * ICP * (offset - balance)) for at, offset in zip(times, offsets)]
    vctrl, nz = filter_voltages(t, charges)
    ramp = creep * np.clip(t - pump_at, 0.0, None) / T_REF
    return {
        "clk0": clk0, "ref": (ref_rise, ref_fall), "fb": (fb_rise, fb_fall),
        "t": t, "vctrl": vctrl + ramp, "nz": nz + ramp, "pump_at": pump_at,
        "times": times, "offsets": offsets,
        "start": ref_rise[1], "stop": ref_rise[-1],
    }


def correction(case, **options):
    return first_correction(case["t"], case["vctrl"], case["nz"], case["times"],
                            case["offsets"], case["pump_at"], T_REF, ICP, C1, C2, **options)


def count(case, least=CYCLES - 2):
    return cycles_per_feedback(case["clk0"], case["fb"][0], case["pump_at"], N, least)


# Healthy loop

def test_healthy_loop_passes_every_check(report):
    case = loop_case(rising=12 * PS, falling=8 * PS)
    counted = count(case)
    corrected = correction(case)
    drift = offset_drift(case["times"], case["offsets"], T_REF)
    final = final_offset(case["times"], case["offsets"], T_REF, STATIC_LIMIT)
    error = frequency_error(case["clk0"], case["start"], case["stop"], N / T_REF)
    report(f"\nhealthy: {counted.counts.size} fb periods of {set(counted.counts.tolist())}, "
           f"step {corrected.measured / UV:.2f} uV of {corrected.expected / UV:.2f} uV, "
           f"drift {drift.figure / PS:+.3f} ps/cycle, final {final.figure / PS:+.2f} ps, "
           f"frequency error {error:+.2e}")
    assert counted.passed and np.all(counted.counts == N) and counted.counts.size == CYCLES - 2
    assert corrected.passed and corrected.sign_ok
    assert corrected.ratio == pytest.approx(1.0, abs=1e-3)
    assert corrected.expected == pytest.approx(ICP * 20 * PS / (C1 + C2), rel=1e-9)
    assert drift.passed and drift.figure == pytest.approx(0.0, abs=1e-18)
    assert final.passed and final.figure == pytest.approx(10 * PS, abs=1e-18)
    assert error == pytest.approx(0.0, abs=1e-12)


# Output cycles per feedback period

def test_feedback_divided_by_ten_fails_count(report):
    case = loop_case(divide=10)
    counted = count(case)

    # Check that a count per reference period still reads 12, as it did before
    ref_rise = case["ref"][0]
    per_reference = np.diff(np.searchsorted(case["clk0"], ref_rise))
    report(f"\nfb / 10: {set(counted.counts.tolist())} per fb period, "
           f"{set(per_reference.tolist())} per ref period")
    assert np.all(per_reference == N)
    assert np.all(counted.counts == 10)
    assert not counted.passed

    # Check that the offsets refuse several fb edges on one ref edge
    with pytest.raises(MeasureError):
        comparisons(case["ref"], case["fb"])


@pytest.mark.parametrize("where", [0, -1])
def test_count_catches_one_short_period_either_end(report, where):
    case = loop_case()
    fb_rise = case["fb"][0]
    first = np.searchsorted(fb_rise, case["pump_at"], side="right")
    periods = list(zip(fb_rise[first:-1], fb_rise[first + 1:]))
    low, high = periods[where]
    clk0 = case["clk0"]
    inside = np.flatnonzero((clk0 >= low) & (clk0 < high))
    counted = cycles_per_feedback(np.delete(clk0, inside[5]), fb_rise, case["pump_at"], N, 5)
    report(f"\nclk0 edge missing in period {where}: counts {counted.counts.tolist()}")
    assert counted.counts[where] == N - 1
    assert np.count_nonzero(counted.counts != N) == 1
    assert not counted.passed


def test_count_catches_an_extra_edge():
    case = loop_case()
    clk0 = np.sort(np.append(case["clk0"], case["fb"][0][5] + 0.5 / F_OUT + 1 * PS))
    counted = cycles_per_feedback(clk0, case["fb"][0], case["pump_at"], N, 5)
    assert N + 1 in counted.counts
    assert not counted.passed


def test_count_needs_enough_periods():
    case = loop_case()
    counted = count(case, least=CYCLES - 2)
    assert counted.passed
    assert not count(case, least=CYCLES - 1).passed


def test_count_starts_after_start():
    case = loop_case()
    fb_rise = case["fb"][0]
    counted = cycles_per_feedback(case["clk0"], fb_rise, fb_rise[9], N, 1)
    assert counted.counts.size == fb_rise.size - 11
    assert counted.passed


@pytest.mark.parametrize("clk0, fb, start, n, least", [
    ([], [0.0, 4 * NS], 0.0, N, 1),
    ([0.0, np.nan, 1 * NS], [0.0, 4 * NS], -1.0, N, 1),
    ([0.0, 2 * NS, 1 * NS], [0.0, 4 * NS], -1.0, N, 1),
    (np.arange(30) / F_OUT, [0.0, np.nan], -1.0, N, 1),
    (np.arange(30) / F_OUT, [4 * NS, 0.0], -1.0, N, 1),
    (np.arange(30) / F_OUT, [0.0, 4 * NS], 1 * NS, N, 1),
    (np.arange(30) / F_OUT, [0.0, 4 * NS], np.nan, N, 1),
    (np.arange(30) / F_OUT, [0.0, 4 * NS], -1.0, 0, 1),
    (np.arange(30) / F_OUT, [0.0, 4 * NS], -1.0, N, 1.5),
])
def test_count_rejects_bad_input(clk0, fb, start, n, least):
    with pytest.raises(MeasureError):
        cycles_per_feedback(clk0, fb, start, n, least)


# First correction

def test_first_correction_reads_charge_not_ripple(report):
    case = loop_case()
    corrected = correction(case)
    at = [case["pump_at"], case["pump_at"] + T_REF]
    raw = np.diff(np.interp(at, case["t"], case["vctrl"]))[0]
    report(f"\nripple: vctrl alone moves {raw / UV:.1f} uV against "
           f"{corrected.expected / UV:.2f} uV of charge")
    assert raw / corrected.expected > 5
    assert corrected.ratio == pytest.approx(1.0, abs=1e-3)


def test_dead_pump_with_creep_fails(report):
    case = loop_case(pump=0.0, creep=1 * UV)
    corrected = correction(case)
    report(f"\ndead pump: {corrected.measured / UV:.3f} uV of {corrected.expected / UV:.2f} uV, "
           f"ratio {corrected.ratio:.3f}")
    assert corrected.sign_ok
    assert corrected.measured == pytest.approx(1 * UV, rel=1e-6)
    assert corrected.ratio < CORRECTION_RATIO[0]
    assert not corrected.passed


def test_flat_vctrl_has_no_sign():
    corrected = correction(loop_case(pump=0.0))
    assert corrected.measured == pytest.approx(0.0, abs=1e-15)
    assert not corrected.sign_ok and not corrected.passed


@pytest.mark.parametrize("lag", [10 * PS, -10 * PS])
def test_wrong_sign_correction_fails(report, lag):
    right = correction(loop_case(rising=lag))
    wrong = correction(loop_case(rising=lag, pump=-1.0))
    report(f"\nlag {lag / PS:+.0f} ps: right {right.measured / UV:+.2f} uV, "
           f"wrong {wrong.measured / UV:+.2f} uV")
    assert right.passed and np.sign(right.measured) == np.sign(lag)
    assert not wrong.sign_ok and not wrong.passed
    assert wrong.ratio == pytest.approx(-1.0, abs=1e-3)


@pytest.mark.parametrize("pump, passed", [(0.5, False), (0.75, True), (1.3, True), (2.0, False)])
def test_first_correction_ratio_bounds(pump, passed):
    corrected = correction(loop_case(pump=pump))
    assert corrected.ratio == pytest.approx(pump, rel=1e-3)
    assert corrected.passed == passed


def test_first_correction_sums_both_comparisons_with_sign():
    corrected = correction(loop_case(rising=30 * PS, falling=-10 * PS))
    assert corrected.expected == pytest.approx(ICP * 20 * PS / (C1 + C2), rel=1e-9)
    assert corrected.ratio == pytest.approx(1.0, abs=1e-3)


def test_first_correction_takes_the_balance():
    case = loop_case(rising=15 * PS, balance=5 * PS)
    assert correction(case, balance=5 * PS).ratio == pytest.approx(1.0, abs=1e-3)
    assert correction(case).ratio == pytest.approx(20 / 30, abs=1e-3)


@pytest.mark.parametrize("pump", [1.0, 0.5])
def test_first_correction_over_four_periods(report, pump):
    case = loop_case(rising=[0.0, 10 * PS, 8 * PS, 6 * PS, 4 * PS] + [2 * PS] * (CYCLES - 5), pump=pump)
    corrected = correction(case, periods=4)
    report(f"\nfour periods, pump x{pump}: {corrected.measured / UV:.2f} uV of "
           f"{corrected.expected / UV:.2f} uV")
    assert corrected.expected == pytest.approx(ICP * 2 * 28 * PS / (C1 + C2), rel=1e-9)
    assert corrected.ratio == pytest.approx(pump, rel=1e-3)


def test_first_correction_needs_every_comparison_of_its_periods():
    case = loop_case()
    with pytest.raises(MeasureError):
        correction(case, periods=20)


def bad_correction(changes):
    case = loop_case()
    arguments = dict(t=case["t"], vctrl=case["vctrl"], nz=case["nz"], times=case["times"],
                     offsets=case["offsets"], start=case["pump_at"], period=T_REF, icp=ICP,
                     c1=C1, c2=C2)
    arguments.update(changes(case))
    return first_correction(**arguments)


@pytest.mark.parametrize("changes", [
    lambda case: {"t": [], "vctrl": [], "nz": []},
    lambda case: {"vctrl": np.where(case["t"] > 10 * NS, np.nan, case["vctrl"])},
    lambda case: {"nz": case["nz"][:-1]},
    lambda case: {"t": case["t"][::-1]},
    lambda case: {"t": case["t"][:3000], "vctrl": case["vctrl"][:3000], "nz": case["nz"][:3000]},
    lambda case: {"times": [], "offsets": []},
    lambda case: {"times": case["times"][::-1]},
    lambda case: {"offsets": np.append(case["offsets"][:-1], np.nan)},
    lambda case: {"times": case["times"][1:]},
    lambda case: {"period": 1.5 * T_REF},
    lambda case: {"period": 0.4 * T_REF},
    lambda case: {"balance": 10 * PS},
    lambda case: {"icp": 0.0},
    lambda case: {"c2": -C2},
    lambda case: {"start": np.nan},
])
def test_first_correction_rejects_bad_input(changes):
    with pytest.raises(MeasureError):
        bad_correction(changes)


# Offset drift and final offset

def drifting(slope, start=0.0, cycles=CYCLES, duty_error=0.0):
    rising = start + slope * np.arange(cycles)
    return loop_case(rising=rising + duty_error, falling=rising - duty_error, cycles=cycles)


@pytest.mark.parametrize("slope, passed", [
    (-10 * PS, False), (10 * PS, False), (-0.5 * PS, True), (0.5 * PS, True),
    (-1.2 * PS, False), (0.9 * PS, True),
])
def test_offset_drift(report, slope, passed):
    case = drifting(slope, start=60 * PS)
    drift = offset_drift(case["times"], case["offsets"], T_REF)
    report(f"\ndrift {slope / PS:+.1f} ps/cycle reads {drift.figure / PS:+.4f}, "
           f"{'pass' if drift.passed else 'fail'}")
    assert drift.figure == pytest.approx(slope, abs=1e-18)
    assert drift.passed == passed


def test_offset_drift_cancels_duty_error():
    case = drifting(-0.5 * PS, start=20 * PS, duty_error=40 * PS)
    drift = offset_drift(case["times"], case["offsets"], T_REF)
    assert drift.figure == pytest.approx(-0.5 * PS, abs=1e-18)
    assert drift.passed


def test_offset_drift_limit_default():
    assert DRIFT_LIMIT == pytest.approx(1 * PS)


@pytest.mark.parametrize("offset, passed", [
    (30 * PS, False), (-30 * PS, False), (20 * PS, True), (-20 * PS, True),
])
def test_final_offset_bound(report, offset, passed):
    case = loop_case(rising=offset)
    final = final_offset(case["times"], case["offsets"], T_REF, STATIC_LIMIT)
    report(f"\nfinal offset {final.figure / PS:+.1f} ps against 25 ps: "
           f"{'pass' if final.passed else 'fail'}")
    assert final.figure == pytest.approx(offset, abs=1e-18)
    assert final.passed == passed


@pytest.mark.parametrize("start, slope, last", [
    (60 * PS, -3 * PS, 21 * PS), (-15 * PS, 3 * PS, 24 * PS),
])
def test_final_offset_is_the_last_cycle(start, slope, last):
    case = drifting(slope, start=start)
    final = final_offset(case["times"], case["offsets"], T_REF, STATIC_LIMIT)
    assert final.figure == pytest.approx(last, abs=1e-18)
    assert final.passed


def test_final_offset_means_rising_and_falling():
    case = loop_case(rising=44 * PS, falling=0.0)
    final = final_offset(case["times"], case["offsets"], T_REF, STATIC_LIMIT)
    assert final.figure == pytest.approx(22 * PS, abs=1e-18)
    assert final.passed


JUDGED = loop_case()


@pytest.mark.parametrize("times, offsets", [
    ([], []),
    (JUDGED["times"][:3], JUDGED["offsets"][:3]),
    (JUDGED["times"], np.append(JUDGED["offsets"][:-1], np.nan)),
    (JUDGED["times"][::-1], JUDGED["offsets"]),
    (JUDGED["times"][:-1], JUDGED["offsets"]),
    (np.delete(JUDGED["times"], 7), np.delete(JUDGED["offsets"], 7)),
])
def test_drift_and_final_reject_bad_input(times, offsets):
    with pytest.raises(MeasureError):
        offset_drift(times, offsets, T_REF)
    with pytest.raises(MeasureError):
        final_offset(times, offsets, T_REF, STATIC_LIMIT)


def test_drift_needs_three_cycles():
    times, offsets = JUDGED["times"][:4], JUDGED["offsets"][:4]
    with pytest.raises(MeasureError):
        offset_drift(times, offsets, T_REF)
    assert final_offset(times, offsets, T_REF, STATIC_LIMIT).passed


@pytest.mark.parametrize("period, bound", [(0.0, STATIC_LIMIT), (np.nan, STATIC_LIMIT),
                                           (T_REF, 0.0), (T_REF, -STATIC_LIMIT)])
def test_final_offset_rejects_bad_limits(period, bound):
    with pytest.raises(MeasureError):
        final_offset(JUDGED["times"], JUDGED["offsets"], period, bound)


# Frequency error over a span

@pytest.mark.parametrize("error", [0.0, 1e-3, -2e-4])
def test_frequency_error_known(report, error):
    clk0 = 0.37 * NS + np.arange(200) / (F_OUT * (1 + error))
    measured = frequency_error(clk0, 3.1 * NS, 43.1 * NS, F_OUT)
    report(f"\nclk0 {error:+.1e} from 3.0 GHz reads {measured:+.4e}")
    assert measured == pytest.approx(error, abs=1e-12)


def test_frequency_error_over_exactly_the_span():
    period = 1 / F_OUT
    before = np.arange(40) * period * 1.01
    span = before[-1] + np.arange(1, 121) * period
    after = span[-1] + np.arange(1, 40) * period * 0.98
    clk0 = np.concatenate([before, span, after])
    assert frequency_error(clk0, before[-1], span[-1], F_OUT) == pytest.approx(0.0, abs=1e-12)
    assert frequency_error(clk0, 0.0, span[-1], F_OUT) < -1e-3
    assert frequency_error(clk0, before[-1], clk0[-1], F_OUT) > 1e-3


@pytest.mark.parametrize("clk0, start, stop, target", [
    ([], 0.0, 1 * NS, F_OUT),
    (np.append(np.arange(100) / F_OUT, np.nan), 1 * NS, 10 * NS, F_OUT),
    (np.arange(100)[::-1] / F_OUT, 1 * NS, 10 * NS, F_OUT),
    (np.arange(100) / F_OUT, 1 * NS, 40 * NS, F_OUT),
    (np.arange(100) / F_OUT + 2 * NS, 1 * NS, 10 * NS, F_OUT),
    (np.arange(100) / F_OUT, 10 * NS, 1 * NS, F_OUT),
    (np.arange(100) / F_OUT, 1 * NS, 10 * NS, 0.0),
    (np.arange(100) / F_OUT, np.nan, 10 * NS, F_OUT),
])
def test_frequency_error_rejects_bad_input(clk0, start, stop, target):
    with pytest.raises(MeasureError):
        frequency_error(clk0, start, stop, target)


# Comparisons and their reference-cycle means

def clock(period, duty, cycles, start):
    rise = start + period * np.arange(cycles)
    return rise, rise + duty * period


@pytest.mark.parametrize("lag", [30 * PS, -45 * PS])
def test_comparisons_merge_rising_and_falling(lag):
    ref = clock(T_REF, 0.5, 10, 1 * NS)
    fb = clock(T_REF, 0.5, 10, 1 * NS + lag)
    times, offsets = comparisons(ref, fb)
    assert np.all(np.diff(times) > 0)
    np.testing.assert_allclose(times, np.sort(np.concatenate(fb)))
    np.testing.assert_allclose(offsets, lag, atol=1e-18)


def test_comparisons_keep_rising_and_falling_apart():
    ref = clock(T_REF, 0.5, 10, 1 * NS)
    fb = (ref[0] + 10 * PS, ref[1] - 30 * PS)
    _, offsets = comparisons(ref, fb)
    np.testing.assert_allclose(offsets[0::2], 10 * PS, atol=1e-18)
    np.testing.assert_allclose(offsets[1::2], -30 * PS, atol=1e-18)


def test_comparisons_reject_missing_edges():
    ref = clock(T_REF, 0.5, 10, 1 * NS)
    with pytest.raises(MeasureError):
        comparisons(ref, (ref[0], []))


def test_cycle_means_cancel_duty_error():
    ref = clock(T_REF, 0.48, 10, 1 * NS)
    fb = clock(T_REF, 0.50, 10, 1 * NS + 20 * PS)
    times, offsets = comparisons(ref, fb)
    assert offsets[0] == pytest.approx(20 * PS)
    assert offsets[1] == pytest.approx(20 * PS + 0.02 * T_REF)
    starts, means = cycle_means(times, offsets)
    np.testing.assert_allclose(starts, fb[0])
    np.testing.assert_allclose(means, 20 * PS + 0.01 * T_REF, rtol=1e-9)


def test_cycle_means_drop_an_odd_comparison():
    starts, means = cycle_means(np.arange(5.0), np.array([1.0, 3.0, 5.0, 7.0, 100.0]))
    np.testing.assert_allclose(starts, [0.0, 2.0])
    np.testing.assert_allclose(means, [2.0, 6.0])


def test_cycle_means_reject_too_few():
    with pytest.raises(MeasureError):
        cycle_means(np.array([0.0, 1.0]), np.array([1.0, 2.0]))


# Detector pairing

def test_detector_idle_when_reference_leads():
    assert detector_idle_before([1.0, 3.0, 5.0], [1.1, 3.1], 5.0)


def test_detector_busy_when_feedback_came_first():
    assert not detector_idle_before([1.0, 3.0, 5.0], [0.5, 1.1, 3.1], 5.0)


def test_detector_busy_when_reference_is_unanswered():
    assert not detector_idle_before([1.0, 3.0], [1.1], 5.0)


def test_detector_cleared_by_an_extra_reference_edge():
    assert detector_idle_before([0.8, 1.0, 3.0, 5.0], [0.5, 1.1, 3.1], 5.0)


def test_detector_ignores_edges_from_at_on():
    assert detector_idle_before([1.0, 3.0], [1.1, 3.0, 3.5], 3.0)


# Reference planning

VDD = 0.7
RISE_DELAY = 150 * PS
FALL_DELAY = 130 * PS
PLACE_T = np.arange(0.0, 14 * NS, 1 * PS)


def square(rises, falls, initially_high=False):
    """Wave with 10 ps linear edges centred on the given times."""
    ramp = 10 * PS
    level = np.full_like(PLACE_T, 1.0 if initially_high else 0.0)
    for edge in rises:
        level += np.clip((PLACE_T - edge) / ramp + 0.5, 0.0, 1.0)
    for edge in falls:
        level -= np.clip((PLACE_T - edge) / ramp + 0.5, 0.0, 1.0)
    return VDD * level


def placement(fb_rises, fb_falls, fb_high=False):
    source = PLACE_FIRST_EDGE + T_REF * np.arange(4)
    ref = square(source + RISE_DELAY, source + 0.45 * T_REF + FALL_DELAY)
    return {"time": PLACE_T, "v(ref)": ref, "v(fb)": square(fb_rises, fb_falls, fb_high)}


def test_reference_plan_without_preset(report):
    waves = placement(2.3 * NS + T_REF * np.arange(3), 4.3 * NS + T_REF * np.arange(3))
    (first, rising, preset), first_fb, anchor_ref = align_reference(
        waves, "ref", "fb", VDD / 2, 10 * PS, 8 * NS)
    report(f"\nplan: first edge {first / NS:.3f} ns, rising {rising}, preset {preset}")
    assert REF_PERIOD == pytest.approx(T_REF)
    assert first == pytest.approx(2.14 * NS, abs=1e-15)
    assert rising and preset is None
    assert first_fb == pytest.approx(2.3 * NS, abs=1e-15)
    assert anchor_ref == pytest.approx(10.29 * NS, abs=1e-15)

    # Check that a planned rise reaches the detector 'offset' ahead of the anchor
    arrivals = first + RISE_DELAY + T_REF * np.arange(4)
    assert np.min(np.abs(arrivals - anchor_ref)) < 1e-15


@pytest.mark.parametrize("offset", [-2 * PS, -20 * PS])
def test_reference_plan_with_feedback_leading(report, offset):
    waves = placement(2.3 * NS + T_REF * np.arange(3), 4.3 * NS + T_REF * np.arange(3))
    (first, rising, preset), _, anchor_ref = align_reference(
        waves, "ref", "fb", VDD / 2, offset, 8 * NS)
    report(f"\nplan with fb leading by {-offset / PS:.0f} ps: first edge {first / NS:.4f} ns")
    assert anchor_ref == pytest.approx(10.3 * NS - offset, abs=1e-15)
    assert first == pytest.approx(2.15 * NS - offset, abs=1e-15)
    assert rising and preset is None


def test_reference_plan_clears_an_early_feedback_edge(report):
    waves = placement(2.3 * NS + T_REF * np.arange(3),
                      np.concatenate([[0.3 * NS], 4.3 * NS + T_REF * np.arange(2)]), fb_high=True)
    (first, rising, preset), first_fb, anchor_ref = align_reference(
        waves, "ref", "fb", VDD / 2, 10 * PS, 8 * NS)
    report(f"\nplan after an early fb edge: first edge {first / NS:.3f} ns, preset {preset}")
    assert first == pytest.approx(2.14 * NS, abs=1e-15)
    assert rising
    assert preset == "ref"
    assert first_fb == pytest.approx(0.3 * NS, abs=1e-15)
    assert anchor_ref == pytest.approx(10.29 * NS, abs=1e-15)


@pytest.mark.parametrize("anchor", np.linspace(8.05, 11.95, 14))
def test_reference_plan_never_holds_a_level_longer_than_the_train(anchor):
    fb_rises = anchor * NS - T_REF * np.arange(3)[::-1]
    waves = placement(fb_rises, fb_rises + T_REF / 2)
    (first, rising, _), _, _ = align_reference(waves, "ref", "fb", VDD / 2, 0.0, 7.9 * NS)
    held = (0.55 if rising else 0.45) * T_REF
    assert -20 * PS < first <= held
    # The edge before the first one is gone by zero
    before = first - (0.55 if rising else 0.45) * T_REF
    assert before <= -20 * PS


def test_reference_plan_fails_with_no_room_before_the_anchor():
    waves = placement(0.25 * NS + T_REF * np.arange(3), 2.25 * NS + T_REF * np.arange(3))
    with pytest.raises(spice.SimulationError):
        align_reference(waves, "ref", "fb", VDD / 2, 10 * PS, 0.0)


def test_reference_plan_needs_an_anchor():
    waves = placement(2.3 * NS + T_REF * np.arange(3), 4.3 * NS + T_REF * np.arange(3))
    with pytest.raises(MeasureError):
        align_reference(waves, "ref", "fb", VDD / 2, 10 * PS, 12 * NS)


def test_reference_plan_rejects_garbled_waves():
    waves = placement(2.3 * NS + T_REF * np.arange(3), 4.3 * NS + T_REF * np.arange(3))
    waves["v(fb)"] = np.where(PLACE_T > 5 * NS, np.nan, waves["v(fb)"])
    with pytest.raises(MeasureError):
        align_reference(waves, "ref", "fb", VDD / 2, 10 * PS, 8 * NS)
    with pytest.raises(KeyError):
        align_reference(waves, "ref", "missing", VDD / 2, 10 * PS, 8 * NS)


def tt_placement():
    """The whole deck's placing run at tt: fb starts high and falls at once, and its
    first high level is short."""
    source = PLACE_FIRST_EDGE + T_REF * np.arange(4)
    ref = square(source + 114 * PS, source + 0.45 * T_REF + 315 * PS)
    fb_rises = np.array([0.9155, 4.2525, 8.2506, 12.2504]) * NS
    fb_falls = np.array([0.0499, 2.2546, 6.2498, 10.2492]) * NS
    return {"time": PLACE_T, "v(ref)": ref, "v(fb)": square(fb_rises, fb_falls, True)}


def test_reference_plan_at_200_ps_finds_no_idle_detector():
    # The grid's first edge reaches the detector after both early fb edges
    with pytest.raises(spice.SimulationError, match="no detector preset"):
        align_reference(tt_placement(), "ref", "fb", VDD / 2, 200 * PS, 8 * NS)


def test_lead_step_from_the_aligned_plan_leaves_the_detector_idle(report):
    waves = tt_placement()
    (first, rising, preset), _, anchor_ref = align_reference(
        waves, "ref", "fb", VDD / 2, 0.0, 8 * NS)
    assert rising and preset is None
    step_at, step = lead_step(anchor_ref, 200 * PS)
    report(f"\nlead step at {step_at / NS:.4f} ns, {step / PS:+.0f} ps")
    assert step == pytest.approx(-200 * PS, abs=1e-18)
    assert step_at == pytest.approx(anchor_ref - 0.55 * T_REF / 2, abs=1e-18)

    # Move the arrivals from the step on, and check the pairing at the anchor
    grid = first + 114 * PS + T_REF * np.arange(3)
    falls = first + 0.45 * T_REF + 315 * PS + T_REF * np.arange(2)
    sources = np.concatenate([grid - 114 * PS, falls - 315 * PS])
    arrivals = np.concatenate([grid, falls]) + np.where(sources >= step_at, step, 0.0)
    fb = [0.0499 * NS, 0.9155 * NS, 2.2546 * NS, 4.2525 * NS, 6.2498 * NS, 8.2506 * NS]
    assert np.min(np.abs(arrivals - (8.2506 * NS - 200 * PS))) < 1e-15
    assert detector_idle_before(sorted(arrivals), fb, 8.2506 * NS - 200 * PS)
    assert detector_idle_before(sorted(arrivals), fb, 8.2506 * NS + 1 * PS)
    assert not detector_idle_before(sorted(arrivals), fb, 8.2506 * NS - 1 * PS)


@pytest.mark.parametrize("duty, before", [(0.45, 1.1 * NS), (0.5, 1.0 * NS)])
def test_lead_step_halves_the_low_level(duty, before):
    step_at, step = lead_step(16 * NS, 30 * PS, duty)
    assert step_at == pytest.approx(16 * NS - before, abs=1e-18)
    assert step == pytest.approx(-30 * PS, abs=1e-18)


@pytest.mark.parametrize("lead, duty", [(0.0, 0.45), (-200 * PS, 0.45), (1.1 * NS, 0.45),
                                        (float("nan"), 0.45), ("200p", 0.45),
                                        (200 * PS, 1.0), (200 * PS, 0.0)])
def test_lead_step_rejects_bad_input(lead, duty):
    with pytest.raises(MeasureError):
        lead_step(16 * NS, lead, duty)


# Trim step

SLOPE = 5e9
TARGET = 3e9


def linear(vctrl):
    return TARGET + SLOPE * (vctrl - 0.33)


def test_trim_one_point_reaches_target(report):
    vctrl = next_trim_vctrl([(0.30, linear(0.30))], TARGET, SLOPE)
    report(f"\ntrim from 0.30 V: next {vctrl:.6f} V")
    assert vctrl == pytest.approx(0.33, abs=1e-12)


@pytest.mark.parametrize("points", [[0.30, 0.31], [0.31, 0.30], [0.25, 0.40, 0.31]])
def test_trim_secant_reaches_target_despite_fitted_slope(points):
    history = [(v, linear(v)) for v in points]
    assert next_trim_vctrl(history, TARGET, SLOPE / 2) == pytest.approx(0.33, abs=1e-12)


def test_trim_uses_fitted_slope_where_frequency_did_not_move():
    history = [(0.30, 2.9e9), (0.31, 2.9e9)]
    assert next_trim_vctrl(history, TARGET, SLOPE) == pytest.approx(0.33, abs=1e-12)


def test_trim_uses_fitted_slope_where_vctrl_did_not_move():
    history = [(0.30, 2.8e9), (0.30, 2.85e9)]
    assert next_trim_vctrl(history, TARGET, SLOPE) == pytest.approx(0.33, abs=1e-12)


@pytest.mark.parametrize("history, target, slope", [
    ([(0.30, linear(0.30))], TARGET, 0.0),
    ([(0.30, linear(0.30))], TARGET, -SLOPE),
    ([(0.30, linear(0.30))], TARGET, np.nan),
    ([(0.30, linear(0.30))], TARGET, np.inf),
    ([(0.30, linear(0.30))], np.nan, SLOPE),
    ([(0.30, linear(0.30))], 0.0, SLOPE),
    ([(np.nan, linear(0.30))], TARGET, SLOPE),
    ([(0.30, np.inf)], TARGET, SLOPE),
    ([(0.30, -linear(0.30))], TARGET, SLOPE),
    ([(0.30, linear(0.30), 1.0)], TARGET, SLOPE),
    ([0.30], TARGET, SLOPE),
    ([], TARGET, SLOPE),
    (None, TARGET, SLOPE),
    ([(0.30, 2.9e9), (0.31, 2.8e9)], TARGET, SLOPE),
])
def test_trim_rejects_bad_input(history, target, slope):
    with pytest.raises(MeasureError):
        next_trim_vctrl(history, target, slope)


# Drift margin

WINDOW = (0.22, 0.43)


@pytest.mark.parametrize("needed, least", [
    ({"supply_low": 0.24, "supply_high": 0.40}, 0.02),
    ({"supply_high": 0.40, "supply_low": 0.24}, 0.02),
    ({"temp_low": 0.25, "temp_high": 0.42}, 0.01),
    ({"temp_high": 0.42, "temp_low": 0.25}, 0.01),
])
def test_drift_margin_least_either_order(report, needed, least):
    margin = drift_margin(needed, WINDOW)
    report(f"\ndrift margin of {needed}: {margin.least * 1e3:.1f} mV")
    assert margin.least == pytest.approx(least, abs=1e-12)
    assert margin.left == [] and margin.passed


def test_drift_margin_negative_outside_window():
    margin = drift_margin({"both_low": 0.30, "both_high": 0.45}, WINDOW)
    assert margin.least == pytest.approx(-0.02, abs=1e-12)
    assert not margin.passed


def test_drift_margin_window_edge_is_inside():
    margin = drift_margin({"supply_low": 0.22}, WINDOW)
    assert margin.least == pytest.approx(0.0, abs=1e-12)
    assert margin.passed


def test_drift_margin_names_points_that_left_their_band(report):
    margin = drift_margin({"supply_low": 0.30, "temp_high": None, "both_high": None}, WINDOW)
    report(f"\npoints out of their band: {margin.left}, margin of the rest "
           f"{margin.least * 1e3:.1f} mV")
    assert margin.left == ["temp_high", "both_high"]
    assert margin.least == pytest.approx(0.08, abs=1e-12)
    assert not margin.passed


def test_drift_margin_with_every_point_out_of_band():
    margin = drift_margin({"supply_low": None, "supply_high": None}, WINDOW)
    assert margin.least is None
    assert margin.left == ["supply_low", "supply_high"]
    assert not margin.passed


@pytest.mark.parametrize("needed, window", [
    ({}, WINDOW),
    ([0.30, 0.31], WINDOW),
    ({"supply_low": np.nan}, WINDOW),
    ({"supply_low": "0.3"}, WINDOW),
    ({"supply_low": 0.30}, (0.43, 0.22)),
    ({"supply_low": 0.30}, (0.22, np.nan)),
    ({"supply_low": 0.30}, (0.22, 0.30, 0.43)),
    ({"supply_low": 0.30}, None),
])
def test_drift_margin_rejects_bad_input(needed, window):
    with pytest.raises(MeasureError):
        drift_margin(needed, window)


# Settling of a slow node

def test_window_mean_change_reads_a_ramp_and_its_sign():
    print("window means of a ramp, rising then falling, with a ripple")
    t = np.linspace(0.0, 300e-9, 30001)
    ripple = 0.013 * np.sin(2 * np.pi * 250e6 * t)
    rising = 0.49 + 1e-6 * t / 1e-9 + ripple
    change = window_mean_change(t, rising, 300e-9, 40e-9)
    assert change == pytest.approx(40e-6, rel=0.02)
    falling = 0.49 - 2e-6 * t / 1e-9 + ripple
    assert window_mean_change(t, falling, 300e-9, 40e-9) == pytest.approx(-80e-6, rel=0.02)


def test_window_mean_change_of_a_settled_node_is_nil():
    print("window means of a settled node with a ripple")
    t = np.linspace(0.0, 300e-9, 30001)
    values = 0.49 + 0.013 * np.sin(2 * np.pi * 250e6 * t)
    assert abs(window_mean_change(t, values, 300e-9, 40e-9)) < 1e-6


@pytest.mark.parametrize("t, values, end, span", [
    (np.linspace(0, 300e-9, 101), np.zeros(100), 300e-9, 40e-9),
    (np.linspace(0, 300e-9, 101), np.zeros(101), 300e-9, 200e-9),
    (np.linspace(0, 300e-9, 101), np.zeros(101), 400e-9, 40e-9),
    (np.linspace(0, 300e-9, 101), np.full(101, np.nan), 300e-9, 40e-9),
    (np.linspace(0, 300e-9, 101), np.zeros(101), 300e-9, -40e-9),
    (np.linspace(300e-9, 0, 101), np.zeros(101), 300e-9, 40e-9),
])
def test_window_mean_change_rejects_bad_input(t, values, end, span):
    print("window means of a bad waveform")
    with pytest.raises(MeasureError):
        window_mean_change(t, values, end, span)


# Trim pair

# Second derivative of bent() in Hz/V^2
BEND = 2 * 7e9


def bent(vctrl):
    """A tuning curve with the bend of a band: 7 GHz/V at 0.33 V, falling 2% in 10 mV."""
    x = vctrl - 0.33
    return TARGET + 7e9 * x - 7e9 * x * x


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_trim_pair_line_of_a_straight_curve_is_exact(order, report):
    volts = [0.322, 0.336]
    history = [(volts[i], linear(volts[i])) for i in order]
    found = trim_from_pair(history, TARGET, 0.0)
    report(f"\ntrim pair: {found.vctrl:.6f} V, slope {found.slope:.4e}, bound {found.bound:.2e}")
    assert found.inside
    assert found.vctrl == pytest.approx(0.33, abs=1e-9)
    assert found.slope == pytest.approx(SLOPE, rel=1e-9)
    assert found.bound == 0.0


def test_trim_pair_bound_covers_the_bend_and_is_tight():
    history = [(0.322, bent(0.322)), (0.336, bent(0.336))]
    found = trim_from_pair(history, TARGET, BEND)
    assert found.inside

    # The line's frequency error at its vctrl, on the bent curve
    error = abs(bent(found.vctrl) - TARGET) / TARGET
    assert error <= found.bound
    # Tight: the bound is the chord's departure at that point, within a few percent
    assert found.bound < 1.1 * error
    # A bound taken with half the bend would not cover the error
    assert trim_from_pair(history, TARGET, BEND / 2).bound < error


def test_trim_pair_flags_a_target_outside_and_extrapolates():
    history = [(0.300, linear(0.300)), (0.310, linear(0.310))]
    found = trim_from_pair(history, TARGET, BEND)
    assert not found.inside
    assert found.vctrl == pytest.approx(0.33, abs=1e-9)


@pytest.mark.parametrize("history", [
    [(0.32, 2.9e9)],
    [(0.32, 2.9e9), (0.33, 3.0e9), (0.34, 3.1e9)],
    [(0.33, 2.9e9), (0.33, 3.1e9)],
    [(0.32, 3.1e9), (0.34, 2.9e9)],
    [(0.32, 2.9e9), (0.34, np.nan)],
    [(0.32, 2.9e9), "0.34"],
    "garbled",
])
def test_trim_pair_rejects_garbled_or_wrong_rounds(history):
    with pytest.raises(MeasureError):
        trim_from_pair(history, TARGET, BEND)


# Superposition of a stepped run on its base run

def two_runs(step=-40 * PS, step_at=40 * NS, drift=0.5 * PS):
    """Comparisons of a base run that settles on its own, and of the same run stepped.

    The base offsets ring down from 20 ps, the stepped run adds a decaying step
    from step_at on, and its fb edges move by up to the step.
    """
    starts = 16 * NS + np.arange(20) * T_REF
    times = np.sort(np.concatenate([starts, starts + 0.45 * T_REF]))
    base = 20 * PS * np.exp(-(times - times[0]) / (30 * NS)) + drift
    response = np.where(times >= step_at, step * np.exp(-(times - step_at) / (12 * NS)), 0.0)
    moved = times - np.where(times >= step_at, step - response, 0.0)
    return times, base, moved, base + response, response


def test_superposed_recovers_the_step_response(report):
    times, base, moved, stepped, response = two_runs()
    at, difference = superposed(moved, stepped, times, base, T_REF / 8)
    report(f"\nsuperposed: first after step {difference[times >= 40 * NS][0] / PS:.2f} ps")
    np.testing.assert_allclose(at, moved)
    np.testing.assert_allclose(difference, response, atol=1e-18)


def test_superposed_in_the_other_order_changes_sign():
    times, base, moved, stepped, response = two_runs()
    _, difference = superposed(times, base, moved, stepped, T_REF / 8)
    np.testing.assert_allclose(difference, -response, atol=1e-18)


def test_superposed_without_the_base_would_read_the_base_run_too():
    times, base, moved, stepped, response = two_runs()
    _, difference = superposed(moved, stepped, times, base, T_REF / 8)
    # The stepped run alone differs from its response by the base run's own motion
    assert np.max(np.abs(stepped - response)) > 10 * PS
    assert np.max(np.abs(difference - response)) < 1e-18


def test_superposed_rejects_a_missing_base_comparison():
    times, base, moved, stepped, _ = two_runs()
    with pytest.raises(MeasureError):
        superposed(moved, stepped, np.delete(times, 7), np.delete(base, 7), T_REF / 8)


def test_superposed_rejects_two_sharing_one_base_comparison():
    times, base, moved, stepped, _ = two_runs()
    extra = np.sort(np.append(moved, moved[5] + 10 * PS))
    with pytest.raises(MeasureError):
        superposed(extra, np.append(stepped, 0.0), times, base, T_REF / 8)


@pytest.mark.parametrize("change", [
    {"offsets": np.ones(3)},
    {"base_offsets": np.full(40, np.nan)},
    {"times": "garbled"},
    {"tolerance": 0.0},
    {"tolerance": -1e-9},
])
def test_superposed_rejects_garbled_input(change):
    times, base, moved, stepped, _ = two_runs()
    arguments = {"times": moved, "offsets": stepped, "base_times": times,
                 "base_offsets": base, "tolerance": T_REF / 8}
    arguments.update(change)
    with pytest.raises(MeasureError):
        superposed(**arguments)


# State of a block at the phase of its input

def test_state_at_phase_takes_the_last_instant_before_an_edge(report):
    t = np.linspace(0.0, 40 * NS, 40001)
    signals = {"sine": np.sin(2 * np.pi * t / T_REF), "ramp": t / NS}
    edges = np.arange(1, 10) * T_REF
    at, values = state_at_phase(t, signals, edges, 0.25 * T_REF, 10 * NS)
    report(f"\nstate at phase: {at / NS:.3f} ns, {values}")
    assert at == pytest.approx(35 * NS)
    # A quarter period before a whole-period edge, the sine sits at its trough
    assert values["sine"] == pytest.approx(-1.0, abs=1e-6)
    assert values["ramp"] == pytest.approx(35.0, abs=1e-6)


def test_state_at_phase_lead_sign_and_unsorted_edges():
    t = np.linspace(0.0, 40 * NS, 40001)
    signals = {"sine": np.sin(2 * np.pi * t / T_REF)}
    edges = np.arange(1, 10) * T_REF
    _, ahead = state_at_phase(t, signals, edges, 0.25 * T_REF, 0.0)
    _, behind = state_at_phase(t, signals, edges, 0.75 * T_REF, 0.0)
    assert ahead["sine"] == pytest.approx(-1.0, abs=1e-6)
    assert behind["sine"] == pytest.approx(1.0, abs=1e-6)
    with pytest.raises(MeasureError):
        state_at_phase(t, signals, edges[::-1], 0.25 * T_REF, 0.0)


@pytest.mark.parametrize("change", [
    {"lead": np.nan},
    {"earliest": 50e-9},
    {"edges": np.array([100e-9])},
    {"signals": {"short": np.ones(3)}},
    {"signals": {"bad": np.full(401, np.nan)}},
    {"t": "garbled"},
])
def test_state_at_phase_rejects_bad_input(change):
    t = np.linspace(0.0, 40 * NS, 401)
    arguments = {"t": t, "signals": {"x": t}, "edges": np.arange(1, 10) * T_REF,
                 "lead": 1e-9, "earliest": 0.0}
    arguments.update(change)
    with pytest.raises(MeasureError):
        state_at_phase(**arguments)


# First correction read against an unstepped base run

def superposed_correction(pump, creep):
    """First correction of a 40 ps lag step, from a stepped and an unstepped synthetic run."""
    base = loop_case(rising=10 * PS, pump=pump, creep=creep)
    stepped = loop_case(rising=50 * PS, pump=pump, creep=creep)
    times, difference = superposed(stepped["times"], stepped["offsets"], base["times"],
                                   base["offsets"], T_REF / 8)
    return first_correction(stepped["t"], stepped["vctrl"] - base["vctrl"],
                            stepped["nz"] - base["nz"], times, difference,
                            stepped["pump_at"], T_REF, ICP, C1, C2)


def test_superposed_correction_of_a_working_pump_passes(report):
    found = superposed_correction(pump=1.0, creep=1 * UV)
    report(f"\nsuperposed first correction: ratio {found.ratio:.3f}")
    assert found.passed
    assert found.ratio == pytest.approx(1.0, abs=0.05)


def test_superposed_correction_of_a_dead_pump_with_creep_fails():
    found = superposed_correction(pump=0.0, creep=1 * UV)
    assert not found.passed
    # The two synthetic runs wake their pumps 40 ps apart, so the creep leaves 10 nV
    assert abs(found.ratio) < 1e-3


# Settled cycles at the end of the judged span

def settling(tail, cycles=10):
    """Comparisons of cycles whose mean offsets follow 'tail', duty error aside."""
    starts = 7 * NS + T_REF * np.arange(cycles)
    times = np.sort(np.concatenate([starts, starts + 0.45 * T_REF]))
    means = np.repeat(np.asarray(tail, dtype=float), 2)
    duty_error = np.tile([3 * PS, -3 * PS], cycles)
    return times, means + duty_error


def test_settled_cycles_grow_back_while_within_a_picosecond(report):
    tail = [-12, -6, -3, -1.5, 0.2, 0.6, 0.1, 0.9, 0.5, 0.4]
    times, offsets = settling(np.array(tail) * PS)
    settled = settled_cycles(times, offsets, T_REF)
    report(f"\nsettled cycles: {settled.starts.size}, means {settled.means / PS}")
    assert settled.starts.size == 6 and settled.enough
    np.testing.assert_allclose(settled.means, np.array(tail[4:]) * PS, atol=1e-18)
    assert settled.starts[0] == pytest.approx(7 * NS + 4 * T_REF)


def test_settled_cycles_of_a_drift_too_fast_are_too_few():
    times, offsets = settling(np.arange(10) * -0.98 * PS)
    settled = settled_cycles(times, offsets, T_REF)
    assert settled.starts.size == 2 and not settled.enough


def test_settled_cycles_of_a_flat_record_take_every_cycle():
    times, offsets = settling(np.full(10, 1.7 * PS))
    settled = settled_cycles(times, offsets, T_REF)
    assert settled.starts.size == 10
    assert float(np.mean(settled.means)) == pytest.approx(1.7 * PS)


@pytest.mark.parametrize("change", [{"spread": 0.0}, {"least": 0}, {"period": -1.0}])
def test_settled_cycles_reject_bad_input(change):
    times, offsets = settling(np.zeros(10))
    arguments = {"times": times, "offsets": offsets, "period": T_REF}
    arguments.update(change)
    with pytest.raises(MeasureError):
        settled_cycles(**arguments)


# Duty of the corrected reference over a span

def corrected(duties, start=1 * NS):
    rise = start + T_REF * np.arange(len(duties))
    return rise, rise + np.asarray(duties) / 100 * T_REF


@pytest.mark.parametrize("duties, change", [
    ([51.2, 51.0, 50.6, 50.3, 50.1, 50.0], -1.2),
    ([50.0, 50.1, 50.3, 50.2], 0.3),
    ([49.91, 49.91, 49.92, 49.91], 0.01),
])
def test_duty_change_reads_the_farthest_cycle_with_its_sign(duties, change, report):
    rise, fall = corrected(duties)
    measured, cycles = duty_change(rise, fall, 0.0, 30 * NS, T_REF)
    report(f"\nduties {duties}: change {measured:+.3f}% over {cycles} cycles")
    assert measured == pytest.approx(change, abs=1e-9)
    assert cycles == len(duties)


def test_duty_change_counts_whole_cycles_inside_the_span():
    rise, fall = corrected([52.0, 50.0, 50.0, 50.2, 50.0, 55.0])
    measured, cycles = duty_change(rise, fall, 4.5 * NS, 21 * NS, T_REF)
    assert cycles == 4 and measured == pytest.approx(0.2)


def test_duty_change_rejects_a_missing_edge():
    rise, fall = corrected([50.0] * 6)
    with pytest.raises(MeasureError):
        duty_change(rise, np.delete(fall, 2), 0.0, 30 * NS, T_REF)
    with pytest.raises(MeasureError):
        duty_change(rise[:1], fall[:1], 0.0, 30 * NS, T_REF)


# Open-loop frequency before the wake

def test_open_loop_frequency_reads_the_ring_not_the_closed_loop_drift(report):
    # The ring runs 2e-4 fast open loop; after the wake the loop pulls fb in by
    # 0.98 ps a cycle, which over the judged span reads as a frequency error too
    wake = 16 * NS
    before = 0.05 * NS + np.arange(int(wake * F_OUT) + 2) / (F_OUT * (1 + 2e-4))
    after = before[-1] + np.cumsum(np.full(480, 1 / F_OUT) + 0.98 * PS / N)
    clk0 = np.concatenate([before, after])
    open_loop = frequency_error(clk0, wake - 2 * T_REF, wake, F_OUT)
    judged = frequency_error(clk0, wake + 6 * T_REF, wake + 16 * T_REF, F_OUT)
    report(f"\nopen loop {open_loop:+.5%}, over the judged span {judged:+.5%}")
    assert open_loop == pytest.approx(2e-4, rel=1e-3)
    assert judged == pytest.approx(-0.98 * PS / N / (1 / F_OUT), rel=1e-3)


def ring_at(error, wake=16 * NS):
    """clk0 rising edges of a ring running error off F_OUT up to the wake."""
    return 0.05 * NS + np.arange(int(wake * F_OUT) + 2) / (F_OUT * (1 + error))


@pytest.mark.parametrize("error, passed", [(1e-4, True), (-1e-4, True), (3e-4, False),
                                           (-3e-4, False)])
def test_handed_over_ring_held_to_the_trim_tolerance(error, passed, report):
    check = handed_over(ring_at(error), 16 * NS, 2, T_REF, F_OUT, 2e-4)
    report(f"\nring {error:+.4%} off: read {check.figure:+.5%}, passed {check.passed}")
    assert check.figure == pytest.approx(error, rel=1e-3)
    assert check.passed is passed


def test_handed_over_reads_the_last_cycles_only():
    # Off by 0.1% until three cycles before the wake, then on frequency
    wake = 16 * NS
    early = ring_at(1e-3, wake - 3 * T_REF)
    late = early[-1] + np.arange(1, int(3 * T_REF * F_OUT) + 3) / F_OUT
    check = handed_over(np.concatenate([early, late]), wake, 2, T_REF, F_OUT, 2e-4)
    assert abs(check.figure) < 1e-5
    assert check.passed


@pytest.mark.parametrize("cycles, limit", [(0, 2e-4), (2, 0.0), (2, float("nan"))])
def test_handed_over_rejects_bad_input(cycles, limit):
    with pytest.raises(MeasureError):
        handed_over(ring_at(0.0), 16 * NS, cycles, T_REF, F_OUT, limit)
    with pytest.raises(MeasureError):
        handed_over(ring_at(0.0)[:3], 16 * NS, 2, T_REF, F_OUT, 2e-4)


def test_reference_plan_refuses_a_stuck_corrector():
    # The corrector's output rises once and never falls, as a transient operating
    # point that left its starve gate above the supply made it
    waves = placement(2.3 * NS + T_REF * np.arange(3), 4.3 * NS + T_REF * np.arange(3))
    waves["v(ref)"] = square([PLACE_FIRST_EDGE + RISE_DELAY], [])
    with pytest.raises(MeasureError, match="ref has no fall edge"):
        align_reference(waves, "ref", "fb", VDD / 2, 10 * PS, 8 * NS)


# Feedback clock at the logic's port

def feedback_edges(count=12, period=4e-9, start=1e-9):
    return start + period * np.arange(count)


def test_clock_follows_known_delay():
    fb = feedback_edges()
    follow = clock_follows(fb, fb + 50e-12, 2e-9, 45e-9, 1e-9, 9)
    assert follow.passed
    assert follow.delays.size == 10
    assert np.allclose(follow.delays, 50e-12)


def test_clock_follows_worst_delay_in_both_orders():
    fb = feedback_edges(4)
    for delays in ([40e-12, 60e-12, 45e-12], [60e-12, 40e-12, 45e-12]):
        clock = fb[1:] + np.array(delays)
        follow = clock_follows(fb, clock, 4e-9, 15e-9, 1e-9, 3)
        assert follow.passed
        assert np.max(follow.delays) == pytest.approx(60e-12)


def test_clock_follows_misses_a_lost_edge_or_a_doubled_clock():
    fb = feedback_edges()
    lost = np.delete(fb + 50e-12, 5)
    assert not clock_follows(fb, lost, 2e-9, 45e-9, 1e-9, 9).passed

    # Twice the feedback rate, as a clock taken before the divide-by-two would be
    doubled = np.sort(np.concatenate([fb + 50e-12, fb + 2.05e-9]))
    assert not clock_follows(fb, doubled, 2e-9, 45e-9, 1e-9, 9).passed


def test_clock_follows_misses_an_inverted_clock_and_a_stuck_one():
    fb = feedback_edges()
    inverted = fb + 2e-9 + 50e-12
    follow = clock_follows(fb, inverted, 2e-9, 45e-9, 1e-9, 9)
    assert not follow.passed
    assert follow.delays.size == 0
    assert not clock_follows(fb, np.array([]), 2e-9, 45e-9, 1e-9, 9).passed


def test_clock_follows_needs_enough_edges():
    fb = feedback_edges()
    assert not clock_follows(fb, fb + 50e-12, 2e-9, 45e-9, 1e-9, 12).passed
    assert not clock_follows(fb, fb + 50e-12, 50e-9, 60e-9, 1e-9, 1).passed


def test_clock_follows_rejects_garbled_edges():
    fb = feedback_edges()
    with pytest.raises(MeasureError):
        clock_follows(fb[::-1], fb + 50e-12, 2e-9, 45e-9, 1e-9, 9)
    with pytest.raises(MeasureError):
        clock_follows(fb, [1e-9, float("nan")], 2e-9, 45e-9, 1e-9, 9)
    with pytest.raises(MeasureError):
        clock_follows(fb, fb + 50e-12, 2e-9, 45e-9, 0.0, 9)
