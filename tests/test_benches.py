"""Bench helper tests"""

import pathlib
import re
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


CORNER = spice.Corner("tt", "tt", 0.7, 25.0, pathlib.Path("h"), pathlib.Path("n"),
                     pathlib.Path("."), 1.0, 1.0, 1.0)


def source_points(text):
    """Times and values of the reference source's PWL."""
    values = np.array(text.split("PWL(")[1].split(")")[0].split(), dtype=float)
    return values[0::2], values[1::2]


@pytest.mark.parametrize("reference, high", [
    ((1 * NS, True), False),
    ((1 * NS, False), True),
    ((1 * NS, True, "ref"), False),
    ((1 * NS, False, "fb"), True),
])
def test_reference_starting_level(reference, high):
    print(f"reference plan {reference} starts {'high' if high else 'low'}")
    assert loop.starts_high(reference) is high


def test_reference_starting_level_matches_the_source():
    print("starting level against the source's first value")
    for rising in (True, False):
        text = loop.reference_source(CORNER, 1 * NS, rising, stop=10 * NS)
        _, values = source_points(text)
        assert bool(values[0] > 0.35) is loop.starts_high((1 * NS, rising))


@pytest.mark.parametrize("first", [-15 * PS, -5 * PS, 0.0, 3 * PS])
def test_reference_source_starts_on_a_ramp_under_way(first):
    print(f"first edge at {first / PS:+.0f} ps")
    times, values = source_points(loop.reference_source(CORNER, first, True, stop=10 * NS))
    assert times[0] == 0.0 and np.all(np.diff(times) > 0)
    # The source at zero sits where the rising ramp from first to first + 20 ps is
    expected = 0.7 * min(1.0, max(0.0, -first / (20 * PS)))
    assert values[0] == pytest.approx(expected, abs=1e-6)
    assert np.interp(first + 20 * PS, times, values) == pytest.approx(0.7)
    assert np.interp(first + 1.8 * NS, times, values) == pytest.approx(0.7)
    assert np.interp(first + 20 * PS + 1.8 * NS, times, values) == pytest.approx(0.0)


def test_reference_source_refuses_an_edge_over_before_zero():
    with pytest.raises(ValueError):
        loop.reference_source(CORNER, -25 * PS, True, stop=10 * NS)


def test_detector_seeds_follow_the_level_and_the_preset():
    print("detector seeds with the reference low, then high, and its latch presets")
    low = loop.detector_ic((1 * NS, True), "xs.xpfd")
    assert "v(xs.xpfd.ref_d1)={vdd}" in low and "v(xs.xpfd.ref_d2)=0" in low
    assert "v(xs.xpfd.ref_d5)={vdd}" in low
    assert "v(xs.xpfd.ref_q)=0" in low and "v(xs.xpfd.fb_q)=0" in low
    high = loop.detector_ic((1 * NS, False, "ref"))
    assert "v(xpfd.ref_d4)={vdd}" in high and "v(xpfd.ref_d1)=0" in high
    assert "v(xpfd.ref_q)={vdd}" in high and "v(xpfd.fb_q)=0" in high
    fb = loop.detector_ic((1 * NS, True, "fb"))
    assert "v(xpfd.ref_q)=0" in fb and "v(xpfd.fb_q)={vdd}" in fb


def lockwin_inverters():
    """(input, output) of every plain inverter in the lock window's netlist."""
    pulls = {}
    for line in (ROOT / "circuits" / "lockwin.sp").read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) < 6 or not words[0].startswith("N"):
            continue
        drain, gate, source, model = words[1], words[2], words[3], words[5]
        rail = {"vdd": "p", "vss": "n"}.get(source)
        if rail and model.startswith(("pmos" if rail == "p" else "nmos")):
            pulls.setdefault((drain, gate), set()).add(rail)
    # A net pulled up and down by the same gate alone is an inverter's output
    drains = {}
    for drain, gate in pulls:
        drains.setdefault(drain, []).append(gate)
    return [(gates[0], drain) for drain, gates in drains.items()
            if len(gates) == 1 and pulls[(drain, gates[0])] == {"p", "n"}]


def lockwin_seeds(reference):
    line = loop.lockwin_ic(reference, "x")
    assert line.startswith(".ic ") and line.endswith("\n")
    seeds = {}
    for item in line[4:].split():
        net, value = item.split("=")
        seeds[net[len("v(x."):-1]] = {"{vdd}": True, "0": False}[value]
    return seeds


def test_lockwin_seeds_name_its_nets_and_agree_with_its_inverters():
    print("lock window seeds, idle and with a held pulse, against the netlist's inverters")
    _, inner = decks.block_nodes("lockwin")
    inverters = lockwin_inverters()
    assert len(inverters) > 40
    for reference in ((1 * NS, True), (1 * NS, True, "ref"), (1 * NS, False, "fb")):
        seeds = lockwin_seeds(reference)
        assert set(seeds) <= set(inner)
        checked = 0
        for source, drain in inverters:
            if source in seeds and drain in seeds:
                assert seeds[drain] == (not seeds[source]), (reference, source, drain)
                checked += 1
        assert checked > 40
    # Every stage of the delay line and every dummy in the netlist is seeded, so a
    # stage added to the block without a seed fails here
    line_nets = {net for net in inner if re.fullmatch(r"[atd]\d+", net)}
    assert line_nets <= set(lockwin_seeds((1 * NS, True)))
    idle, held = lockwin_seeds((1 * NS, True)), lockwin_seeds((1 * NS, True, "fb"))
    assert idle["sn"] and not held["sn"] and not idle["ck"] and held["ck"]
    assert idle["sl_q"] and held["sl_q"] and not idle["t15"] and held["t15"]


def test_corrector_probes_cover_every_driven_net():
    _, inner = decks.block_nodes("dcc")
    probes = loop.dcc_probes()
    assert set(inner) <= set(probes) and {"ref", "vint"} <= set(probes)
    assert probes["ref"] == "v(ref)" and probes[inner[0]] == f"v(xdcc.{inner[0]})"
    assert loop.corrector_ports("xs.") == {"ref": "xs.ref", "vint": "xs.vint"}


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


# Waveform files with a repeated time point

class Written:
    def __init__(self, waves):
        self.waves = waves

    def waveform(self, name):
        return self.waves


def test_read_waves_drops_a_repeated_last_point():
    time = np.array([0.0, 1e-12, 2e-12, 2e-12])
    waves = loop.read_waves(Written({"time": time, "v(a)": np.array([0.0, 0.1, 0.2, 0.2])}),
                            "settle.txt")
    np.testing.assert_allclose(waves["time"], [0.0, 1e-12, 2e-12])
    np.testing.assert_allclose(waves["v(a)"], [0.0, 0.1, 0.2])


def test_read_waves_refuses_time_going_back():
    time = np.array([0.0, 2e-12, 1e-12])
    with pytest.raises(MeasureError):
        loop.read_waves(Written({"time": time, "v(a)": np.zeros(3)}), "settle.txt")
