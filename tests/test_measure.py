"""Measurement library tests"""

import math

import numpy as np
import pytest

from sahel.measure import (
    MeasureError, band_overlap_pct, crossings, duty_pct, holds_lock, lock_flag, lock_index,
    period_and_frequency, quadrature_error_deg, range_figures, signed_offsets,
    spacing_errors_deg, turn_off_level,
    signed_static_phase_error,
    spur_above_floor, spur_dbc, static_phase_error, step_mismatch_pct)

PS = 1e-12
NS = 1e-9
T_REF = 4 * NS


def clock_edges(period, duty, cycles, start=0.0):
    rise = start + period * np.arange(cycles)
    return rise, rise + duty * period


# Crossings

TRIANGLE_T = [0.0, 1.0, 2.0, 3.0, 4.0]
TRIANGLE_V = [0.0, 2.0, 0.0, 2.0, 0.0]


def test_crossings_rise_and_fall_of_triangle():
    rise = crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "rise")
    fall = crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "fall")
    np.testing.assert_allclose(rise, [0.25, 2.25], atol=1e-12)
    np.testing.assert_allclose(fall, [1.75, 3.75], atol=1e-12)


def test_crossings_follow_the_level():
    rise = crossings(TRIANGLE_T, TRIANGLE_V, 1.5, "rise")
    np.testing.assert_allclose(rise, [0.75, 2.75], atol=1e-12)


def test_crossings_of_sampled_sine():
    t = np.linspace(0.0, 2 * NS, 2001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * t - 0.3)
    rise = crossings(t, v, 0.35, "rise")
    fall = crossings(t, v, 0.35, "fall")
    np.testing.assert_allclose(rise, [0.3 / (2 * np.pi) * NS, (1 + 0.3 / (2 * np.pi)) * NS], atol=1e-15)
    np.testing.assert_allclose(fall, rise + 0.5 * NS, atol=1e-15)


def test_crossings_sample_on_level_counts_once():
    np.testing.assert_allclose(crossings([0, 1, 2], [0.0, 1.0, 2.0], 1.0, "rise"), [1.0])
    np.testing.assert_allclose(crossings([0, 1, 2, 3], [0.0, 1.0, 1.0, 0.0], 1.0, "rise"), [1.0])
    np.testing.assert_allclose(crossings([0, 1, 2, 3], [0.0, 1.0, 1.0, 0.0], 1.0, "fall"), [2.0])


def test_crossings_none_found_is_empty():
    assert crossings([0, 1, 2], [0.0, 0.1, 0.2], 0.5, "rise").size == 0


@pytest.mark.parametrize("t, v, level, edge", [
    ([], [], 0.5, "rise"),
    ([0.0], [1.0], 0.5, "rise"),
    ([0, 1, 2], [0.0, 1.0], 0.5, "rise"),
    ([0, 1, 2], [0.0, np.nan, 1.0], 0.5, "rise"),
    ([0, np.inf, 2], [0.0, 1.0, 0.0], 0.5, "rise"),
    ([0, 1, 1], [0.0, 1.0, 0.0], 0.5, "rise"),
    ([0, 2, 1], [0.0, 1.0, 0.0], 0.5, "fall"),
    ([0, 1, 2], [0.0, 1.0, 0.0], np.nan, "rise"),
    ([0, 1, 2], [0.0, 1.0, 0.0], 0.5, "rising"),
    ([0, 1, 2], [0.0, 1.0, 0.0], 0.5, "Rise"),
    ([[0, 1], [2, 3]], [[0, 1], [0, 1]], 0.5, "rise"),
    (["a", "b"], [0.0, 1.0], 0.5, "rise"),
])
def test_crossings_reject_bad_input(t, v, level, edge):
    with pytest.raises(MeasureError):
        crossings(t, v, level, edge)


# Period and frequency

def test_period_of_3ghz_edges():
    edges = 1.5 * NS + np.arange(40) / 3e9
    period, frequency = period_and_frequency(edges)
    assert period == pytest.approx(1 / 3e9, rel=1e-9, abs=0)
    assert frequency == pytest.approx(3e9, rel=1e-9)


def test_period_ignores_alternating_offset():
    edges = np.arange(41) * 400 * PS + np.where(np.arange(41) % 2, 3 * PS, 0.0)
    period, _ = period_and_frequency(edges)
    assert period == pytest.approx(400 * PS, rel=1e-3, abs=0)


@pytest.mark.parametrize("times", [
    [], [1.0, 2.0], [1.0, 2.0, np.nan], [1.0, 2.0, 2.0], [3.0, 2.0, 1.0], [[1.0, 2.0, 3.0]],
])
def test_period_rejects_bad_input(times):
    with pytest.raises(MeasureError):
        period_and_frequency(times)


# Duty

@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_duty_of_clock(duty):
    rise, fall = clock_edges(T_REF, duty, 10)
    assert duty_pct(rise, fall) == pytest.approx(duty * 100, abs=1e-9)


def test_duty_swapped_edges_read_complement():
    rise, fall = clock_edges(T_REF, 0.45, 10)
    assert duty_pct(fall, rise) == pytest.approx(55.0, abs=1e-9)


def test_duty_fall_before_first_rise_is_skipped():
    rise, fall = clock_edges(T_REF, 0.45, 10, start=T_REF)
    fall = np.concatenate([[0.45 * T_REF - T_REF], fall])
    assert duty_pct(rise, fall) == pytest.approx(45.0, abs=1e-9)


def test_duty_missing_fall_raises():
    rise, fall = clock_edges(T_REF, 0.45, 10)
    with pytest.raises(MeasureError):
        duty_pct(rise, np.delete(fall, 4))


@pytest.mark.parametrize("rise, fall", [
    ([], [1.0]),
    ([0.0, 4.0], [2.0, 6.0]),
    ([0.0, 4.0, 8.0], []),
    ([0.0, 4.0, 8.0], [9.0]),
    ([0.0, 4.0, np.nan], [2.0, 6.0]),
    ([0.0, 8.0, 4.0], [2.0, 6.0]),
])
def test_duty_rejects_bad_input(rise, fall):
    with pytest.raises(MeasureError):
        duty_pct(rise, fall)


# Signed offsets

@pytest.mark.parametrize("shift", [10 * PS, -10 * PS, 1.9 * NS, -1.9 * NS])
def test_offsets_sign(shift):
    ref = np.arange(8) * T_REF
    fb = ref[1:-1] + shift
    offsets, times = signed_offsets(ref, fb)
    np.testing.assert_allclose(offsets, shift, atol=1e-18)
    np.testing.assert_allclose(times, fb)


def test_offsets_pick_nearest_ref_edge():
    ref = np.arange(8) * T_REF
    offsets, _ = signed_offsets(ref, ref[2:4] + 2.1 * NS)
    np.testing.assert_allclose(offsets, -1.9 * NS, atol=1e-18)


def test_offsets_drop_edges_outside_ref_span():
    ref = np.arange(4) * T_REF
    fb = np.array([-3 * T_REF, 10 * PS, T_REF + 10 * PS, 9 * T_REF])
    offsets, times = signed_offsets(ref, fb)
    np.testing.assert_allclose(offsets, [10 * PS, 10 * PS], atol=1e-18)
    np.testing.assert_allclose(times, fb[1:3])


@pytest.mark.parametrize("fb", [
    [0.1 * NS, 0.2 * NS, T_REF + 0.1 * NS],
    [T_REF - 0.1 * NS, T_REF + 0.1 * NS, 2 * T_REF],
    [T_REF, 2 * T_REF - 0.2 * NS, 2 * T_REF + 0.3 * NS],
    [T_REF, 2 * T_REF, 3 * T_REF - 1.9 * NS, 3 * T_REF + 1.9 * NS],
])
def test_offsets_reject_two_fb_edges_on_one_ref_edge(report, fb):
    ref = np.arange(5) * T_REF
    with pytest.raises(MeasureError) as error:
        signed_offsets(ref, fb)
    report(f"\nshared ref edge rejected: {error.value}")


def test_offsets_accept_one_fb_edge_per_ref_edge():
    ref = np.arange(5) * T_REF
    fb = np.array([1.9, 4.0 + 2.1, 12.0 + 1.9]) * NS
    offsets, _ = signed_offsets(ref, fb)
    np.testing.assert_allclose(offsets, np.array([1.9, -1.9, 1.9]) * NS, atol=1e-18)


@pytest.mark.parametrize("ref, fb", [
    ([], [1.0]),
    ([1.0], [1.0]),
    ([0.0, 4.0], []),
    ([0.0, 4.0], [40.0, 44.0]),
    ([0.0, np.nan], [1.0]),
    ([0.0, 4.0], [1.0, 1.0]),
    ([4.0, 0.0], [1.0]),
])
def test_offsets_reject_bad_input(ref, fb):
    with pytest.raises(MeasureError):
        signed_offsets(ref, fb)


# Static phase error

def phase_case(rising, falling, cycles=20, duty=0.45):
    ref_rise, ref_fall = clock_edges(T_REF, duty, cycles)
    return ref_rise, ref_fall, ref_rise[1:-1] + rising, ref_fall[1:-1] + falling


@pytest.mark.parametrize("rising, falling, signed", [
    (10 * PS, -10 * PS, 0.0),
    (-50 * PS, -70 * PS, -60 * PS),
    (70 * PS, 50 * PS, 60 * PS),
    (30 * PS, 20 * PS, 25 * PS),
    (-20 * PS, -30 * PS, -25 * PS),
])
def test_static_phase_error_known(rising, falling, signed):
    edges = phase_case(rising, falling)
    assert signed_static_phase_error(*edges) == pytest.approx(signed, abs=1e-16)
    assert static_phase_error(*edges) == pytest.approx(abs(signed), abs=1e-16)


def test_static_phase_error_uses_falling_edges_of_falling_inputs():
    ref_rise, ref_fall, fb_rise, fb_fall = phase_case(20 * PS, 0.0)
    assert static_phase_error(ref_rise, ref_fall, fb_rise, fb_fall) == pytest.approx(10 * PS, abs=1e-16)
    assert static_phase_error(ref_fall, ref_rise, fb_fall, fb_rise) == pytest.approx(10 * PS, abs=1e-16)


def test_static_phase_error_last_comparisons():
    ref_rise, ref_fall, fb_rise, fb_fall = phase_case(0.0, 0.0)
    settling = np.where(np.arange(fb_rise.size) < 10, 100 * PS, 5 * PS)
    fb_rise = fb_rise + settling
    fb_fall = fb_fall + settling
    assert static_phase_error(ref_rise, ref_fall, fb_rise, fb_fall, last=8) == pytest.approx(5 * PS, abs=1e-16)
    assert static_phase_error(ref_rise, ref_fall, fb_rise, fb_fall) > 40 * PS


@pytest.mark.parametrize("last", [0, -3, 100, 2.5, True])
def test_static_phase_error_rejects_bad_last(last):
    with pytest.raises(MeasureError):
        static_phase_error(*phase_case(10 * PS, 10 * PS), last=last)


def test_static_phase_error_rejects_missing_edges():
    ref_rise, ref_fall, fb_rise, fb_fall = phase_case(10 * PS, 10 * PS)
    with pytest.raises(MeasureError):
        static_phase_error(ref_rise, ref_fall, fb_rise, [])
    with pytest.raises(MeasureError):
        static_phase_error(ref_rise, [], fb_rise, fb_fall)
    with pytest.raises(MeasureError):
        signed_static_phase_error(ref_rise, ref_fall, np.append(fb_rise, np.nan), fb_fall)


# Lock

def test_lock_index_first_run():
    offsets = np.array([50, 5, 5, 50, 5, 5, 5, 5]) * PS
    assert lock_index(offsets, 10 * PS, 3) == 4
    assert lock_index(offsets, 10 * PS, 2) == 1
    assert lock_index(offsets, 10 * PS, 5) is None


def test_lock_index_uses_size_of_offset():
    offsets = np.array([-50, -5, 8, -10, 60]) * PS
    assert lock_index(offsets, 10 * PS, 3) == 1
    assert lock_index(-offsets, 10 * PS, 3) == 1
    assert lock_index(offsets, 9 * PS, 3) is None


def test_lock_index_window_edge_is_inside():
    assert lock_index([10 * PS, 10 * PS], 10 * PS, 2) == 0


def test_holds_lock_counts_dropout():
    offsets = np.array([90, 5, 5, 50, -50, 50, 5, 5]) * PS
    assert holds_lock(offsets, 10 * PS, 1, dropout=4)
    assert not holds_lock(offsets, 10 * PS, 1, dropout=3)
    assert not holds_lock(np.array([90, 5, 5, 50, -50, 50, -60, 5]) * PS, 10 * PS, 1, dropout=4)


def test_holds_lock_ignores_before_start():
    offsets = np.array([90, 90, 90, 90, 5, 5, 5, 5]) * PS
    assert not holds_lock(offsets, 10 * PS, 0)
    assert holds_lock(offsets, 10 * PS, 1)


@pytest.mark.parametrize("offsets, window, count", [
    ([], 10 * PS, 3),
    ([1 * PS, np.nan], 10 * PS, 1),
    ([1 * PS], 0.0, 1),
    ([1 * PS], -10 * PS, 1),
    ([1 * PS], np.nan, 1),
    ([1 * PS], 10 * PS, 0),
    ([1 * PS], 10 * PS, 1.5),
])
def test_lock_index_rejects_bad_input(offsets, window, count):
    with pytest.raises(MeasureError):
        lock_index(offsets, window, count)


@pytest.mark.parametrize("start, dropout", [(None, 4), (-1, 4), (6, 4), (20, 4), (0, 0), (1.0, 4)])
def test_holds_lock_rejects_bad_input(start, dropout):
    with pytest.raises(MeasureError):
        holds_lock(np.zeros(9), 10 * PS, start, dropout)


# Spurs

F_OUT = 3e9
IDEAL = np.arange(120) / F_OUT


def displaced(amplitude, f_mod, phase=0.0):
    return amplitude * np.sin(2 * np.pi * f_mod * IDEAL + phase)


@pytest.mark.parametrize("phase", [0.0, 1.0, np.pi / 2, 4.0])
def test_spur_known_level(phase):
    level = spur_dbc(IDEAL + displaced(1.9 * PS, 250e6, phase), 250e6)
    assert level == pytest.approx(-35.0, abs=0.1)


def test_spur_doubles_by_6db():
    single = spur_dbc(IDEAL + displaced(1.9 * PS, 250e6), 250e6)
    double = spur_dbc(IDEAL + displaced(3.8 * PS, 250e6), 250e6)
    assert double - single == pytest.approx(6.02, abs=0.01)


def test_spur_500mhz_reads_at_its_own_offset_only():
    edges = IDEAL + displaced(1.9 * PS, 500e6)
    assert spur_dbc(edges, 500e6) == pytest.approx(-35.0, abs=0.1)
    assert spur_dbc(edges, 250e6) < -60.0


def test_spur_leak_small_over_part_periods():
    edges = np.arange(124) / F_OUT
    edges = edges + 1.9 * PS * np.sin(2 * np.pi * 500e6 * edges)
    assert spur_dbc(edges, 250e6) < -60.0


def test_spur_two_tones_separate():
    edges = IDEAL + displaced(1.9 * PS, 250e6, 0.7) + displaced(0.6 * PS, 500e6, 2.0)
    assert spur_dbc(edges, 250e6) == pytest.approx(-35.0, abs=0.1)
    assert spur_dbc(edges, 500e6) == pytest.approx(20 * math.log10(math.pi * F_OUT * 0.6 * PS), abs=0.05)


def test_spur_frequency_ramp_needs_second_order():
    bow = 1 * NS * (np.linspace(-1, 1, IDEAL.size) ** 2)
    edges = IDEAL + displaced(1.9 * PS, 250e6) + bow
    assert spur_dbc(edges, 250e6, detrend=2) == pytest.approx(-35.0, abs=0.1)
    assert abs(spur_dbc(edges, 250e6, detrend=1) + 35.0) > 1.0


def test_spur_uses_given_output_rate():
    edges = IDEAL + displaced(1.9 * PS, 250e6)
    assert spur_dbc(edges, 250e6, f_out=2 * F_OUT) == pytest.approx(spur_dbc(edges, 250e6) + 6.02, abs=0.01)


@pytest.mark.parametrize("edges, f_mod, f_out, detrend", [
    (IDEAL[:10], 250e6, None, 2),
    (IDEAL[:6], 250e6, None, 2),
    ([], 250e6, None, 2),
    (np.append(IDEAL, np.nan), 250e6, None, 2),
    (IDEAL[::-1], 250e6, None, 2),
    (IDEAL, 0.0, None, 2),
    (IDEAL, np.nan, None, 2),
    (IDEAL, 1.6e9, None, 2),
    (IDEAL, 250e6, -3e9, 2),
    (IDEAL, 250e6, None, 0),
    (IDEAL, 250e6, None, 1.5),
])
def test_spur_rejects_bad_input(edges, f_mod, f_out, detrend):
    with pytest.raises(MeasureError):
        spur_dbc(edges, f_mod, f_out, detrend)


# Step mismatch

def ramp_response(t, step, drift):
    return step * (1 - t / (100 * NS)) + drift * t / (100 * NS)


@pytest.mark.parametrize("step", [200 * PS, -200 * PS])
def test_step_mismatch_known_gap(step):
    t_a = np.linspace(0, 100 * NS, 101)
    t_b = np.linspace(0, 100 * NS, 37)
    e_a = ramp_response(t_a, step, 0.0)
    e_b = ramp_response(t_b, step, 20 * PS)
    assert step_mismatch_pct(t_a, e_a, t_b, e_b, step) == pytest.approx(10.0, abs=1e-9)
    assert step_mismatch_pct(t_b, e_b, t_a, e_a, step) == pytest.approx(10.0, abs=1e-9)


def test_step_mismatch_worst_gap_either_way():
    t = np.linspace(0, 100 * NS, 201)
    e_a = np.where(t < 40 * NS, 200 * PS, 0.0)
    e_b = e_a + np.where((t > 10 * NS) & (t < 20 * NS), 30 * PS, 0.0) - np.where(t > 70 * NS, 50 * PS, 0.0)
    assert step_mismatch_pct(t, e_a, t, e_b, 200 * PS) == pytest.approx(25.0, abs=1e-9)
    assert step_mismatch_pct(t, e_b, t, e_a, 200 * PS) == pytest.approx(25.0, abs=1e-9)


def test_step_mismatch_common_span_only():
    t_a = np.linspace(0, 100 * NS, 101)
    t_b = np.linspace(0, 50 * NS, 51)
    e_a = ramp_response(t_a, 200 * PS, 0.0)
    e_b = ramp_response(t_b, 200 * PS, 20 * PS)
    assert step_mismatch_pct(t_a, e_a, t_b, e_b, 200 * PS) == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("t_a, e_a, t_b, e_b, step", [
    ([0, 1, 2], [1, 0, 0], [0, 1, 2], [1, 0, 0], 0.0),
    ([0, 1, 2], [1, 0, 0], [0, 1, 2], [1, 0, 0], np.nan),
    ([0, 1, 2], [1, 0, 0], [3, 4, 5], [1, 0, 0], 1.0),
    ([0, 1, 2], [1, 0], [0, 1, 2], [1, 0, 0], 1.0),
    ([0, 1, 2], [1, np.nan, 0], [0, 1, 2], [1, 0, 0], 1.0),
    ([0, 2, 1], [1, 0, 0], [0, 1, 2], [1, 0, 0], 1.0),
    ([], [], [0, 1, 2], [1, 0, 0], 1.0),
    ([0, 1, 2], [1, 0, 0], [0], [1], 1.0),
])
def test_step_mismatch_rejects_bad_input(t_a, e_a, t_b, e_b, step):
    with pytest.raises(MeasureError):
        step_mismatch_pct(t_a, e_a, t_b, e_b, step)


# Band overlap

def test_band_overlap_least_of_two():
    first_small = [(2.3e9, 2.7e9), (2.65e9, 3.0e9), (2.8e9, 3.3e9)]
    second_small = [(2.3e9, 2.7e9), (2.6e9, 3.0e9), (2.95e9, 3.4e9)]
    assert band_overlap_pct(first_small) == pytest.approx(0.05 / 2.6625 * 100, rel=1e-9)
    assert band_overlap_pct(second_small) == pytest.approx(0.05 / 2.9875 * 100, rel=1e-9)


def test_band_overlap_any_code_order():
    bands = [(2.3e9, 2.7e9), (2.6e9, 3.0e9), (2.95e9, 3.4e9)]
    expected = 0.05 / 2.9875 * 100
    assert band_overlap_pct(bands[::-1]) == pytest.approx(expected, rel=1e-9)
    assert band_overlap_pct([bands[1], bands[2], bands[0]]) == pytest.approx(expected, rel=1e-9)


def test_band_gap_is_negative():
    assert band_overlap_pct([(2.7e9, 3.0e9), (2.3e9, 2.6e9)]) == pytest.approx(-0.1 / 2.65 * 100, rel=1e-9)


@pytest.mark.parametrize("bands", [
    [],
    [(2.3e9, 2.7e9)],
    [(2.3e9, 2.7e9), (3.0e9, 2.6e9)],
    [(2.3e9, 2.7e9), (2.6e9, 2.6e9)],
    [(2.3e9, 2.7e9), (2.6e9, np.nan)],
    [(2.3e9, 2.7e9, 3.0e9), (2.6e9, 3.0e9, 3.3e9)],
    [2.3e9, 2.7e9],
])
def test_band_overlap_rejects_bad_input(bands):
    with pytest.raises(MeasureError):
        band_overlap_pct(bands)


# Range figures

def test_range_figures_worst_band_either_way():
    low_in_zero = {(0, 0.20): 2.30e9, (0, 0.45): 2.90e9, (1, 0.20): 2.35e9, (1, 0.45): 3.70e9}
    low_in_one = {(0, 0.20): 2.36e9, (0, 0.45): 3.65e9, (1, 0.20): 2.31e9, (1, 0.45): 2.95e9}
    assert range_figures(low_in_zero, 0.20, 0.45) == (2.30e9, 3.70e9)
    assert range_figures(low_in_one, 0.20, 0.45) == (2.31e9, 3.65e9)


def test_range_figures_ignore_other_voltages():
    table = {(0, 0.20): 2.4e9, (0, 0.30): 2.2e9, (0, 0.45): 2.9e9, (0, 0.60): 4.0e9}
    assert range_figures(table, 0.20, 0.45) == (2.4e9, 2.9e9)


@pytest.mark.parametrize("table, v_low, v_high", [
    ({}, 0.20, 0.45),
    ({(0, 0.20): 2.3e9, (0, 0.45): 2.9e9, (1, 0.20): 2.4e9}, 0.20, 0.45),
    ({(0, 0.20): 2.3e9, (0, 0.45): 2.9e9, (1, 0.45): 3.4e9}, 0.20, 0.45),
    ({(0, 0.20): 2.3e9, (0, 0.45): np.nan}, 0.20, 0.45),
    ({(0, 0.20): 2.3e9, (0, 0.45): -2.9e9}, 0.20, 0.45),
    ({(0, 0.20): 2.3e9, (0, 0.45): 2.9e9}, 0.45, 0.20),
    ({(0, 0.20): 2.3e9, (0, 0.45): 2.9e9}, np.nan, 0.45),
    ({0: 2.3e9, 1: 2.9e9}, 0.20, 0.45),
])
def test_range_figures_reject_bad_input(table, v_low, v_high):
    with pytest.raises(MeasureError):
        range_figures(table, v_low, v_high)


# Quadrature spacing

def quadrature(shifts, cycles=40, period=1 / 3e9):
    rise = period * np.arange(cycles)
    return [rise + (index * period / 4 + shift) for index, shift in enumerate(shifts)]


def test_quadrature_ideal_is_zero():
    assert quadrature_error_deg(quadrature([0, 0, 0, 0])) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("shift, degrees", [(1 * PS, 1.08), (-2 * PS, 2.16)])
def test_quadrature_known_shift(shift, degrees):
    period = 1 / 3e9
    measured = quadrature_error_deg(quadrature([0, shift, 0, 0], period=period))
    assert measured == pytest.approx(degrees, rel=1e-6)


def test_quadrature_worst_pair_either_order():
    small, large = 0.5 * PS, 1.5 * PS
    first = quadrature_error_deg(quadrature([0, small, 0, large]))
    second = quadrature_error_deg(quadrature([0, large, 0, small]))
    assert first == pytest.approx(second, rel=1e-9)
    assert first == pytest.approx(1.5e-12 * 3e9 * 360, rel=1e-6)


def test_quadrature_swapped_phases_read_large():
    phases = quadrature([0, 0, 0, 0])
    phases[1], phases[3] = phases[3], phases[1]
    assert quadrature_error_deg(phases) == pytest.approx(180.0, rel=1e-6)


@pytest.mark.parametrize("phases", [
    [],
    [np.arange(10.0)] * 3,
    [np.array([0.0, np.nan, 2.0])] * 4,
    [np.array([2.0, 1.0, 0.0])] * 4,
])
def test_quadrature_rejects_bad_input(phases):
    with pytest.raises(MeasureError):
        quadrature_error_deg(phases)


# Quadrature on the falling edges, where the sampler's switch turns off

def falls_after(rises, duties_pct, period=1 / 3e9):
    return [rise + duty / 100 * period for rise, duty in zip(rises, duties_pct)]


def test_falling_spacing_reads_the_duty_difference():
    # Perfect rising spacing, one phase 1% longer: each 1% of duty moves a falling spacing 3.6 degrees
    rises = quadrature([0, 0, 0, 0])
    falls = falls_after(rises, [50.0, 51.0, 50.0, 50.0])
    assert quadrature_error_deg(rises) == pytest.approx(0.0, abs=1e-9)
    errors = spacing_errors_deg(falls)
    assert errors == pytest.approx([3.6, -3.6, 0.0, 0.0], abs=1e-6)
    assert quadrature_error_deg(falls) == pytest.approx(3.6, rel=1e-6)


def test_falling_spacing_of_a_measured_seed():
    # Duties of one tt seed with perfect rising spacing give 2.59 degrees on the falling edges
    falls = falls_after(quadrature([0, 0, 0, 0]), [50.05, 50.77, 50.40, 50.40])
    assert quadrature_error_deg(falls) == pytest.approx(0.72 * 3.6, rel=1e-6)


def test_falling_spacing_either_order():
    rises = quadrature([0, 0, 0, 0])
    first = quadrature_error_deg(falls_after(rises, [50.0, 50.3, 50.0, 50.8]))
    second = quadrature_error_deg(falls_after(rises, [50.0, 50.8, 50.0, 50.3]))
    assert first == pytest.approx(second, rel=1e-9)
    assert first == pytest.approx(0.8 * 3.6, rel=1e-6)


def test_spacing_errors_keep_their_sign():
    errors = spacing_errors_deg(quadrature([0, 1 * PS, 0, 0]))
    assert errors[0] > 0 > errors[1]
    assert errors[0] == pytest.approx(1.08, rel=1e-6)


def switch_curve(threshold, gate):
    # Linear above a smooth knee, with mobility falling at high overdrive
    knee = 0.01
    overdrive = knee * np.log1p(np.exp((gate - threshold) / knee))
    return 1e-3 * overdrive / (1 + 1.5 * overdrive)


@pytest.mark.parametrize("threshold", [0.53, 0.60])
def test_turn_off_level_known_answer(threshold):
    gate = np.linspace(0.3, 0.735, 436)
    assert turn_off_level(gate, switch_curve(threshold, gate)) == pytest.approx(threshold, abs=5e-3)


def test_turn_off_level_tells_two_switches_apart():
    gate = np.linspace(0.3, 0.735, 436)
    low = turn_off_level(gate, switch_curve(0.53, gate))
    high = turn_off_level(gate, switch_curve(0.60, gate))
    assert high - low == pytest.approx(0.07, abs=2e-3)


@pytest.mark.parametrize("gate, current", [
    (np.linspace(0.3, 0.7, 5)[::-1], np.linspace(0, 1e-3, 5)),
    (np.linspace(0.3, 0.7, 50), np.linspace(1e-3, 0, 50)),
    (np.linspace(0.3, 0.7, 50), np.full(50, np.nan)),
    (np.linspace(0.3, 0.7, 50), np.linspace(0, 1e-3, 49)),
    (np.linspace(0.3, 0.7, 3), np.linspace(0, 1e-3, 3)),
    (np.linspace(0.3, 0.7, 50), np.exp(np.linspace(0, 5, 50))),
])
def test_turn_off_level_rejects_bad_input(gate, current):
    with pytest.raises(MeasureError):
        turn_off_level(gate, current)


# Spurs on a settled record, against the fit's own floor

FLOOR_AT = (375e6, 625e6)
RECORD_CYCLES = 40
OUTPUT = np.arange(RECORD_CYCLES * 12) / F_OUT
REFERENCE = np.arange(RECORD_CYCLES) * T_REF


def transient(t):
    """A loop's settling: 8 ps ringing at 25 MHz, decaying with 15 ns."""
    return 8 * PS * np.exp(-t / (15 * NS)) * np.cos(2 * np.pi * 25e6 * t)


def tone_dbc(amplitude):
    return 20 * math.log10(math.pi * F_OUT * amplitude)


def settled_record(amplitude):
    """clk0 edges of the settled cycles at the end, with a tone at 250 MHz."""
    from sahel.judge import settled_cycles
    times = np.sort(np.concatenate([REFERENCE, REFERENCE + 0.45 * T_REF]))
    settled = settled_cycles(times, transient(times), T_REF)
    whole = settled.starts.size - settled.starts.size % 2
    first = REFERENCE[-whole]
    edges = OUTPUT + transient(OUTPUT) + amplitude * np.sin(2 * np.pi * 250e6 * OUTPUT + 0.4)
    window = OUTPUT >= first
    return edges[window], whole


def test_transient_alone_reads_as_a_spur_over_unsettled_cycles(report):
    early = OUTPUT[:120]
    level = spur_dbc(early + transient(early), 250e6)
    report(f"\ntransient alone over its first ten cycles: {level:.1f} dBc")
    assert level > -65.0


@pytest.mark.parametrize("amplitude", [300e-15, 22e-15])
def test_tone_over_the_transient_reads_on_the_settled_record(amplitude, report):
    edges, whole = settled_record(amplitude)
    spur = spur_above_floor(edges, 250e6, FLOOR_AT)
    report(f"\n{amplitude / 1e-15:.0f} fs tone ({tone_dbc(amplitude):.1f} dBc) over {whole} "
           f"settled cycles: {spur.level:.1f} dBc, floor {spur.floor:.1f} dBc")
    assert whole >= 10
    assert spur.level == pytest.approx(tone_dbc(amplitude), abs=1.0)
    assert spur.figure == spur.level and not spur.below_floor
    assert spur.floor < spur.level - 10.0


def test_tone_under_the_floor_of_unsettled_cycles_reads_as_the_floor(report):
    early = OUTPUT[:144]
    edges = early + transient(early) + 22e-15 * np.sin(2 * np.pi * 250e6 * early)
    spur = spur_above_floor(edges, 250e6, FLOOR_AT)
    report(f"\n22 fs tone over the first twelve cycles: level {spur.level:.1f} dBc, "
           f"floor {spur.floor:.1f} dBc, figure {spur.figure:.1f} dBc")
    assert spur.floor > tone_dbc(22e-15) + 10.0
    assert spur.figure == max(spur.level, spur.floor) >= spur.floor
    assert spur.below_floor is (spur.level < spur.floor)


def test_floor_is_the_worst_of_its_frequencies():
    edges = OUTPUT + 1 * PS * np.sin(2 * np.pi * 625e6 * OUTPUT)
    spur = spur_above_floor(edges, 250e6, FLOOR_AT)
    assert spur.floor == pytest.approx(tone_dbc(1 * PS), abs=0.1)
    assert spur.below_floor and spur.figure == spur.floor
    swapped = spur_above_floor(edges, 250e6, FLOOR_AT[::-1])
    assert swapped.floor == spur.floor


@pytest.mark.parametrize("floor_at", [(), (np.nan,), (1.6e9,), "garbled"])
def test_spur_floor_rejects_bad_frequencies(floor_at):
    with pytest.raises(MeasureError):
        spur_above_floor(OUTPUT + transient(OUTPUT), 250e6, floor_at)


# Lock flag

FLAG_T = [0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9]


def test_lock_flag_rise_and_hold():
    found = lock_flag(FLAG_T, [0, 0, 0, 0.7, 0.7, 0.7, 0.7], 0.35)
    assert found.rise == pytest.approx(2.5e-9, abs=1e-15)
    assert found.held


def test_lock_flag_dropped_is_not_held():
    found = lock_flag(FLAG_T, [0, 0.7, 0.7, 0, 0.7, 0.7, 0.7], 0.35)
    assert found.rise == pytest.approx(0.5e-9, abs=1e-15)
    assert not found.held


def test_lock_flag_low_at_the_end_is_not_held():
    assert not lock_flag(FLAG_T, [0, 0, 0, 0, 0, 0.7, 0.3], 0.35).held


def test_lock_flag_never_rising():
    found = lock_flag(FLAG_T, [0] * 7, 0.35)
    assert math.isnan(found.rise) and not found.held


def test_lock_flag_refuses_bad_input():
    with pytest.raises(MeasureError):
        lock_flag(FLAG_T, [0.7] * 7, 0.35)
    with pytest.raises(MeasureError):
        lock_flag(FLAG_T, [0, 0.7], 0.35)
    with pytest.raises(MeasureError):
        lock_flag(FLAG_T, ["x"] * 7, 0.35)
