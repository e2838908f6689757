"""Ring noise maths and readers"""

import math
import pathlib

import numpy as np
import pytest

from sahel import noise, ring_noise, spice
from sahel.ring_noise import NoiseError, Sensitivity

F0 = 3e9
PERIOD = 1 / F0
CASES = pathlib.Path(__file__).parent / "cases"


def flat(level, points=24):
    return Sensitivity(np.arange(points) * PERIOD / points, np.full(points, level), PERIOD)


def sine(amplitude, offset=0.0, points=24):
    tau = np.arange(points) * PERIOD / points
    return Sensitivity(tau, offset + amplitude * np.sin(2 * np.pi * tau / PERIOD), PERIOD)


def on_grid(isf):
    return isf.at(ring_noise.grid(PERIOD))


# Sensitivity and conventions

def test_flat_sensitivity_gives_the_known_phase_noise():
    print("1 ps/fC on a node with 1e-22 A^2/Hz: S_t = h^2 S / (2 pi f)^2")
    isf = flat(1e3)
    rate = ring_noise.white_rate(on_grid(isf), np.full(ring_noise.GRID, 1e-22))
    psd = ring_noise.white_psd(rate)
    expected = 1e6 * 1e-22 / (2 * math.pi * 1e6) ** 2
    assert float(psd(np.array([1e6]))[0]) == pytest.approx(expected, rel=1e-9)
    level = 10 * math.log10((2 * math.pi * F0) ** 2 * expected / 2)
    assert ring_noise.phase_noise_dbc(psd, F0) == pytest.approx(level, abs=1e-6)
    assert level == pytest.approx(-93.47, abs=0.01)


def test_sine_sensitivity_halves_the_white_rate():
    print("a sine of amplitude A has mean h^2 = A^2 / 2 and mean h = 0")
    isf = sine(1e3, points=48)
    rate = ring_noise.white_rate(on_grid(isf), np.full(ring_noise.GRID, 1e-22))
    assert rate == pytest.approx(0.5e6 * 1e-22, rel=0.01)
    assert isf.rms() == pytest.approx(1e3 / math.sqrt(2), rel=0.01)
    assert abs(isf.mean()) < 1.0


def test_flicker_follows_the_mean_and_white_the_rms():
    print("zero-mean sensitivity: flicker gain 0, white rate not")
    density = np.full(ring_noise.GRID, 1e-22)
    amplitude = np.full(ring_noise.GRID, 1e-9)
    wave = on_grid(sine(1e3))
    assert abs(ring_noise.flicker_gain(wave, amplitude)) < 1e-9 * 1.0
    assert ring_noise.white_rate(wave, density) > 0
    offset = on_grid(sine(1e3, offset=400.0))
    assert ring_noise.flicker_gain(offset, amplitude) == pytest.approx(400.0 * 1e-9, rel=1e-3)


def test_flicker_and_white_slopes():
    white = ring_noise.white_psd(1e-16)
    flicker = ring_noise.flicker_psd(1e-16)
    f = np.array([1e5, 1e6])
    assert white(f)[0] / white(f)[1] == pytest.approx(100.0)
    assert flicker(f)[0] / flicker(f)[1] == pytest.approx(1000.0)
    assert float(flicker(np.array([1.0]))[0]) == pytest.approx(1e-16 / (2 * math.pi) ** 2)


def test_shaped_psd_of_a_flat_current_and_its_ends():
    frequencies = np.array([1e3, 1e6, 1e9])
    psd = ring_noise.shaped_psd(2e3, frequencies, np.full(3, 1e-22))
    expected = 4e6 * 1e-22 / (2 * math.pi * 1e6) ** 2
    assert float(psd(np.array([1e6]))[0]) == pytest.approx(expected, rel=1e-9)
    low = float(psd(np.array([100.0]))[0]) * (2 * math.pi * 100.0) ** 2 / 4e6
    assert low == pytest.approx(1e-21, rel=1e-9)


def test_periodic_interpolation_wraps():
    isf = Sensitivity([0.0, PERIOD / 2], [0.0, 2.0], PERIOD)
    assert isf.at(np.array([PERIOD * 0.75]))[0] == pytest.approx(1.0)
    assert isf.at(np.array([PERIOD * 1.25]))[0] == pytest.approx(1.0)
    assert isf.mean() == pytest.approx(1.0, rel=1e-3)


def test_coupling_of_a_pmos_takes_the_rail_against_the_node():
    node = flat(1e3)
    rail = flat(-400.0)
    tau = ring_noise.grid(PERIOD)
    assert np.allclose(ring_noise.node_coupling(node, None, tau, 0.0), -1e3)
    assert np.allclose(ring_noise.node_coupling(node, rail, tau, 0.0), -1.4e3)


def test_node_shift_lags_the_sensitivity():
    print("node k sees the n0 sensitivity k/8 of a cycle later")
    tau = np.arange(8) * PERIOD / 8
    node = Sensitivity(tau, [1.0, 0, 0, 0, 0, 0, 0, 0], PERIOD)
    coupling = ring_noise.node_coupling(node, None, tau, 3 * PERIOD / 8)
    assert np.allclose(coupling, [0, 0, 0, -1.0, 0, 0, 0, 0])


def test_sources_take_the_oscillator_place():
    source = noise.Source("ring_thermal", noise.OSCILLATOR, ring_noise.white_psd(1e-16))
    assert source.place == noise.OSCILLATOR


# Device noise densities

def test_split_density_recovers_thermal_and_flicker():
    frequencies = np.array([1e3, 1e9])
    thermal, flicker = 5e-23, 8e-18
    density = thermal + flicker / frequencies
    found = ring_noise.split_density(frequencies, density)
    assert found[0] == pytest.approx(thermal, rel=1e-6)
    assert found[1] == pytest.approx(flicker, rel=1e-6)


def figures_for(drop=None, value=None):
    figures = {}
    for kind in ring_noise.DEVICES:
        for instant in range(ring_noise.INSTANTS):
            figures[f"nz_{kind}_{instant}_0"] = 1e-20
            figures[f"nz_{kind}_{instant}_6"] = 1e-23
            figures[f"fz_{kind}_{instant}_0"] = 1e3
            figures[f"fz_{kind}_{instant}_6"] = 1e9
            figures[f"id_{kind}_{instant}"] = 1e-4
    if drop:
        del figures[drop]
    if value:
        figures.update(value)
    return figures


def test_device_figures_read_every_kind():
    found = ring_noise.device_figures(figures_for())
    thermal, flicker, current = found["inv_n"]
    assert thermal.size == ring_noise.INSTANTS
    assert flicker[0] == pytest.approx((1e-20 - 1e-23) / (1e-3 - 1e-9), rel=1e-9)


@pytest.mark.parametrize("drop, value", [
    ("nz_inv_p_3_0", None),
    ("id_rst_15", None),
    (None, {"fz_keep_n_2_6": 1e8}),
    (None, {"nz_inv_n_0_0": float("nan")}),
])
def test_device_figures_refuse_missing_or_bad_values(drop, value):
    with pytest.raises(NoiseError):
        ring_noise.device_figures(figures_for(drop, value))


# Kicks and edges

def edge_trains(shift_at, end=40e-9):
    """Eight trains of a 3 GHz ring whose edges move by shift_at(time)."""
    trains = []
    for train in range(8):
        times = np.arange(1, int(end / PERIOD)) * PERIOD + train * PERIOD / 8
        trains.append(times + shift_at(times))
    return trains


def test_kick_shifts_and_signs_from_a_synthetic_train():
    print("kicks that move the edges by +0.3, -0.5 and +0.1 ps, read back in order")
    kicks = np.array([5e-9, 7e-9, 9e-9])
    steps = np.array([0.3e-12, -0.5e-12, 0.1e-12])

    def moved(times):
        return sum(step * (times > kick) for kick, step in zip(kicks, steps))

    reference = edge_trains(lambda t: 0 * t)
    kicked = edge_trains(moved)
    shifts, settled = ring_noise.kick_shifts(reference, kicked, kicks, 11e-9, PERIOD)
    assert np.allclose(shifts, steps, atol=1e-18)
    assert np.allclose(settled, [0.0, 0.3e-12, -0.2e-12], atol=1e-18)
    charges = np.array([1e-16, 1e-16, -1e-16])
    h = shifts / charges
    assert h[0] > 0 and h[1] < 0 and h[2] < 0


def test_kick_phases_follow_the_kicked_edges():
    rising = np.arange(1, 40) * PERIOD
    kicks = np.array([10 * PERIOD + 0.25 * PERIOD, 20 * PERIOD + 0.75 * PERIOD])
    phases = ring_noise.kick_phases(rising, kicks, np.array([0.0, 0.1 * PERIOD]), PERIOD)
    assert np.allclose(phases, [0.25 * PERIOD, 0.65 * PERIOD])


def test_kick_plan_spans_the_cycle():
    times, index = ring_noise.kick_plan(24, 4, PERIOD, 3e-9)
    assert sorted(index) == list(range(24))
    assert np.all(np.diff(times) > 3 * PERIOD)
    with pytest.raises(NoiseError):
        ring_noise.kick_plan(21, 4, PERIOD, 3e-9)


def test_edges_that_moved_too_far_are_refused():
    reference = np.arange(1, 20) * PERIOD
    with pytest.raises(NoiseError):
        ring_noise.matched_shifts(reference, reference + 0.3 * PERIOD, PERIOD)


def test_kick_source_carries_its_charge():
    text = ring_noise.kick_source("kick_n0", "n0", [1e-9], [2e-16])
    values = text.split("PWL(")[1].rstrip(")\n").split()
    peak = float(values[5])
    assert peak * ring_noise.KICK_WIDTH / 2 == pytest.approx(2e-16)


# Known-answer check

def test_white_current_has_its_density():
    step = 5e-12
    values = ring_noise.white_current(7, 1e-22, step, 200000)
    charge = values.reshape(-1, 100).sum(axis=1) * step
    density = np.var(charge) / (100 * step) * 2
    assert density == pytest.approx(1e-22, rel=0.05)


def test_pwl_source_writes_every_value():
    text = ring_noise.pwl_source("inject", "n0", 1e-9, 5e-12, [1e-6, -2e-6, 3e-6])
    assert text.startswith("Iinject 0 n0 PWL(")
    words = text.replace("+", " ").replace("PWL(", " ").replace(")", " ").split()[3:]
    assert [float(word) for word in words[5::2]] == [1e-6, -2e-6, 3e-6]


def test_pwl_rate_meets_the_white_rate_for_a_fine_step():
    isf = sine(1e3, offset=300.0)
    white = ring_noise.white_rate(on_grid(isf), np.full(ring_noise.GRID, 1e-22)) / 2
    assert ring_noise.pwl_rate(isf, 1e-22, 1e-16) == pytest.approx(white, rel=1e-6)
    assert ring_noise.pwl_rate(isf, 1e-22, 5e-12) < white


def test_walk_rate_of_a_known_random_walk():
    print("edges that walk by 150 fs a cycle read back within 10%")
    rate = (150e-15) ** 2 / PERIOD
    generator = np.random.default_rng(5)
    quiet = np.arange(1, 20001) * PERIOD
    walk = np.cumsum(generator.normal(0.0, 150e-15, quiet.size))
    found = ring_noise.walk_rate(quiet + walk, quiet, PERIOD, np.arange(6, 31), 0.0)
    assert found == pytest.approx(rate, rel=0.1)
    floor = ring_noise.structure_slope(ring_noise.detrended(quiet), PERIOD, np.arange(6, 31))
    assert abs(floor) < rate * 1e-6


def injected_walk(isf, density, seed, cycles, step=5e-12):
    """Excess time at each cycle from a seeded white current, through a known sensitivity."""
    count = int(cycles * PERIOD / step)
    charges = ring_noise.white_current(seed, density, step, count) * step
    times = np.arange(count) * step
    moves = isf.at(times) * charges
    edges = np.searchsorted(times, np.arange(1, cycles) * PERIOD)
    return np.cumsum(moves)[edges - 1]


def measured_ratio(isf, injected, assumed, seeds=range(16), cycles=6000):
    lags = np.array([6, 24])
    ratios = [ring_noise.structure_slope(injected_walk(isf, injected, seed, cycles), PERIOD, lags)
              / ring_noise.white_walk(isf, assumed) for seed in seeds]
    return ring_noise.seed_spread(ratios)


def test_white_walk_of_a_flat_sensitivity_is_the_textbook_walk():
    print("1 ps/fC and 1e-22 A^2/Hz one-sided: h^2 S / 2 = 5e-17 s^2/s, 129 fs a cycle")
    walk = ring_noise.white_walk(flat(1e3), 1e-22)
    assert walk == pytest.approx(5e-17, rel=1e-9)
    assert math.sqrt(walk * PERIOD) == pytest.approx(129.1e-15, rel=1e-3)


def test_white_walk_takes_the_mean_square_of_the_sensitivity():
    print("offset 300 and amplitude 1000 fs/fC: (300^2 + 1000^2 / 2) S / 2")
    walk = ring_noise.white_walk(sine(1e3, offset=300.0, points=48), 1e-22)
    assert walk == pytest.approx((300.0 ** 2 + 0.5e6) * 1e-22 / 2, rel=0.01)


def test_seeded_current_walks_as_predicted():
    print("seeded white current through a sine sensitivity, 16 seeds of 6000 cycles")
    isf = sine(1e3, offset=300.0, points=48)
    ratio, low, high = measured_ratio(isf, 1e-22, 1e-22)
    print(f"  walk ratio {ratio:.3f}, 95% range {low:.3f} to {high:.3f}")
    assert ratio == pytest.approx(1.0, abs=0.05)
    assert low < 1.0 < high and high - low < 0.1
    assert not ring_noise.walk_failures("n0", ratio, 0.0, 1.0)


@pytest.mark.parametrize("injected, assumed", [(2e-22, 1e-22), (1e-22, 2e-22)])
def test_twice_or_half_the_density_fails_the_gate(injected, assumed):
    isf = sine(1e3, offset=300.0, points=48)
    ratio, _, _ = measured_ratio(isf, injected, assumed)
    print(f"  density off by {injected / assumed:g}: walk ratio {ratio:.3f}")
    assert ratio == pytest.approx(injected / assumed, rel=0.06)
    assert ring_noise.walk_failures("n0", ratio, 0.0, 1.0)


def test_seed_spread_is_students_range_of_the_mean():
    print("ratios 0.9, 1.0 and 1.1: mean 1.0, half width 4.303 x 0.1 / sqrt(3)")
    mean, low, high = ring_noise.seed_spread([0.9, 1.0, 1.1])
    assert mean == pytest.approx(1.0)
    assert high - mean == pytest.approx(4.303 * 0.1 / math.sqrt(3), rel=1e-3)
    assert mean - low == pytest.approx(high - mean)
    assert ring_noise.seed_spread([1.1, 0.9, 1.0]) == pytest.approx((mean, low, high))


@pytest.mark.parametrize("ratio, floor, share, failed", [
    (1.0, 0.0, 1.0, False),
    (0.76, 0.01, 0.99, False),
    (1.24, -0.01, 0.99, False),
    (0.74, 0.0, 1.0, True),
    (1.26, 0.0, 1.0, True),
    (1.0, 0.06, 1.0, True),
    (1.0, -0.06, 1.0, True),
    (1.0, 0.0, 0.97, True),
    (float("nan"), 0.0, 1.0, True),
    (1.0, float("inf"), 1.0, True),
])
def test_walk_failures_hold_the_ratio_floor_and_share(ratio, floor, share, failed):
    assert bool(ring_noise.walk_failures("vhigh", ratio, floor, share)) == failed


# Bad input

@pytest.mark.parametrize("coupling, density", [
    ([], []),
    ([1.0, float("nan")], [1.0, 1.0]),
    ([1.0, 2.0], [1.0]),
    ([1.0, 2.0], [1.0, -1.0]),
])
def test_white_rate_refuses_bad_input(coupling, density):
    with pytest.raises(NoiseError):
        ring_noise.white_rate(coupling, density)


@pytest.mark.parametrize("tau, h", [([], []), ([0.0, 1e-10], [1.0]),
                                    ([0.0, float("nan")], [1.0, 2.0])])
def test_sensitivity_refuses_bad_input(tau, h):
    with pytest.raises(NoiseError):
        Sensitivity(tau, h, PERIOD)


@pytest.mark.parametrize("density", [0.0, -1e-22, float("nan"), float("inf")])
def test_white_walk_refuses_a_bad_density(density):
    with pytest.raises(NoiseError):
        ring_noise.white_walk(flat(1e3), density)


@pytest.mark.parametrize("ratios", [[], [1.0], [1.0, float("nan")], [[1.0, 1.1]], "1.0"])
def test_seed_spread_refuses_too_few_or_garbled_ratios(ratios):
    with pytest.raises(NoiseError):
        ring_noise.seed_spread(ratios)


def test_kick_shifts_refuse_uneven_trains():
    with pytest.raises(NoiseError):
        ring_noise.kick_shifts(edge_trains(lambda t: 0 * t), [], [5e-9], 6e-9, PERIOD)


def test_missing_bias_noise_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        ring_noise.read_bias_noise(tmp_path / "bias_noise.txt",
                                   {"bias_current": 1e-4, "bias_points": 3})


def test_bias_noise_reader_takes_a_good_file_and_refuses_a_short_one():
    figures = {"bias_current": 4.6e-4, "bias_points": 3}
    frequencies, density, current = ring_noise.read_bias_noise(CASES / "bias_noise_good.txt",
                                                               figures)
    assert density[0] == pytest.approx(4e-20)
    with pytest.raises(NoiseError):
        ring_noise.read_bias_noise(CASES / "bias_noise_good.txt", dict(figures, bias_points=4))
    with pytest.raises(spice.SimulationError):
        ring_noise.read_bias_noise(CASES / "bias_noise_garbled.txt", figures)


def test_predicted_walk_sums_the_charges_before_each_edge():
    print("flat 1 ps/fC: 0.1 fC, -0.3 fC and 0.2 fC read back at the edges after them")
    rising = np.arange(0, 10) * PERIOD
    samples = np.array([1.5, 2.5, 4.5]) * PERIOD
    charges = np.array([0.1e-15, -0.3e-15, 0.2e-15])
    edges = np.array([1.0, 2.0, 3.0, 5.0]) * PERIOD
    walk = ring_noise.predicted_walk(flat(1e3), samples, charges, rising, edges)
    assert np.allclose(walk, [0.0, 0.1e-12, -0.2e-12, 0.0], atol=1e-20)


def test_predicted_walk_reads_the_phase_of_each_sample():
    rising = np.arange(0, 10) * PERIOD
    isf = Sensitivity([0.0, PERIOD / 2], [0.0, 2e3], PERIOD)
    walk = ring_noise.predicted_walk(isf, np.array([3.5 * PERIOD]), np.array([1e-15]), rising,
                                     np.array([4.0 * PERIOD]))
    assert walk[0] == pytest.approx(2e-12)


def test_predicted_walk_refuses_uneven_samples():
    with pytest.raises(NoiseError):
        ring_noise.predicted_walk(flat(1e3), [1e-9, 2e-9], [1e-16], np.arange(5) * PERIOD,
                                  np.arange(5) * PERIOD)


def test_bias_shares_need_the_1mhz_point_and_every_device(capsys):
    figures = {f"bias_share_{name.lower()}": 12.5 for name in ring_noise.BIAS_NOISY}
    figures["bias_share_hz"] = 1e6
    ring_noise.print_bias_shares(figures)
    assert "ring_bias_share_nheader_pct = 12.5" in capsys.readouterr().out
    with pytest.raises(NoiseError):
        ring_noise.print_bias_shares(dict(figures, bias_share_hz=1.2589e6))
    del figures["bias_share_nmirror"]
    with pytest.raises(NoiseError):
        ring_noise.print_bias_shares(figures)


def test_edges_past_the_reference_are_dropped():
    print("an edge 0.15 periods early at the end has no partner in the reference")
    reference = np.arange(1, 20) * PERIOD
    moved = np.arange(1, 21) * PERIOD - 0.15 * PERIOD
    chosen, shifts = ring_noise.matched_shifts(reference, moved, PERIOD)
    assert chosen.size == 19
    assert np.allclose(shifts, -0.15 * PERIOD)
