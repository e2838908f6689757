"""Figures of the mismatch bench over seeds"""

import math
import pathlib
import sys

import numpy as np
import pytest

from sahel import measure, mismatch, spice

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import match  # noqa: E402


def test_worst_over_seeds_in_both_orders():
    low = {"quad_error_deg": 0.4, "duty_min_pct": 49.1}
    high = {"quad_error_deg": 1.3, "duty_min_pct": 49.8}
    for figures in ({1: low, 2: high}, {1: high, 2: low}):
        seeds = list(figures)
        for order in (seeds, seeds[::-1]):
            assert mismatch.worst(figures, order, "quad_error_deg", max) == 1.3
            assert mismatch.worst(figures, order, "duty_min_pct", min) == 49.1
        worst = mismatch.worst_seed(figures, seeds, "quad_error_deg", max)
        assert figures[worst] is high


def test_worst_fails_on_a_missing_figure():
    figures = {1: {"quad_error_deg": 0.4}, 2: {"duty_min_pct": 49.0}}
    with pytest.raises(mismatch.MismatchError, match="seed 2"):
        mismatch.worst(figures, [1, 2], "quad_error_deg", max)

    # A seed that never ran, or a figure that is not a number
    with pytest.raises(mismatch.MismatchError, match="seed 3"):
        mismatch.worst(figures, [1, 3], "quad_error_deg", max)
    with pytest.raises(mismatch.MismatchError, match="seed 1"):
        mismatch.worst({1: {"x": math.nan}}, [1], "x", max)
    with pytest.raises(mismatch.MismatchError, match="seed 1"):
        mismatch.worst({1: {"x": "garbled"}}, [1], "x", max)
    with pytest.raises(mismatch.MismatchError):
        mismatch.worst(figures, [], "quad_error_deg", max)
    with pytest.raises(mismatch.MismatchError):
        mismatch.worst(figures, [1], "quad_error_deg", sorted)


def test_mean_between_known_answer():
    t = np.linspace(0.0, 4e-9, 401)
    ramp = t / 4e-9
    assert mismatch.mean_between(t, ramp, 2e-9, 4e-9) == pytest.approx(0.75, abs=1e-9)
    assert mismatch.mean_between(t, ramp, 0.0, 2e-9) == pytest.approx(0.25, abs=1e-9)

    # A window past the waveform or a garbled input fails
    with pytest.raises(mismatch.MismatchError):
        mismatch.mean_between(t, ramp, 3e-9, 5e-9)
    with pytest.raises(mismatch.MismatchError):
        mismatch.mean_between(t, ramp, 2e-9, 1e-9)
    with pytest.raises(mismatch.MismatchError):
        mismatch.mean_between(t, ramp[:-1], 1e-9, 2e-9)
    with pytest.raises(mismatch.MismatchError):
        mismatch.mean_between(t, np.full_like(t, np.nan), 1e-9, 2e-9)


def square(duty, period=4e-9, cycles=30, points=200):
    t = np.linspace(0.0, cycles * period, cycles * points + 1)
    phase = (t / period + 0.1) % 1.0
    return t, np.where(phase < duty, 0.7, 0.0)


def test_window_duty_known_answer():
    # Unequal duties tell a swapped edge from a right one
    for duty in (0.47, 0.53):
        t, wave = square(duty)
        value = mismatch.window_duty_pct(t, wave, 0.35, 40e-9, 80e-9)
        assert value == pytest.approx(duty * 100, abs=0.6)


def test_window_duty_without_edges_fails():
    t = np.linspace(0.0, 100e-9, 1001)
    with pytest.raises(measure.MeasureError):
        mismatch.window_duty_pct(t, np.zeros_like(t), 0.35, 40e-9, 80e-9)
    with pytest.raises(mismatch.MismatchError):
        mismatch.window_duty_pct(t, np.zeros_like(t), 0.35, 200e-9, 240e-9)


def test_seed_choice():
    assert match.chosen_seeds("") == match.SEEDS
    assert match.chosen_seeds(None) == match.SEEDS
    assert match.chosen_seeds("7") == (7,)
    assert len(match.SEEDS) == 20 and len(set(match.SEEDS)) == 20
    for bad in ("seven", "-1", "7.5"):
        with pytest.raises(spice.SimulationError):
            match.chosen_seeds(bad)


def test_deck_edits_must_match_once():
    assert match.replace_once("a b c", "b", "x") == "a x c"
    with pytest.raises(spice.SimulationError):
        match.replace_once("a b b", "b", "x")
    with pytest.raises(spice.SimulationError):
        match.replace_once("a c", "b", "x")


def test_comparator_errors_against_the_window_ends():
    figures = match.comparator_figures({"upper_v": 0.4375, "lower_v": 0.2161,
                                        "upper_ideal_v": 0.43, "lower_ideal_v": 0.22})
    assert figures["trip_high_error_mv"] == pytest.approx(7.5)
    assert figures["trip_low_error_mv"] == pytest.approx(-3.9)
    with pytest.raises(KeyError):
        match.comparator_figures({"upper_v": 0.43})


def test_ring_deck_steps_to_the_top_and_the_seed_rail():
    print("the ring deck holds the lock point, then the window top and the top rail")
    corner = match.spice.Corner("tt", "tt", 0.7, 25.0, pathlib.Path("h"), pathlib.Path("n"),
                                pathlib.Path("f"), 1.0, 1.0, 1.0)
    lock = match.blocks.LockPoint(3, 0.312, 0.5495, None, [0.4e-3] * 5)
    deck, stop = match.ring_deck(corner, lock, match.Rail(0.5495, 0.5471), 0.4386, "r")
    assert stop == pytest.approx((match.PHASE_NS + match.TOP_NS) * 1e-9)
    assert f"{match.PHASE_NS + 0.02}n 0.438600 {match.PHASE_NS + match.TOP_NS}n 0.438600" in deck
    assert "Vreg vsrc 0 PWL(0 0.549500 11.0n 0.549500 11.02n 0.547100)" in deck
