"""Phase-domain loop model tests"""

import math

import numpy as np
import pytest

from sahel.model import (
    GAIN_TARGET, Loop, bandwidth_hz, closed_loop, crossover_hz, gain_code, open_loop,
    peaking_db, phase_error_step, phase_margin_deg, sweep)

MHZ = 1e6
PS = 1e-12
NS = 1e-9

NOMINAL = dict(icp=25e-6, kvco=4.8e9, n=12, r=3.5e3, c1=29e-12, c2=0.93e-12)
OLD_FILTER = dict(icp=40e-6, n=12, r=2.5e3, c1=28e-12, c2=1.5e-12)

# Pump gain codes step by 12% of the mid-gain current, 25 uA at code 4
PUMP_GAIN = 25e-6 * (1 + 0.12 * (np.arange(8) - 4))


def corner_loop(icp, kvco, passives):
    # Scale I_cp against R, because the pump is referenced to a resistor of the filter's kind
    return Loop(icp=icp / passives, kvco=kvco, n=12, r=3.5e3 * passives,
                c1=29e-12 * passives, c2=0.93e-12 * passives)


def describe(loop):
    return (f"icp {loop.icp * 1e6:5.1f} uA  kvco {loop.kvco / 1e9:4.2f} GHz/V  "
            f"bw {bandwidth_hz(loop) / MHZ:5.2f} MHz  peaking {peaking_db(loop):4.2f} dB")


# Loop parameters

@pytest.mark.parametrize("field", ["icp", "kvco", "n", "r", "c1", "c2", "f_ref"])
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, "1", None])
def test_loop_rejects_bad_parameter(field, value):
    with pytest.raises(ValueError):
        Loop(**{**NOMINAL, field: value})


def test_loop_is_frozen():
    loop = Loop(**NOMINAL)
    with pytest.raises(AttributeError):
        loop.icp = 1e-6


# Responses

def test_open_loop_low_frequency_gain():
    # Below the zero, |G| = 2 I_cp K_vco / (N (C1 + C2) w^2) with the dual-edge detector gain I_cp / pi
    loop = Loop(**NOMINAL)
    f = 10e3
    expected = 2 * 25e-6 * 4.8e9 / (12 * 29.93e-12 * (2 * math.pi * f) ** 2)
    assert abs(open_loop(loop, f)) == pytest.approx(expected, rel=1e-3)
    assert abs(math.degrees(np.angle(open_loop(loop, f)))) == pytest.approx(180, abs=0.5)


def test_closed_loop_limits():
    loop = Loop(**NOMINAL)
    h = closed_loop(loop, [1e3, 10e9])
    assert abs(h[0]) == pytest.approx(1.0, abs=1e-6)
    assert abs(h[1]) < 1e-3


@pytest.mark.parametrize("f", [0.0, -1e6, math.nan, []])
def test_responses_reject_bad_frequency(f):
    with pytest.raises(ValueError):
        open_loop(Loop(**NOMINAL), f)


# Filter before the F1 fix

@pytest.mark.parametrize("kvco, bandwidth, peaking", [
    (2e9, 7.9, 2.21),
    (3e9, 11.3, 1.69),
])
def test_old_filter_figures(report, kvco, bandwidth, peaking):
    loop = Loop(kvco=kvco, **OLD_FILTER)
    report(f"\nold filter  {describe(loop)}")
    assert bandwidth_hz(loop) / MHZ == pytest.approx(bandwidth, abs=0.1)
    assert peaking_db(loop) == pytest.approx(peaking, abs=0.02)


# Nominal loop

def test_nominal_figures(report):
    loop = Loop(**NOMINAL)
    report(f"\nnominal  {describe(loop)}  crossover {crossover_hz(loop) / MHZ:.2f} MHz  "
           f"margin {phase_margin_deg(loop):.1f} deg")
    assert bandwidth_hz(loop) / MHZ == pytest.approx(15.1, abs=0.1)
    assert peaking_db(loop) == pytest.approx(0.93, abs=0.02)
    assert crossover_hz(loop) / MHZ == pytest.approx(10.7, abs=0.2)
    assert phase_margin_deg(loop) == pytest.approx(70, abs=1.0)


def test_crossover_is_unity_gain_and_margin_matches_phase():
    loop = Loop(**NOMINAL)
    f = crossover_hz(loop)
    g = open_loop(loop, f)
    assert abs(g) == pytest.approx(1.0, rel=1e-6)
    assert phase_margin_deg(loop) == pytest.approx(180 + math.degrees(np.angle(g)), abs=1e-6)


def test_bandwidth_is_minus_3db():
    loop = Loop(**NOMINAL)
    assert abs(closed_loop(loop, bandwidth_hz(loop))) == pytest.approx(1 / math.sqrt(2), rel=1e-6)


# Phase step

STEP_TIMES = np.linspace(0, 2000 * NS, 20001)


@pytest.mark.parametrize("step", [200 * PS, -200 * PS])
def test_step_starts_at_step_and_settles(step):
    error = phase_error_step(Loop(**NOMINAL), STEP_TIMES, step)
    assert error[0] == pytest.approx(step, rel=1e-9, abs=0)
    assert abs(error[-1]) < 1e-4 * abs(step)

    # Check that the loop pulls the error toward zero from the start
    early = error[STEP_TIMES <= 20 * NS]
    assert np.all(np.sign(early[:-1]) == np.sign(step))
    assert np.all(np.abs(np.diff(early)) >= 0)
    assert abs(early[-1]) < abs(step)


def test_step_scales_and_mirrors():
    loop = Loop(**NOMINAL)
    single = phase_error_step(loop, STEP_TIMES, 100 * PS)
    np.testing.assert_allclose(phase_error_step(loop, STEP_TIMES, 200 * PS), 2 * single, rtol=1e-12, atol=1e-24)
    np.testing.assert_allclose(phase_error_step(loop, STEP_TIMES, -100 * PS), -single, rtol=1e-12, atol=1e-24)


def test_step_moments():
    # A type-II loop leaves zero net error area, and its first moment is -step / K
    loop = Loop(**NOMINAL)
    step = 200 * PS
    error = phase_error_step(loop, STEP_TIMES, step)
    area = np.trapezoid(error, STEP_TIMES)
    moment = np.trapezoid(STEP_TIMES * error, STEP_TIMES)
    gain = 2 * 25e-6 * 4.8e9 / (12 * 29.93e-12)
    assert abs(area) < 1e-4 * step * 100 * NS
    assert moment == pytest.approx(-step / gain, rel=1e-3, abs=0)


def test_step_undershoot_is_moderate():
    error = phase_error_step(Loop(**NOMINAL), STEP_TIMES, 200 * PS)
    assert -0.2 * 200 * PS < error.min() < 0


def test_step_at_late_times_matches_whole_run():
    loop = Loop(**NOMINAL)
    whole = phase_error_step(loop, STEP_TIMES, 200 * PS)
    late = phase_error_step(loop, STEP_TIMES[500:], 200 * PS)
    np.testing.assert_allclose(late, whole[500:], rtol=1e-9, atol=1e-21)


def test_step_matrix_exponential_path_agrees(monkeypatch):
    loop = Loop(**NOMINAL)
    modal = phase_error_step(loop, STEP_TIMES[::100], 200 * PS)
    monkeypatch.setattr(np.linalg, "cond", lambda matrix: math.inf)
    exponential = phase_error_step(loop, STEP_TIMES[::100], 200 * PS)
    np.testing.assert_allclose(exponential, modal, rtol=1e-6, atol=1e-20)


@pytest.mark.parametrize("t, step", [
    ([0.0], 1e-10),
    ([], 1e-10),
    ([0.0, 1e-9, 1e-9], 1e-10),
    ([0.0, 2e-9, 1e-9], 1e-10),
    ([-1e-9, 0.0, 1e-9], 1e-10),
    ([0.0, math.nan], 1e-10),
    ([0.0, 1e-9], math.nan),
])
def test_step_rejects_bad_input(t, step):
    with pytest.raises(ValueError):
        phase_error_step(Loop(**NOMINAL), t, step)


# Gain calibration

def test_gain_target_value():
    assert GAIN_TARGET == pytest.approx(1e4)


@pytest.mark.parametrize("kvco, code", [
    (4.8e9, 4),
    (4.0e9, 6),
    (4.2e9, 5),
    (6.0e9, 2),
    (5.6e9, 3),
])
def test_gain_code_nearest(kvco, code):
    chosen = gain_code(PUMP_GAIN, kvco, 12, GAIN_TARGET)
    product = PUMP_GAIN[code] * kvco / 12
    assert chosen.code == code
    assert chosen.error == pytest.approx(product / GAIN_TARGET - 1, abs=1e-12)
    assert chosen.calibrated


def test_gain_code_nearest_either_side():
    # 30 uA is 2% below code 6 (31 uA) and 7% above code 5 (28 uA), then the reverse
    below = gain_code(PUMP_GAIN, 120e-6 * 1e9 / 30.4e-6, 12)
    above = gain_code(PUMP_GAIN, 120e-6 * 1e9 / 28.6e-6, 12)
    assert below.code == 6 and below.error > 0
    assert above.code == 5 and above.error < 0


def test_gain_code_any_table_order():
    chosen = gain_code(PUMP_GAIN[::-1], 4.0e9, 12)
    assert chosen.code == 1


def test_gain_code_follows_divider():
    assert gain_code(PUMP_GAIN, 4.8e9, 10).code < gain_code(PUMP_GAIN, 4.8e9, 14).code


@pytest.mark.parametrize("kvco, code", [(1.5e9, 7), (20e9, 0)])
def test_gain_code_reports_failure(kvco, code):
    chosen = gain_code(PUMP_GAIN, kvco, 12)
    assert chosen.code == code
    assert abs(chosen.error) > 0.12
    assert not chosen.calibrated


@pytest.mark.parametrize("error, code, calibrated", [
    (-0.13, 7, False), (-0.11, 7, True), (0.11, 0, True), (0.13, 0, False),
])
def test_gain_code_tolerance_edge(error, code, calibrated):
    kvco = (1 + error) * GAIN_TARGET * 12 / PUMP_GAIN[code]
    chosen = gain_code(PUMP_GAIN, kvco, 12)
    assert chosen.code == code
    assert chosen.error == pytest.approx(error, abs=1e-9)
    assert chosen.calibrated == calibrated


def test_gain_code_unpacks():
    code, error = gain_code(PUMP_GAIN, 4.8e9, 12)
    assert code == 4 and error == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("currents, kvco, n, target", [
    (PUMP_GAIN[:7], 4.8e9, 12, GAIN_TARGET),
    (np.append(PUMP_GAIN, 40e-6), 4.8e9, 12, GAIN_TARGET),
    (np.where(np.arange(8) == 3, math.nan, PUMP_GAIN), 4.8e9, 12, GAIN_TARGET),
    (np.where(np.arange(8) == 3, 0.0, PUMP_GAIN), 4.8e9, 12, GAIN_TARGET),
    (PUMP_GAIN, 0.0, 12, GAIN_TARGET),
    (PUMP_GAIN, 4.8e9, -12, GAIN_TARGET),
    (PUMP_GAIN, 4.8e9, 12, math.nan),
])
def test_gain_code_rejects_bad_input(currents, kvco, n, target):
    with pytest.raises(ValueError):
        gain_code(currents, kvco, n, target)


# Sweeps

def test_sweep_worst_in_any_order():
    nominal = Loop(**NOMINAL)
    old = Loop(kvco=2e9, **OLD_FILTER)
    for loops in ([nominal, old], [old, nominal]):
        result = sweep(loops)
        assert result.bw_min / MHZ == pytest.approx(7.9, abs=0.1)
        assert result.bw_max / MHZ == pytest.approx(15.1, abs=0.1)
        assert result.peaking_db == pytest.approx(2.21, abs=0.02)


def test_sweep_rejects_empty():
    with pytest.raises(ValueError):
        sweep([])


GAINS = np.geomspace(2.4e9, 7.2e9, 9)
PASSIVES = (0.8, 1.0, 1.2)


def test_sweep_with_calibration_holds_rows(report):
    report("\ncalibrated sweep, passives 0.8 to 1.2")
    loops = []
    for kvco in GAINS:
        chosen = gain_code(PUMP_GAIN, kvco, 12)
        corner = [corner_loop(PUMP_GAIN[chosen.code], kvco, passives) for passives in PASSIVES]
        result = sweep(corner)
        report(f"  kvco {kvco / 1e9:4.2f} GHz/V  code {chosen.code}  error {chosen.error:+6.1%}  "
               f"{'calibrated' if chosen.calibrated else 'out of reach'}  "
               f"bw {result.bw_min / MHZ:5.2f} to {result.bw_max / MHZ:5.2f} MHz  "
               f"peaking {result.peaking_db:4.2f} dB")

        # Check that a miss is reported only where the codes cannot reach the target
        reach = PUMP_GAIN * kvco / 12 / GAIN_TARGET - 1
        assert chosen.calibrated == bool(np.any(np.abs(reach) <= 0.12))
        loops += corner

    result = sweep(loops)
    report(f"  all: bw {result.bw_min / MHZ:.2f} to {result.bw_max / MHZ:.2f} MHz, "
           f"peaking {result.peaking_db:.2f} dB")
    assert 10 * MHZ <= result.bw_min
    assert result.bw_max <= 25 * MHZ
    assert result.peaking_db <= 2.0


def test_sweep_inside_calibration_tolerance(report):
    loops = [corner_loop(25e-6 * 4.8e9 / kvco * spread, kvco, passives)
             for kvco in GAINS for spread in (0.88, 1.0, 1.12) for passives in PASSIVES]
    result = sweep(loops)
    report(f"\nproduct within 12%: bw {result.bw_min / MHZ:.2f} to {result.bw_max / MHZ:.2f} MHz, "
           f"peaking {result.peaking_db:.2f} dB")
    assert 13.0 * MHZ <= result.bw_min
    assert result.bw_max <= 18.0 * MHZ
    assert result.peaking_db <= 1.45


def test_sweep_without_calibration_printed(report):
    report("\nuncalibrated sweep, 25 uA, passives 0.8 to 1.2")
    loops = []
    lowest = []
    misses = []
    for kvco in GAINS:
        corner = [corner_loop(25e-6, kvco, passives) for passives in PASSIVES]
        result = sweep(corner)
        report(f"  kvco {kvco / 1e9:4.2f} GHz/V  bw {result.bw_min / MHZ:5.2f} to "
               f"{result.bw_max / MHZ:5.2f} MHz  peaking {result.peaking_db:4.2f} dB")
        lowest.append(result.bw_min)
        if result.bw_min < 10 * MHZ or result.bw_max > 25 * MHZ or result.peaking_db > 2.0:
            misses.append(kvco)
        loops += corner
    result = sweep(loops)
    report(f"  all: bw {result.bw_min / MHZ:.2f} to {result.bw_max / MHZ:.2f} MHz, "
           f"peaking {result.peaking_db:.2f} dB")

    # Check that a fixed pump current loses the rows at the low end of the gain range
    assert result.bw_min / MHZ == pytest.approx(7.50, abs=0.05)
    assert result.bw_max / MHZ == pytest.approx(23.67, abs=0.05)
    assert result.peaking_db == pytest.approx(2.11, abs=0.02)
    np.testing.assert_allclose(misses, GAINS[:3])
    assert np.all(np.diff(lowest) > 0)
