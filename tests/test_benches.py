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


# Reference edges of the loop decks

def test_reference_edges_keep_45_percent_duty():
    print("reference edges, rising first")
    edges = loop.reference_edges(1 * NS, True, 20 * NS)
    times = np.array([moment for moment, _ in edges])
    assert [up for _, up in edges[:4]] == [True, False, True, False]
    np.testing.assert_allclose(times[1::2] - times[0::2], 0.45 * 4 * NS, rtol=1e-12)
    np.testing.assert_allclose(np.diff(times[0::2]), 4 * NS, rtol=1e-12)


def test_reference_edges_falling_first():
    print("reference edges, falling first")
    edges = loop.reference_edges(1 * NS, False, 10 * NS)
    assert edges[0] == (pytest.approx(1 * NS), False)
    assert edges[1] == (pytest.approx(1 * NS + 0.55 * 4 * NS), True)


@pytest.mark.parametrize("step", [40 * PS, -25 * PS])
def test_reference_edges_step_moves_later_edges_only(step):
    print(f"reference step of {step / PS:+.0f} ps")
    plain = loop.reference_edges(1 * NS, True, 30 * NS)
    moved = loop.reference_edges(1 * NS, True, 30 * NS, step_at=9 * NS, step=step)
    for (before, _), (after, _) in zip(plain, moved):
        expected = before + step if before >= 9 * NS else before
        assert after == pytest.approx(expected, abs=1e-18)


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
