"""Model against a step response, like for like"""

import dataclasses
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from sahel import model  # noqa: E402
from sahel.measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9
T_REF = 4 * NS
STEP = -40 * PS
CYCLES = 14
# The bench's filter with a pump and ring that put the loop near 17 MHz
LOOP = model.Loop(icp=25e-6, kvco=5.5e9, n=12, r=4.0e3, c1=25e-12, c2=1.4e-12)


def closed_form(loop, t, step):
    """Phase error after a step, by the residues of E(s) / s at its three poles.

    E(s) / step = s^2 (1 + s tau_p) / (s^2 (1 + s tau_p) + K (1 + s tau_z)), so the
    error is step times the sum over the poles p of N(p) / D'(p) exp(p t), with
    N(s) = tau_p s^2 + s and D(s) = tau_p s^3 + s^2 + K tau_z s + K.
    """
    k, a, b = loop.gain, loop.tau_p, loop.tau_z
    numerator = np.poly1d([a, 1.0, 0.0])
    denominator = np.poly1d([a, 1.0, k * b, k])
    poles = denominator.roots
    residues = numerator(poles) / denominator.deriv()(poles)
    return step * np.real(np.exp(np.outer(t, poles)) @ residues)


def comparisons(start=7 * NS, duty=0.45):
    """Rising and falling comparison instants of CYCLES reference cycles from start."""
    rising = start + T_REF * np.arange(CYCLES)
    return np.sort(np.concatenate([rising, rising + duty * T_REF]))


def scaled(gain):
    return dataclasses.replace(LOOP, icp=LOOP.icp * gain)


def like_for_like(gain, times):
    """Largest gap of the cycle means of two closed-form responses, in % of the step."""
    elapsed = times - times[0]
    measured = closed_form(scaled(gain), elapsed, STEP)
    predicted = closed_form(LOOP, elapsed, STEP)
    pairs = times.size // 2
    gap = ((measured[0:2 * pairs:2] + measured[1:2 * pairs:2]) -
           (predicted[0:2 * pairs:2] + predicted[1:2 * pairs:2])) / 2
    return float(np.max(np.abs(gap)) / abs(STEP) * 100)


def test_closed_form_agrees_with_the_model():
    t = np.linspace(0.0, 60 * NS, 301)
    np.testing.assert_allclose(closed_form(LOOP, t, STEP), model.phase_error_step(LOOP, t, STEP),
                               atol=1e-4 * abs(STEP))


def test_model_against_itself_reads_nil(report):
    times = comparisons()
    offsets = closed_form(LOOP, times - times[0], STEP)
    mismatch = loop.step_mismatch(LOOP, times, offsets, STEP)
    report(f"\nmodel against its own response: {mismatch:.4f}% "
           f"(bandwidth {model.bandwidth_hz(LOOP) / 1e6:.1f} MHz)")
    assert mismatch < 0.5


@pytest.mark.parametrize("gain", [0.5, 0.65, 1.4, 2.0])
def test_loops_of_other_gain_read_their_like_for_like_figures(gain, report):
    times = comparisons()
    offsets = closed_form(scaled(gain), times - times[0], STEP)
    expected = like_for_like(gain, times)
    mismatch = loop.step_mismatch(LOOP, times, offsets, STEP)
    report(f"\nloop at {gain} times the model's gain: {mismatch:.2f}%, like for like "
           f"{expected:.2f}%")
    assert mismatch == pytest.approx(expected, abs=0.05)
    assert expected > 5.0


def test_baseline_comes_off_the_measured_response_only():
    times = comparisons()
    offsets = closed_form(LOOP, times - times[0], STEP) + 3 * PS
    assert loop.step_mismatch(LOOP, times, offsets, STEP, baseline=3 * PS) < 0.5
    assert loop.step_mismatch(LOOP, times, offsets, STEP) == pytest.approx(7.5, abs=0.1)


def test_a_step_of_the_wrong_sign_reads_twice_the_response():
    times = comparisons()
    offsets = closed_form(LOOP, times - times[0], STEP)
    first_mean = (offsets[0] + offsets[1]) / 2
    expected = 2 * abs(first_mean / STEP) * 100
    assert loop.step_mismatch(LOOP, times, offsets, -STEP) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("change", ["short", "nan", "unsorted", "zero step"])
def test_step_mismatch_rejects_bad_input(change):
    times = comparisons()
    offsets = closed_form(LOOP, times - times[0], STEP)
    step = STEP
    if change == "short":
        times, offsets = times[:3], offsets[:3]
    elif change == "nan":
        offsets[4] = np.nan
    elif change == "unsorted":
        times = times[::-1]
    else:
        step = 0.0
    with pytest.raises((MeasureError, ValueError)):
        loop.step_mismatch(LOOP, times, offsets, step)
