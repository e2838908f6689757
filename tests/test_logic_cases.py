"""Tests of the logic bench's expectations and judging"""

import types

import pytest

from sahel import cosim, logic_cases, plant
from test_plant import table


def parameters(middles):
    """A plant whose bands are flat at the given frequencies."""
    return plant.Parameters.from_dict(table(bands=[[f, 0.0, 0.0, 0.0] for f in middles]))


def test_expected_band_is_nearest_either_way():
    spread = [4.0e9, 3.6e9, 3.3e9, 3.1e9, 2.9e9, 2.6e9, 2.4e9, 2.2e9]
    assert logic_cases.expected_band(parameters(spread), 12) == 3
    spread[4] = 2.95e9
    assert logic_cases.expected_band(parameters(spread), 12) == 4


def test_count_misses_on_both_integers():
    p = parameters([3.0e9 * 66.5 / 64] + [2.0e9] * 7)
    assert logic_cases.count_misses(p, 0, 12) == (2, 3)
    p = parameters([3.0e9 * 61.25 / 64] + [2.0e9] * 7)
    assert logic_cases.count_misses(p, 0, 12) == (2, 3)


def test_settling_grows_with_the_error_and_ignores_its_sign():
    bands = [[3.0e9 - 0.3e9 * b, 4.8e9, 0.0, 0.0] for b in range(8)]
    p = plant.Parameters.from_dict(table(bands=bands))
    band, gain = 1, 4
    locked = logic_cases.lock_vctrl(p, band, 3.0e9)
    assert locked == pytest.approx(0.0625)
    small = logic_cases.settling_cycles(p, band, gain, 12, 80e-12, 50e-12, locked)
    large = logic_cases.settling_cycles(p, band, gain, 12, 80e-12, 1e-9, locked)
    negative = logic_cases.settling_cycles(p, band, gain, 12, 80e-12, -1e-9, locked)
    assert small == 0
    assert large > 5
    assert negative == pytest.approx(large, rel=1e-6)

    # A frequency offset adds to a lag of the same sign and cancels the other
    fast = 0.0625 + 0.01
    assert (logic_cases.settling_cycles(p, band, gain, 12, 80e-12, -1e-9, fast)
            != logic_cases.settling_cycles(p, band, gain, 12, 80e-12, 1e-9, fast))


def fake_run(closed_at, fb_rises):
    record = types.SimpleNamespace(time=closed_at)
    return types.SimpleNamespace(history=[record], plant=types.SimpleNamespace(fb_rises=fb_rises))


def test_closing_error_takes_the_nearest_fb_edge_with_its_sign():
    rise = 3 * cosim.PERIOD
    lagging = fake_run(2.6 * cosim.PERIOD, [rise - 3.9e-9, rise + 150e-12, rise + 4.1e-9])
    assert logic_cases.closing_error(lagging, 0) == pytest.approx(150e-12)
    leading = fake_run(2.6 * cosim.PERIOD, [rise - 150e-12, rise + 3.9e-9])
    assert logic_cases.closing_error(leading, 0) == pytest.approx(-150e-12)
    assert logic_cases.closing_error(fake_run(2.6 * cosim.PERIOD, []), 0) is None


def test_longest_outside_counts_the_longest_run():
    out = 1 << cosim.VCTRL_OUT
    statuses = [0, out, out, None, out, 0, out, out, out, out, 0]
    records = [types.SimpleNamespace(status=s) for s in statuses]
    assert logic_cases.longest_outside(records) == 4
    assert logic_cases.longest_outside(records[:5]) == 3
    assert logic_cases.longest_outside([]) == 0
