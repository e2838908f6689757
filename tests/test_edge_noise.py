"""Edge noise arithmetic and parsing"""

import math
import pathlib

import numpy as np
import pytest

from sahel import edge_noise, model, noise, spice
from sahel.edge_noise import EdgeNoiseError, Path, StageNoise

CASES = pathlib.Path(__file__).parent / "cases"
GRID = np.geomspace(1e5, 1e13, 161)


def stage(name, density, noise_v2=None, flicker_v2=0.0):
    density = np.broadcast_to(np.asarray(density, dtype=float), GRID.shape).copy()
    if noise_v2 is None:
        noise_v2 = edge_noise.integrate_density(GRID, density)
    return StageNoise(name, 0.35, noise_v2, flicker_v2, GRID, density)


# Integration

def test_flat_density_integrates_to_level_times_band():
    print("edge noise: 1e-18 V^2/Hz from 100 kHz to 1 GHz")
    frequency = np.geomspace(1e5, 1e9, 81)
    total = edge_noise.integrate_density(frequency, np.full(81, 1e-18))
    assert total == pytest.approx(1e-18 * (1e9 - 1e5), rel=5e-3)


def test_flicker_density_integrates_to_log_ratio():
    frequency = np.geomspace(1e5, 1e9, 81)
    total = edge_noise.integrate_density(frequency, 1e-12 / frequency)
    assert total == pytest.approx(1e-12 * math.log(1e4), rel=1e-9)


def test_band_inside_the_grid():
    frequency = np.geomspace(1e4, 1e10, 121)
    total = edge_noise.integrate_density(frequency, np.full(121, 2e-18), 1e5, 1e9)
    assert total == pytest.approx(2e-18 * (1e9 - 1e5), rel=5e-3)


@pytest.mark.parametrize("frequency, density", [
    (np.geomspace(1e5, 1e9, 5), np.ones(4)),
    (np.array([1e5, 1e7, 1e6, 1e9]), np.ones(4)),
    (np.geomspace(1e5, 1e9, 4), np.array([1.0, -1.0, 1.0, 1.0])),
    (np.geomspace(1e5, 1e9, 4), np.array([1.0, np.nan, 1.0, 1.0])),
    (np.geomspace(1e6, 1e9, 4), np.ones(4)),
    (np.array([1e5]), np.ones(1)),
])
def test_bad_densities_raise(frequency, density):
    with pytest.raises(EdgeNoiseError):
        edge_noise.integrate_density(frequency, density)


def test_tail_share_of_a_single_pole():
    density = 1e-18 / (1 + (GRID / 1e10) ** 2)
    share = edge_noise.tail_share(GRID, density)
    assert share == pytest.approx(1e-18 * 1e20 / 1e13 / (1e-18 * 1e10 * math.pi / 2), rel=0.01)
    early = np.geomspace(1e5, 2e10, 101)
    assert edge_noise.tail_share(early, 1e-18 / (1 + (early / 1e10) ** 2)) > 0.1


# Noise at the crossing

def test_known_noise_and_slope_give_known_sigma():
    print("edge noise: 2 mV rms over 0.1 V/ps is 20 fs")
    assert edge_noise.timing_sigma(4e-6, 1e11) == pytest.approx(20e-15, rel=1e-9)
    assert edge_noise.timing_sigma(4e-6, -1e11) == pytest.approx(20e-15, rel=1e-9)
    assert edge_noise.timing_sigma(16e-6, 1e11) == pytest.approx(40e-15, rel=1e-9)


@pytest.mark.parametrize("noise_v2, slope", [(-1e-6, 1e11), (1e-6, 0.0), (math.nan, 1e11),
                                             (1e-6, math.inf), ("1e-6", 1e11)])
def test_bad_noise_or_slope_raise(noise_v2, slope):
    with pytest.raises(EdgeNoiseError):
        edge_noise.timing_sigma(noise_v2, slope)


def test_root_sum_square():
    assert edge_noise.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)
    assert edge_noise.root_sum_square([4.0, 3.0]) == pytest.approx(5.0)
    for bad in ([], [1.0, -1.0], [math.nan]):
        with pytest.raises(EdgeNoiseError):
            edge_noise.root_sum_square(bad)


def test_path_of_known_density_and_slopes():
    print("edge noise: 1 nV/rtHz with a 10 GHz pole over 0.05 and 0.1 V/ps")
    density = 1e-18 / (1 + (GRID / 1e10) ** 2)
    first, second = stage("a", density), stage("b", density)
    noises = {"a": first, "b": second}
    path = Path([("a", 5e10), ("b", -1e11)])
    level = math.sqrt(first.noise_v2)
    expected = math.hypot(level / 5e10, level / 1e11)
    assert path.sigma(noises) == pytest.approx(expected, rel=1e-9)
    assert first.noise_v2 == pytest.approx(1e-8 * math.pi / 2, rel=0.01)
    assert path.sigma(noises) == pytest.approx(math.sqrt(1.25e-8 * math.pi / 2) / 1e11,
                                               rel=0.01)
    frequency, time_density = path.density(noises)
    assert math.sqrt(edge_noise.integrate_density(frequency, time_density)) == pytest.approx(
        expected, rel=1e-6)


def test_flicker_share_of_a_path():
    noises = {"a": stage("a", 1e-18, noise_v2=1e-6, flicker_v2=0.5e-6),
              "b": stage("b", 1e-18, noise_v2=1e-6, flicker_v2=0.0)}
    assert Path([("a", 1e11), ("b", 1e11)]).flicker_share(noises) == pytest.approx(0.25)
    assert Path([("a", 1e11), ("b", 2e11)]).flicker_share(noises) == pytest.approx(0.4)


# Slopes

def ramp_train(rise_rate, fall_rate, swing=0.7, count=3, dt=0.2e-12):
    rise_time, fall_time = swing / rise_rate, swing / fall_rate
    period = 2 * (rise_time + fall_time)
    time = np.arange(0, count * period, dt)
    phase = np.mod(time, period)
    values = np.where(phase < rise_time, phase * rise_rate,
                      np.where(phase < period / 2, swing,
                               np.where(phase < period / 2 + fall_time,
                                        swing - (phase - period / 2) * fall_rate, 0.0)))
    return time, values, period


def test_slopes_of_a_synthetic_ramp_keep_their_sign():
    print("edge noise: ramps of +0.02 and -0.05 V/ps")
    time, values, _ = ramp_train(2e10, 5e10)
    _, rising = edge_noise.crossing_slopes(time, values, 0.35, "rise", 0.07)
    _, falling = edge_noise.crossing_slopes(time, values, 0.35, "fall", 0.07)
    assert rising == pytest.approx(np.full(rising.size, 2e10), rel=1e-6)
    assert falling == pytest.approx(np.full(falling.size, -5e10), rel=1e-6)

    time, values, _ = ramp_train(5e10, 2e10)
    waves = {"time": time, "v(x)": values}
    assert edge_noise.edge_slope(waves, "v(x)", "rise", 0.35, 0.07) == pytest.approx(5e10)
    assert edge_noise.edge_slope(waves, "v(x)", "fall", 0.35, 0.07) == pytest.approx(-2e10)


def test_slope_after_triggers_takes_the_following_edge():
    time, values, period = ramp_train(2e10, 5e10, count=4)
    slow = values.copy()
    # The second cycle's rising edge is steeper
    second = (time > period) & (time < 1.5 * period)
    steep = np.clip((time - period) * 1e11, 0, 0.7)
    slow[second] = np.where(time[second] < period + 0.7 / 2e10, steep[second], slow[second])
    waves = {"time": time, "v(x)": slow}
    trigger = np.array([period - 1e-12])
    assert edge_noise.edge_slope(waves, "v(x)", "rise", 0.35, 0.07, 0.0, trigger,
                                 20e-12) == pytest.approx(1e11, rel=1e-3)
    assert edge_noise.edge_slope(waves, "v(x)", "rise", 0.35, 0.07) == pytest.approx(2e10)


def test_missing_edges_or_waves_raise():
    time = np.linspace(0, 1e-9, 100)
    waves = {"time": time, "v(x)": np.full(100, 0.1)}
    with pytest.raises(EdgeNoiseError):
        edge_noise.edge_slope(waves, "v(x)", "rise", 0.35, 0.07)
    with pytest.raises(EdgeNoiseError):
        edge_noise.edge_slope(waves, "v(y)", "rise", 0.35, 0.07)


# Sources

def white_density(sigma):
    return np.full(GRID.shape, sigma ** 2 / (GRID[-1] - GRID[0]))


def test_one_kind_of_white_edges_matches_white_edges():
    print("edge noise: 100 fs white edges at 3 GHz")
    psd = edge_noise.interleaved_psd(GRID, [white_density(100e-15)], 3e9)
    expected = noise.white_edges("w", noise.OUTPUT, 100e-15, 3e9).psd(np.array([1e6, 1e9]))
    assert psd(np.array([1e6, 1e9])) == pytest.approx(expected, rel=0.02)
    assert float(psd(2e9)) == 0.0


def test_two_kinds_match_white_edges_of_the_mean_square():
    psd = edge_noise.interleaved_psd(GRID, [white_density(100e-15), white_density(300e-15)],
                                     500e6)
    sigma = math.sqrt((100e-15 ** 2 + 300e-15 ** 2) / 2)
    expected = noise.white_edges("w", noise.REFERENCE, sigma, 500e6).psd(np.array([1e6]))
    assert psd(np.array([1e6, 200e6])) == pytest.approx(np.full(2, expected[0]), rel=0.02)
    swapped = edge_noise.interleaved_psd(GRID, [white_density(300e-15),
                                                white_density(100e-15)], 500e6)
    assert swapped(np.array([1e6])) == pytest.approx(psd(np.array([1e6])), rel=1e-9)


def test_slow_noise_stays_below_the_loop_band():
    # A density below 1 MHz keeps its level there, and each kind's quarter adds
    slow = np.where(GRID < 1e6, 1e-30, 1e-40)
    psd = edge_noise.interleaved_psd(GRID, [slow, slow], 500e6)
    assert float(psd(3e5)) == pytest.approx(0.5e-30, rel=0.05)
    assert float(psd(50e6)) < 1e-35


def test_three_kinds_raise():
    with pytest.raises(EdgeNoiseError):
        edge_noise.interleaved_psd(GRID, [white_density(1e-13)] * 3, 1e9)


# Parsing

def test_noise_log_is_read():
    figures, noise_v2, flicker_v2 = edge_noise.parse_noise_log(
        (CASES / "edge_noise_good.txt").read_text(), "ob_n1", ("trip_v", "held_v", "output_v"))
    assert figures["trip_v"] == pytest.approx(0.355058)
    assert figures["held_v"] == pytest.approx(0.355058)
    assert figures["output_v"] == pytest.approx(0.350012)
    assert noise_v2 == pytest.approx(25e-6)
    assert flicker_v2 == pytest.approx(0.3e-3 ** 2 + 0.4e-3 ** 2)


@pytest.mark.parametrize("case", ["edge_noise_garbled.txt", "edge_noise_missing.txt",
                                  "edge_noise_no_sources.txt"])
def test_bad_noise_logs_raise(case):
    with pytest.raises(EdgeNoiseError):
        edge_noise.parse_noise_log((CASES / case).read_text(), case,
                                   ("trip_v", "held_v", "output_v"))


def test_empty_log_raises():
    with pytest.raises(EdgeNoiseError):
        edge_noise.parse_noise_log("", "empty")


def test_spectrum_file_is_read():
    result = spice.Result({}, "", 0.0, CASES)
    frequency, density = edge_noise.read_spectrum(result, "edge_noise_spectrum")
    assert frequency[0] == pytest.approx(1e5)
    assert density[0] == pytest.approx(1e-18, rel=1e-6)
    total = edge_noise.integrate_density(frequency, density)
    assert total == pytest.approx(1e-18 * 1e10 * math.pi / 2, rel=0.01)


@pytest.mark.parametrize("name", ["edge_noise_spectrum_garbled", "edge_noise_absent"])
def test_bad_spectrum_files_raise(name):
    result = spice.Result({}, "", 0.0, CASES)
    with pytest.raises((EdgeNoiseError, spice.SimulationError, ValueError)):
        edge_noise.read_spectrum(result, name)


# Stand-in loads

@pytest.mark.parametrize("text", [edge_noise.detector_input("a", "x"),
                                  edge_noise.halver_input("b", "x"),
                                  edge_noise.pump_input("c", "x"),
                                  edge_noise.counter_clock("d", "x")])
def test_stand_in_devices_carry_the_junction_rule(text):
    import re
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert devices
    for line in devices:
        count = re.search(r"nfin=(\d+)", line).group(1)
        for key, tail in (("asej", "fin_area"), ("adej", "fin_area"),
                          ("psej", "fin_edge+end_edge"), ("pdej", "fin_edge+end_edge")):
            assert f" {key}={{{count}*{tail}}}" in line


def test_interleaved_source_keeps_the_mean_square():
    # A shaped pair of kinds integrates to their mean square over 0 to rate / 2
    from scipy import integrate
    first = 1e-30 / (1 + (GRID / 5e6) ** 2)
    second = 4e-31 / (1 + (GRID / 2e10) ** 2)
    mean_square = (edge_noise.integrate_density(GRID, first)
                   + edge_noise.integrate_density(GRID, second)) / 2
    psd = edge_noise.interleaved_psd(GRID, [first, second], 500e6)
    points = np.concatenate([np.geomspace(1e4, 125e6, 2000), np.linspace(125e6, 250e6, 2000)])
    total = integrate.trapezoid(psd(points), points)
    assert total == pytest.approx(mean_square, rel=0.03)


# Noise common to both kinds of edge

# The loop at the tt lock point of the model bench
TT_LOOP = model.Loop(icp=18.2e-6, kvco=6.22e9, n=12, r=4e3, c1=25e-12, c2=1.4e-12)
RATE = 500e6


def slow_process(sigma, corner):
    """One-sided single-pole density of sigma rms with its corner at corner."""
    return 2 * sigma ** 2 / (math.pi * corner) / (1 + (GRID / corner) ** 2)


def loop_jitter(psd):
    return noise.jitter(TT_LOOP, [noise.Source("edges", noise.REFERENCE, psd)]).total


def through_loop(density):
    """Excess time of a slow continuous density passed by the closed loop, unsampled."""
    f = noise.grid()
    level = np.interp(f, GRID, density) * np.abs(model.closed_loop(TT_LOOP, f)) ** 2
    return math.sqrt(np.trapezoid(level, f))


def test_common_slow_process_passes_whole():
    print("edge noise: 1 ps rms common to both kinds, 2 MHz corner, tt loop")
    density = slow_process(1e-12, 2e6)
    assert math.sqrt(edge_noise.integrate_density(GRID, density)) == pytest.approx(1e-12,
                                                                                  rel=0.01)
    zero = np.zeros(GRID.shape)
    coherent = loop_jitter(edge_noise.interleaved_psd(GRID, [zero, zero], RATE, density))
    expected = through_loop(density)
    print(f"  coherent {coherent * 1e12:.3f} ps, unsampled {expected * 1e12:.3f} ps")
    assert coherent == pytest.approx(expected, rel=0.01)
    assert 0.98e-12 < coherent < 1.05e-12


def test_independent_pair_keeps_half_the_power():
    density = slow_process(1e-12, 2e6)
    zero = np.zeros(GRID.shape)
    independent = loop_jitter(edge_noise.interleaved_psd(GRID, [density, density], RATE))
    coherent = loop_jitter(edge_noise.interleaved_psd(GRID, [zero, zero], RATE, density))
    print(f"edge noise: independent {independent * 1e12:.3f} ps, coherent "
          f"{coherent * 1e12:.3f} ps")
    assert 0.69e-12 < independent < 0.74e-12
    assert coherent / independent == pytest.approx(math.sqrt(2), rel=0.01)


def test_no_common_part_keeps_the_independent_figure():
    first, second = slow_process(1e-12, 2e6), slow_process(0.3e-12, 5e7)
    points = np.geomspace(1e5, 2.4e8, 50)
    plain = edge_noise.interleaved_psd(GRID, [first, second], RATE)
    with_zero = edge_noise.interleaved_psd(GRID, [first, second], RATE, np.zeros(GRID.shape))
    assert with_zero(points) == pytest.approx(plain(points), rel=1e-9)


def test_doubled_common_density_shows():
    density = slow_process(1e-12, 2e6)
    zero = np.zeros(GRID.shape)
    single = loop_jitter(edge_noise.interleaved_psd(GRID, [zero, zero], RATE, density))
    double = loop_jitter(edge_noise.interleaved_psd(GRID, [zero, zero], RATE, 2 * density))
    assert double / single == pytest.approx(math.sqrt(2), rel=1e-3)


def test_white_common_part_matches_independent_kinds():
    # Samples 2 ns apart of a wideband process are independent either way
    white = white_density(200e-15)
    zero = np.zeros(GRID.shape)
    coherent = edge_noise.interleaved_psd(GRID, [zero, zero], RATE, white)
    independent = edge_noise.interleaved_psd(GRID, [white, white], RATE)
    points = np.array([1e6, 1e8, 2e8])
    assert coherent(points) == pytest.approx(independent(points), rel=0.02)
    expected = noise.white_edges("w", noise.REFERENCE, 200e-15, RATE).psd(points)
    assert coherent(points) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("common", [-np.ones(GRID.shape) * 1e-30, np.ones(10) * 1e-30,
                                    np.full(GRID.shape, np.nan)])
def test_bad_common_density_raises(common):
    with pytest.raises(EdgeNoiseError):
        edge_noise.interleaved_psd(GRID, [white_density(1e-13)] * 2, RATE, common)


def test_shared_part_of_unequal_gains():
    print("edge noise: gains 4 and 1 on one noise give 2.5 common and 1.5 apart")
    base = np.full(GRID.shape, 1e-30)
    common, rest = edge_noise.shared(16 * base, base)
    assert common == pytest.approx(6.25 * base, rel=1e-9)
    assert rest == pytest.approx(2.25 * base, rel=1e-9)
    swapped = edge_noise.shared(base, 16 * base)
    assert swapped[0] == pytest.approx(common, rel=1e-9)
    assert swapped[1] == pytest.approx(rest, rel=1e-9)
    # Common and the two rests keep the pair's total power
    assert common + rest == pytest.approx((16 * base + base) / 2, rel=1e-9)
    equal = edge_noise.shared(base, base)
    assert equal[0] == pytest.approx(base) and np.all(equal[1] == 0)


@pytest.mark.parametrize("first, second", [(np.ones(3), np.ones(4)), (-np.ones(3), np.ones(3)),
                                           (np.full(3, np.nan), np.ones(3))])
def test_bad_shared_densities_raise(first, second):
    with pytest.raises(EdgeNoiseError):
        edge_noise.shared(first, second)


def two_paths():
    noises = {"a": stage("a", 1e-18), "b": stage("b", 4e-18), "c": stage("c", 9e-18)}
    rise = Path([("a", 1e11), ("b", 2e11), ("c", 1e11)])
    fall = Path([("a", 1e11), ("b", 1e11), ("c", -2e11)])
    return noises, rise, fall


def test_split_paths_of_known_stages():
    print("edge noise: a common with one slope, b common with two, c crossed both ways")
    noises, rise, fall = two_paths()
    frequency, common, own = edge_noise.split_paths(noises, [rise, fall], ("a", "b"))
    assert np.allclose(frequency, GRID)
    # a: 1e-18 / 1e22 whole; b: gains 1/2e11 and 1/1e11 on 4e-18
    b_common = 4e-18 * ((0.5e-11 + 1e-11) / 2) ** 2
    b_rest = 4e-18 * ((1e-11 - 0.5e-11) / 2) ** 2
    assert common == pytest.approx(np.full(GRID.shape, 1e-40 + b_common), rel=1e-9)
    assert own[0] == pytest.approx(np.full(GRID.shape, 9e-18 / 1e22 + b_rest), rel=1e-9)
    assert own[1] == pytest.approx(np.full(GRID.shape, 9e-18 / 4e22 + b_rest), rel=1e-9)

    # The parts keep each path's whole density in the mean
    whole = (rise.density(noises)[1] + fall.density(noises)[1]) / 2
    assert common + (own[0] + own[1]) / 2 == pytest.approx(whole, rel=1e-9)


@pytest.mark.parametrize("names", [("c",), ("a", "d")])
def test_split_paths_refuses_a_stage_not_common(names):
    noises, rise, fall = two_paths()
    noises["d"] = stage("d", 1e-18)
    fall = Path(fall.steps + [("d", 1e11)])
    with pytest.raises(EdgeNoiseError):
        edge_noise.split_paths(noises, [rise, fall], names)


def test_split_paths_needs_two_paths():
    noises, rise, _ = two_paths()
    with pytest.raises(EdgeNoiseError):
        edge_noise.split_paths(noises, [rise], ("a",))


# Bias part of the corrector's ramps

def write_bias(folder, name, columns, rows=GRID[:5]):
    names = ["frequency", *columns]
    lines = [" ".join(names)]
    for index, frequency in enumerate(rows):
        values = [frequency] + [columns[column][index] for column in columns]
        lines.append(" ".join(f"{value:.10e}" for value in values))
    (folder / f"{name}_bias.txt").write_text("\n".join(lines) + "\n")


def test_bias_density_adds_the_tail_devices(tmp_path):
    print("edge noise: tail devices of 1, 2 and 3 nA/rtHz give 14e-18 A^2/Hz")
    levels = dict(zip(edge_noise.BIAS_DEVICES, (1e-9, 2e-9, 3e-9)))
    write_bias(tmp_path, "ramp_rise", {f"onoise_{device}": np.full(5, level)
                                      for device, level in levels.items()})
    result = spice.Result({}, "", 0.0, tmp_path)
    whole = np.full(5, 20e-18)
    bias = edge_noise.bias_density(result, "ramp_rise", GRID[:5], whole)
    assert bias == pytest.approx(np.full(5, 14e-18), rel=1e-6)


def test_bias_density_refuses_bad_files(tmp_path):
    result = spice.Result({}, "", 0.0, tmp_path)
    whole = np.full(5, 20e-18)
    with pytest.raises((EdgeNoiseError, spice.SimulationError)):
        edge_noise.bias_density(result, "ramp_rise", GRID[:5], whole)

    # A device missing, more noise than the whole, another grid
    devices = edge_noise.BIAS_DEVICES
    write_bias(tmp_path, "ramp_a", {f"onoise_{device}": np.full(5, 1e-9)
                                   for device in devices[:2]})
    write_bias(tmp_path, "ramp_b", {f"onoise_{device}": np.full(5, 5e-9) for device in devices})
    write_bias(tmp_path, "ramp_c", {f"onoise_{device}": np.full(5, 1e-9) for device in devices},
               rows=GRID[1:6])
    for name in ("ramp_a", "ramp_b", "ramp_c"):
        with pytest.raises(EdgeNoiseError):
            edge_noise.bias_density(result, name, GRID[:5], whole)
