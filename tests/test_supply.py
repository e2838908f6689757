"""Supply ripple measurement tests"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import supply  # noqa: E402
from sahel import ripple  # noqa: E402
from sahel.measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9
F_MOD = 100e6
F_OSC = 3e9


def modulated(amplitude, phase_deg, span_ns=25.0, start_ns=1.0, drift=0.0):
    """Base edges of a 3 GHz clock, and the same edges shifted by a tone and a drift."""
    base = start_ns * NS + np.arange(int(span_ns * NS * F_OSC)) / F_OSC
    tone = amplitude * np.cos(2 * np.pi * F_MOD * base + math.radians(phase_deg))
    trend = drift * (base - base[0]) + 0.3 * drift * (base - base[0]) ** 2 / (span_ns * NS)
    return base + tone + trend, base


# Tone fit

@pytest.mark.parametrize("phase_deg", [0.0, 90.0, -135.0])
def test_tone_gives_amplitude_and_phase(phase_deg):
    print(f"tone at {phase_deg} degrees on a quadratic trend")
    times = np.linspace(2 * NS, 27 * NS, 4001)
    values = 3e-3 * np.cos(2 * np.pi * F_MOD * times + math.radians(phase_deg))
    values += 0.7 + 1e6 * times - 4e15 * times ** 2
    phasor = ripple.tone(times, values, F_MOD)
    assert abs(phasor) == pytest.approx(3e-3, rel=1e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(phase_deg, abs=0.2)


def test_tone_keeps_whole_periods():
    print("a record of 2.6 periods is cut to 2")
    times = np.linspace(0, 26 * NS, 2601)
    assert np.count_nonzero(ripple.whole_periods(times, F_MOD)) == 2001
    values = 1e-3 * np.sin(2 * np.pi * F_MOD * times)
    assert ripple.tone(times, values, F_MOD) == pytest.approx(-1e-3j, abs=1e-6)


# Edge shifts

@pytest.mark.parametrize("phase_deg", [30.0, -100.0])
def test_edge_phasor_on_drifting_edges(phase_deg):
    print(f"0.4 ps at {phase_deg} degrees with a drift of 2e-4")
    edges, base = modulated(0.4 * PS, phase_deg, drift=2e-4)
    phasor = ripple.edge_phasor(edges, base, F_MOD, 4 * NS)
    assert abs(phasor) == pytest.approx(0.4 * PS, rel=0.01)
    assert math.degrees(np.angle(phasor)) == pytest.approx(phase_deg, abs=1.0)


def test_edge_phasor_sign_follows_late_edges():
    print("a late edge at t = 0 reads phase 0, an early one 180 degrees")
    late, base = modulated(0.5 * PS, 0.0)
    early, _ = modulated(-0.5 * PS, 0.0)
    assert ripple.edge_phasor(late, base, F_MOD, 2 * NS).real == pytest.approx(0.5 * PS, rel=0.01)
    assert ripple.edge_phasor(early, base, F_MOD, 2 * NS).real == pytest.approx(-0.5 * PS,
                                                                               rel=0.01)


def test_ring_shift_matches_a_frequency_modulated_ring():
    print("ring at 3 GHz whose frequency swings by 1 MHz at 100 MHz")
    swing = 1e6
    base = np.arange(1, 80) / F_OSC

    # Solve f0 t + (swing / 2 pi f_mod) sin(2 pi f_mod t) = k for each edge
    edges = base.copy()
    for _ in range(20):
        cycles = F_OSC * edges + swing / (2 * np.pi * F_MOD) * np.sin(2 * np.pi * F_MOD * edges)
        rate = F_OSC + swing * np.cos(2 * np.pi * F_MOD * edges)
        edges -= (cycles - np.arange(1, 80)) / rate
    measured = ripple.edge_phasor(edges, base, F_MOD, 0.0)
    expected = ripple.ring_shift_per_volt(swing, F_MOD, F_OSC)
    assert abs(expected) == pytest.approx(swing / (2 * np.pi * F_MOD * F_OSC), rel=1e-12)
    assert abs(measured - expected) < 0.01 * abs(expected)


def test_displacement_needs_a_partner():
    print("an extra edge between two base edges")
    edges, base = modulated(0.1 * PS, 0.0)
    extra = np.sort(np.append(edges, base[20] + 0.5 / F_OSC))
    with pytest.raises(MeasureError, match="partner"):
        ripple.displacement(extra, base)


# Loop shaping and the worst phase

def test_through_loop_shapes_only_the_ring():
    print("ring 1 ps through 0.5, buffers 0.5 ps and -0.2j ps unshaped")
    shaped = ripple.through_loop(1 * PS, {"clk0": 1.5 * PS, "clk90": (1 - 0.2j) * PS}, 0.5)
    assert shaped["clk0"] == pytest.approx(1.0 * PS)
    assert shaped["clk90"] == pytest.approx((0.5 - 0.2j) * PS)


def test_through_loop_keeps_the_error_phase():
    print("an error transfer of j turns the ring's part by 90 degrees")
    shaped = ripple.through_loop(1 * PS, {"clk0": 1 * PS}, 1j)
    assert shaped["clk0"] == pytest.approx(1j * PS)


@pytest.mark.parametrize("order", [("clk0", "clk90"), ("clk90", "clk0")])
def test_worst_pp_in_both_orders(order):
    print(f"worst of two phases, listed {order}")
    sizes = {"clk0": 0.3 * PS, "clk90": -0.4j * PS}
    name, pp = ripple.worst_pp({key: sizes[key] for key in order})
    assert name == "clk90"
    assert pp == pytest.approx(0.8 * PS)


# Bad input

def test_too_few_edges():
    print("every twelfth edge, five over two periods")
    edges, base = modulated(0.1 * PS, 0.0)
    with pytest.raises(MeasureError, match="too few"):
        ripple.edge_phasor(edges[::12], base[::12], F_MOD, 0.0)
    with pytest.raises(MeasureError):
        ripple.edge_phasor(edges[:2], base[:2], F_MOD, 0.0)


def test_less_than_one_period():
    print("8 ns of edges against a 10 ns period")
    edges, base = modulated(0.1 * PS, 0.0, span_ns=8.0)
    with pytest.raises(MeasureError, match="less than one period"):
        ripple.edge_phasor(edges, base, F_MOD, 0.0)


def test_nan_edge():
    print("one edge is NaN")
    edges, base = modulated(0.1 * PS, 0.0)
    edges[10] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        ripple.edge_phasor(edges, base, F_MOD, 0.0)


def test_nan_phasor():
    print("a NaN phasor and an empty set")
    with pytest.raises(MeasureError):
        ripple.worst_pp({"clk0": complex(np.nan, 0)})
    with pytest.raises(MeasureError):
        ripple.worst_pp({})
    with pytest.raises(MeasureError):
        ripple.through_loop(1 * PS, {"clk0": 1 * PS}, np.inf)


# Bench helpers

def clock_waves(delays, period=1 / F_OSC, stop=6 * NS, step=0.5 * PS):
    """Ring nodes as sines and each output as a ramp edge delays[clock] after its node falls."""
    time = np.arange(0, stop, step)
    waves = {"time": time}
    for index, node in enumerate(("n0", "n2", "n4", "n6")):
        waves[f"v({node})"] = 0.3 + 0.2 * np.sin(2 * np.pi * (time / period - index / 4))
    for clock, (node, other) in supply.DRIVERS.items():
        difference = waves[f"v({node})"] - waves[f"v({other})"]
        shifted = np.interp(time - delays[clock], time, difference)
        waves[f"v({clock})"] = np.where(shifted < 0, 0.7, 0.0)
    return waves


def test_buffer_delays_read_each_phase():
    print("delays of 12, 15, 18 and 21 ps after the driving node falls")
    delays = {"clk0": 12 * PS, "clk90": 15 * PS, "clk180": 18 * PS, "clk270": 21 * PS}
    measured = supply.buffer_delays(clock_waves(delays), 0.35, 1.0, 6.0)
    for clock, delay in delays.items():
        assert measured[clock] == pytest.approx(delay, abs=0.6 * PS)


def test_rail_sensitivity_follows_the_bias_pole():
    print("fast 1 MHz/mV, settled 3 MHz/mV, pole at 730 kHz")
    sensitivity = supply.Sensitivity.__new__(supply.Sensitivity)
    sensitivity.k_fast, sensitivity.k_dc, sensitivity.bias_pole = 1e9, 3e9, 730e3
    assert sensitivity.rail(1.0) == pytest.approx(3e9, rel=1e-5)
    assert sensitivity.rail(730e3) == pytest.approx(1e9 + 2e9 / (1 + 1j))
    assert abs(sensitivity.rail(100e6)) == pytest.approx(1e9, rel=1e-3)


def test_buffer_delay_follows_its_self_bias():
    print("fast -0.11 ps/mV, settled -0.05 ps/mV, pole at 80 MHz")
    sensitivity = supply.Sensitivity.__new__(supply.Sensitivity)
    sensitivity.delay_fast = {"clk0": -0.11e-9}
    sensitivity.delay_dc = {"clk0": -0.05e-9}
    sensitivity.buffer_pole = {"clk0": 80e6}
    sensitivity_at = {f: sensitivity.delay(f)["clk0"] for f in (1e3, 80e6, 1e12)}
    assert sensitivity_at[1e3] == pytest.approx(-0.05e-9, rel=1e-4)
    assert sensitivity_at[80e6] == pytest.approx(-0.05e-9 - 0.06e-9 * 1j / (1 + 1j))
    assert sensitivity_at[1e12] == pytest.approx(-0.11e-9, rel=1e-4)


@pytest.mark.parametrize("size", [-1.2 * PS, 0.8 * PS])
def test_settling_gives_size_and_time_constant(size):
    print(f"{size / PS:+.1f} ps settling with 2 ns")
    times = 6 * NS + np.arange(1, 13) / F_OSC
    values = size * np.exp(-(times - 6 * NS) / (2 * NS))
    found, constant = ripple.settling(times, values, 6 * NS)
    assert found == pytest.approx(size, rel=0.01)
    assert constant == pytest.approx(2 * NS, rel=0.01)


def test_settling_needs_a_decay():
    print("a constant offset and a record that starts early")
    times = 6 * NS + np.arange(1, 13) / F_OSC
    with pytest.raises(MeasureError, match="no settling"):
        ripple.settling(times, np.full(times.size, 1 * PS), 6 * NS)
    with pytest.raises(MeasureError, match="before the start"):
        ripple.settling(times, np.ones(times.size) * PS, 7 * NS)
    with pytest.raises(MeasureError, match="NaN"):
        ripple.settling(times, np.full(times.size, np.nan), 6 * NS)


# Falling edges, on which the sampler's switch turns off

def phase_waves(fall_shift, ripple_volts, span_ns=30.0, ramp=6 * PS):
    """Four phases at 3 GHz whose falling edges alone move by fall_shift(t), and a pin ripple."""
    period = 1 / F_OSC
    time = np.arange(0.0, span_ns * NS, 0.5 * PS)
    waves = {"time": time, "v(vreg)": np.full(time.size, 0.55),
             "v(vdd)": 0.7 + ripple_volts * np.cos(2 * np.pi * F_MOD * time)}
    for index, clock in enumerate(("clk0", "clk90", "clk180", "clk270")):
        rises = np.arange(-2, span_ns * NS * F_OSC + 2) * period + index * period / 4
        falls = rises + period / 2 + fall_shift(rises + period / 2)
        points = np.column_stack([rises, rises + ramp, falls, falls + ramp]).ravel()
        levels = np.tile([0.0, 0.7, 0.7, 0.0], rises.size)
        waves[f"v({clock})"] = np.interp(time, points, levels)
    ring = np.sin(2 * np.pi * F_OSC * time)
    waves["v(n0)"], waves["v(n4)"] = ring, -ring
    return waves


@pytest.mark.parametrize("size", [1.0 * PS, 2.5 * PS])
def test_transient_phasors_read_the_falling_edges(size):
    print(f"falling edges moved by {size / PS} ps at 100 MHz, rising edges still")
    shift = lambda t: size * np.cos(2 * np.pi * F_MOD * t)  # noqa: E731
    sine = phase_waves(shift, supply.RIPPLE)
    base = phase_waves(lambda t: 0.0 * t, 0.0)
    _, _, _, outputs = supply.transient_phasors(sine, base, 0.35, 0.57)
    assert supply.edge_pp(outputs, 1) == pytest.approx(2 * size, rel=0.02)
    assert supply.edge_pp(outputs, 0) < 0.02 * size
    assert abs(outputs["clk90 falling"]) == pytest.approx(size, rel=0.02)


def test_edge_pp_picks_each_kind_of_edge():
    phasors = {"clk0": 1 * PS, "clk90": 3 * PS, "clk180": 0, "clk270": 0,
               "clk0 falling": 5 * PS, "clk90 falling": 2 * PS, "clk180 falling": 0,
               "clk270 falling": 0}
    assert supply.edge_pp(phasors, 0) == pytest.approx(6 * PS)
    assert supply.edge_pp(phasors, 1) == pytest.approx(10 * PS)
    with pytest.raises(MeasureError):
        supply.edge_pp({"clk0": 1 * PS}, 1)


def test_buffer_delays_on_each_kind_of_edge():
    print("rising outputs 12 ps after the node falls, falling outputs 17 ps after it rises")
    waves = clock_waves({clock: 0.0 for clock in supply.DRIVERS})
    time = waves["time"]
    for clock, (node, other) in supply.DRIVERS.items():
        difference = waves[f"v({node})"] - waves[f"v({other})"]
        falls = supply.measure.crossings(time, difference, 0.0, "fall") + 12 * PS
        rises = supply.measure.crossings(time, difference, 0.0, "rise") + 17 * PS
        points = np.sort(np.concatenate([falls, falls + 2 * PS, rises, rises + 2 * PS]))
        first_is_rise = points[0] in falls
        levels = np.array([0.0, 0.7, 0.7, 0.0] if first_is_rise else [0.7, 0.0, 0.0, 0.7])
        waves[f"v({clock})"] = np.interp(time, points, np.resize(levels, points.size))
    rising = supply.buffer_delays(waves, 0.35, 1.0, 6.0, edge=0)
    falling = supply.buffer_delays(waves, 0.35, 1.0, 6.0, edge=1)
    for clock in supply.DRIVERS:
        assert rising[clock] == pytest.approx(13 * PS, abs=0.3 * PS)
        assert falling[clock] == pytest.approx(18 * PS, abs=0.3 * PS)
