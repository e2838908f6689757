"""Bench helper tests"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from sahel import decks, spice  # noqa: E402
from sahel.blocks import lock_band, nearest_band  # noqa: E402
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


@pytest.mark.parametrize("reference, high", [
    ((1 * NS, True), False),
    ((1 * NS, False), True),
    ((1 * NS, True, 0.5 * NS), True),
    ((1 * NS, False, 0.5 * NS), False),
])
def test_reference_starting_level(reference, high):
    print(f"reference plan {reference} starts {'high' if high else 'low'}")
    assert loop.starts_high(reference) is high


def test_reference_starting_level_matches_the_source():
    print("starting level against the source's first value")
    corner = spice.Corner("tt", "tt", 0.7, 25.0, pathlib.Path("h"), pathlib.Path("n"),
                          pathlib.Path("."), 1.0, 1.0, 1.0)
    for rising in (True, False):
        for preamble in (None, 0.5 * NS):
            text = loop.reference_source(corner, 1 * NS, rising, preamble, stop=10 * NS)
            level = float(text.split("PWL(0 ")[1].split()[0])
            jump = text.split("Vpre refpre 0 ")[1]
            level += float(jump.split("PWL(0 ")[1].split()[0]) if preamble else 0.0
            assert (level > 0.35) is loop.starts_high((1 * NS, rising, preamble))


def test_reference_path_seeds_follow_the_level():
    print("corrector and detector seeds with the reference low, then high")
    low = loop.reference_path_ic((1 * NS, True), "xs.xdcc", "xs.ref", "xs.xpfd")
    assert "v(xs.xdcc.a1)={vdd}" in low and "v(xs.xdcc.a2)=0" in low
    assert "v(xs.ref)=0" in low
    assert "v(xs.xpfd.ref_d1)={vdd}" in low and "v(xs.xpfd.ref_d2)=0" in low
    assert "v(xs.xpfd.ref_d5)={vdd}" in low
    high = loop.reference_path_ic((1 * NS, False))
    assert "v(xdcc.a1)=0" in high and "v(xdcc.a3)=0" in high
    assert "v(ref)={vdd}" in high and "v(xpfd.ref_d4)={vdd}" in high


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


# Band-run frequencies

def ring_waves(frequency, stop=13.5e-9, step=1e-12):
    """n0 and n4 of a ring at one frequency, in antiphase, as a band run writes them."""
    time = np.arange(0.0, stop, step)
    phase = 2 * np.pi * frequency * time + 0.3
    return {"time": time, "v(n0)": 0.35 + 0.3 * np.sin(phase),
            "v(n4)": 0.35 - 0.3 * np.sin(phase)}


@pytest.mark.parametrize("frequency", [1.3e9, 3.0e9])
def test_step_frequencies_read_a_slow_band_from_two_edges(frequency):
    found = decks.step_frequencies(ring_waves(frequency), 1.0, 2.5, 5)
    assert found == pytest.approx([frequency] * 5, rel=1e-4)


def test_step_frequencies_fail_with_one_edge_in_a_window():
    with pytest.raises(MeasureError):
        decks.step_frequencies(ring_waves(0.6e9), 1.0, 2.5, 5)


# Band search

def test_nearest_band_picks_the_band_nearest_3ghz_in_either_order():
    middles = {0: 3.40e9, 1: 3.08e9, 2: 2.95e9, 3: 2.60e9}
    assert nearest_band(middles) == 2
    assert nearest_band(dict(reversed(list(middles.items())))) == 2
    # Above and below by unequal amounts: the smaller gap wins either side
    assert nearest_band({4: 3.02e9, 5: 2.97e9}) == 4
    assert nearest_band({5: 2.99e9, 4: 3.03e9}) == 5


def test_lock_band_agrees_with_nearest_band_on_fitted_bands():
    fits = {band: np.polynomial.Polynomial([2.0e9 + 0.3e9 * band, 7e9]) for band in range(8)}
    middle = decks.LOCK_POINTS[50]
    assert lock_band(fits) == nearest_band({b: fit(middle) for b, fit in fits.items()})
