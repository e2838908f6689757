"""Bench helper tests"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from sahel import decks, spice  # noqa: E402
from sahel.measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9


# Comparisons and their reference-cycle means

def clock(period, duty, cycles, start):
    rise = start + period * np.arange(cycles)
    return rise, rise + duty * period


@pytest.mark.parametrize("lag", [30 * PS, -45 * PS])
def test_comparisons_merge_rising_and_falling(lag):
    ref = clock(4 * NS, 0.5, 10, 1 * NS)
    fb = clock(4 * NS, 0.5, 10, 1 * NS + lag)
    times, offsets = loop.comparisons(ref, fb)
    assert np.all(np.diff(times) > 0)
    np.testing.assert_allclose(offsets, lag, atol=1e-18)


def test_cycle_means_cancel_duty_error():
    ref = clock(4 * NS, 0.48, 10, 1 * NS)
    fb = clock(4 * NS, 0.50, 10, 1 * NS + 20 * PS)
    times, offsets = loop.comparisons(ref, fb)
    assert offsets[0] == pytest.approx(20 * PS)
    assert offsets[1] == pytest.approx(20 * PS + 0.02 * 4 * NS)
    _, means = loop.cycle_means(times, offsets)
    np.testing.assert_allclose(means, 20 * PS + 0.01 * 4 * NS, rtol=1e-9)


def test_cycle_means_reject_too_few():
    with pytest.raises(MeasureError):
        loop.cycle_means(np.array([0.0, 1.0]), np.array([1.0, 2.0]))


# Detector pairing

def test_detector_idle_when_reference_leads():
    ref = [1.0, 3.0, 5.0]
    fb = [1.1, 3.1]
    assert loop.detector_idle_before(ref, fb, 5.0)


def test_detector_busy_when_feedback_came_first():
    ref = [1.0, 3.0, 5.0]
    fb = [0.5, 1.1, 3.1]
    assert not loop.detector_idle_before(ref, fb, 5.0)


def test_detector_cleared_by_an_extra_reference_edge():
    ref = [0.8, 1.0, 3.0, 5.0]
    fb = [0.5, 1.1, 3.1]
    assert loop.detector_idle_before(ref, fb, 5.0)


# Netlist reading and waveform files

def test_block_nodes_of_the_filter():
    ports, inner = decks.block_nodes("lf")
    assert ports == ["p25", "p75", "preset", "vctrl"]
    assert "nz" in inner and "vss" not in inner


def test_block_nodes_reject_unknown_cell():
    with pytest.raises((ValueError, FileNotFoundError)):
        decks.block_nodes("nokit")


def test_parse_figures_keeps_last_value():
    text = "x = 1\nnoise line\nx = 2.5e-3\ny=-4\n"
    assert spice.parse_figures(text) == {"x": 2.5e-3, "y": -4.0}


def test_read_wrdata(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a)\n 0 0.1\n 1e-12 0.2\n")
    waves = spice.read_wrdata(path)
    np.testing.assert_allclose(waves["v(a)"], [0.1, 0.2])


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 0.1\n", " time v(a)\n 0 nan\n 1 2\n",
                                  " time v(a)\n 0 1 2\n 1 2 3\n"])
def test_read_wrdata_rejects_garbled(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_wrdata(path)


def test_read_wrdata_rejects_missing(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "none.txt")


def test_corner_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.corner_from_environment()
