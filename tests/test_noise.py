"""Noise part of the loop model"""

import math
import pathlib

import numpy as np
import pytest

from sahel import loop_noise, model, noise, spice
from sahel.noise import OSCILLATOR, OUTPUT, REFERENCE, Source

LOOP = model.Loop(icp=27.6e-6, kvco=4.5e9, n=12, r=4e3, c1=25e-12, c2=1.4e-12)
WIDTH = noise.BAND[1] - noise.BAND[0]


def flat(name, place, level):
    return Source(name, place, lambda f: np.full_like(np.asarray(f, dtype=float), level))


def test_white_output_source_integrates_to_level_times_band():
    print("white output source of 1e-30 s^2/Hz over 100 kHz to 125 MHz")
    result = noise.jitter(LOOP, [flat("buffer", OUTPUT, 1e-30)])
    assert result.total ** 2 == pytest.approx(1e-30 * WIDTH, rel=1e-6)
    assert result.by_source["buffer"] == pytest.approx(result.total)


def test_total_is_root_of_summed_squares():
    result = noise.jitter(LOOP, [flat("a", OUTPUT, 1e-30), flat("b", OUTPUT, 3e-30)])
    assert result.total ** 2 == pytest.approx(4e-30 * WIDTH, rel=1e-6)
    assert result.by_source["b"] ** 2 == pytest.approx(3 * result.by_source["a"] ** 2)


def test_figure_of_merit_of_one_picosecond_at_one_milliwatt():
    assert noise.figure_of_merit_db(1e-12, 1e-3) == pytest.approx(-240.0, abs=1e-9)
    assert noise.figure_of_merit_db(2e-12, 1e-3) == pytest.approx(-240.0 + 20 * math.log10(2))
    assert noise.figure_of_merit_db(1e-12, 2e-3) == pytest.approx(-240.0 + 10 * math.log10(2))


def test_shaping_ends():
    print("shaping far from the bandwidth: reference passes low, ring passes high")
    low, high = np.array([1e3]), np.array([1e10])
    assert noise.shaping(LOOP, REFERENCE, low)[0] == pytest.approx(1, abs=1e-4)
    assert noise.shaping(LOOP, REFERENCE, high)[0] < 1e-4
    assert noise.shaping(LOOP, OSCILLATOR, high)[0] == pytest.approx(1, abs=1e-4)
    assert noise.shaping(LOOP, OSCILLATOR, low)[0] < 1e-4
    assert noise.shaping(LOOP, OUTPUT, low)[0] == 1.0


def test_reference_and_oscillator_shapings_add_to_one_in_field():
    f = np.logspace(5, 9, 50)
    h = model.closed_loop(LOOP, f)
    assert np.allclose(noise.shaping(LOOP, REFERENCE, f), np.abs(h) ** 2)
    assert np.allclose(noise.shaping(LOOP, OSCILLATOR, f), np.abs(1 - h) ** 2)


def test_one_source_at_two_places_gives_two_totals():
    reference = noise.jitter(LOOP, [flat("x", REFERENCE, 1e-30)]).total
    oscillator = noise.jitter(LOOP, [flat("x", OSCILLATOR, 1e-30)]).total
    output = noise.jitter(LOOP, [flat("x", OUTPUT, 1e-30)]).total
    assert reference < 0.6 * output
    assert abs(oscillator - output) > 0.02 * output
    assert abs(reference - oscillator) > 0.1 * output


def test_static_time_error_through_pump_gives_model_detector_gain():
    print("a time error dt gives 2 Icp dt / T_ref, the model's Icp / pi per radian")
    dt = 10e-12
    current = dt / noise.pump_time_per_current(LOOP.icp, LOOP.f_ref)
    radians = 2 * math.pi * dt * LOOP.f_ref
    assert current == pytest.approx(LOOP.icp / math.pi * radians, rel=1e-12)
    assert current == pytest.approx(2 * LOOP.icp * dt * LOOP.f_ref, rel=1e-12)

    # The gain inside Loop.gain is the same detector
    kvco_part = 2 * math.pi * LOOP.kvco / (LOOP.n * (LOOP.c1 + LOOP.c2))
    assert LOOP.gain / kvco_part == pytest.approx(LOOP.icp / math.pi)


def test_pump_source_level_and_weighting():
    f = np.array([1e4, 1e9])
    on, off = np.full(2, 4e-23), np.full(2, 1e-30)
    source = noise.pump_source(f, on, off, 0.02, LOOP.icp, LOOP.f_ref)
    expected = (4e-23 * 0.02 + 1e-30 * 0.98) * (1 / (2 * LOOP.icp * LOOP.f_ref)) ** 2
    assert source.place == REFERENCE
    assert source.psd(np.array([1e6]))[0] == pytest.approx(expected, rel=1e-9)


def test_resistor_transfer_at_low_frequency_is_capacitor_share():
    share = LOOP.c1 / (LOOP.c1 + LOOP.c2)
    assert abs(noise.resistor_transfer(LOOP, np.array([1.0]))[0]) == pytest.approx(share, rel=1e-9)
    pole = 1 / (2 * math.pi * LOOP.tau_p)
    assert abs(noise.resistor_transfer(LOOP, np.array([pole]))[0]) == pytest.approx(
        share / math.sqrt(2), rel=1e-9)


def test_resistor_source_level():
    print("4kTR at 300 K on a 1 GHz/V ring, 1 MHz below the filter pole")
    loop = model.Loop(icp=27.6e-6, kvco=1e9, n=12, r=4e3, c1=25e-12, c2=1.4e-12)
    source = noise.resistor_source(loop, 300 - 273.15, 3e9)
    share = loop.c1 / (loop.c1 + loop.c2)
    level = 4 * noise.BOLTZMANN * 300 * 4e3 * share ** 2 / (1 + (2 * math.pi * 1e6 * loop.tau_p) ** 2)
    expected = (1e9 / 3e9) ** 2 * level / (2 * math.pi * 1e6) ** 2
    assert source.place == OSCILLATOR
    assert source.psd(np.array([1e6]))[0] == pytest.approx(expected, rel=1e-9)


def test_rail_gain_ends_and_source():
    assert abs(noise.rail_gain(np.array([1.0]), 3e9, -1e8, 7e5)[0]) == pytest.approx(3e9, rel=1e-5)
    assert abs(noise.rail_gain(np.array([1e11]), 3e9, -1e8, 7e5)[0]) == pytest.approx(1e8, rel=1e-3)
    f = np.logspace(4, 9, 11)
    source = noise.rail_source(f, np.full(11, 1e-16), 3e9, 3e9, 7e5, 3e9)
    expected = 1e-16 / (2 * math.pi * 1e7) ** 2
    assert source.psd(np.array([1e7]))[0] == pytest.approx(expected, rel=1e-6)


def test_phase_noise_of_known_time_density():
    print("S_t of 1e-32 s^2/Hz at 3 GHz is 10 log10((2 pi 3e9)^2 1e-32 / 2)")
    levels = noise.phase_noise_dbc(LOOP, [flat("buffer", OUTPUT, 1e-32)], np.array([1e6]))
    expected = 10 * math.log10((2 * math.pi * 3e9) ** 2 * 1e-32 / 2)
    assert levels["buffer"][0] == pytest.approx(expected, abs=1e-9)
    assert levels["total"][0] == pytest.approx(expected, abs=1e-9)


def test_tabulated_interpolates_on_log_scales_and_refuses_outside():
    source = noise.tabulated("ldo", OSCILLATOR, [1e6, 1e8], [1e-14, 1e-18])
    assert source.psd(np.array([1e7]))[0] == pytest.approx(1e-16, rel=1e-9)
    with pytest.raises(ValueError):
        source.psd(np.array([1e5]))
    with pytest.raises(ValueError):
        noise.tabulated("ldo", OSCILLATOR, [1e8, 1e6], [1e-14, 1e-18])
    with pytest.raises(ValueError):
        noise.tabulated("ldo", OSCILLATOR, [1e6, 1e8], [1e-14, float("nan")])


def test_bad_input_raises():
    with pytest.raises(ValueError):
        noise.jitter(LOOP, [])
    with pytest.raises(ValueError):
        noise.jitter(LOOP, [flat("x", OUTPUT, float("nan"))])
    with pytest.raises(ValueError):
        noise.jitter(LOOP, [flat("x", OUTPUT, -1e-30)])
    with pytest.raises(ValueError):
        noise.jitter(LOOP, [flat("x", OUTPUT, 1e-30), flat("x", REFERENCE, 1e-30)])
    with pytest.raises(ValueError):
        noise.shaping(LOOP, "supply", np.array([1e6]))
    with pytest.raises(ValueError):
        noise.jitter(LOOP, [flat("x", OUTPUT, 1e-30)], band=(125e6, 100e3))
    with pytest.raises(ValueError):
        noise.figure_of_merit_db(float("nan"), 1e-3)
    with pytest.raises(ValueError):
        noise.pump_source([1e4, 1e9], [1e-23] * 2, [1e-30] * 2, 1.5, 27e-6, 250e6)


def test_on_fraction_of_known_pulses():
    print("two 40 ps pulses of UP and DN in 4 ns: 2%")
    t = np.linspace(0, 4e-9, 40001)
    high = ((t > 1e-9) & (t < 1.04e-9)) | ((t > 3e-9) & (t < 3.04e-9))
    level = np.where(high, 0.7, 0.0)
    waves = {"time": t, "v(up)": level, "v(dn)": level}
    assert loop_noise.on_fraction(waves, 0.35, 0, 4e-9) == pytest.approx(0.02, rel=1e-2)

    # UP alone longer than DN: only the overlap counts
    longer = ((t > 1e-9) & (t < 1.1e-9)) | ((t > 3e-9) & (t < 3.1e-9))
    waves = {"time": t, "v(up)": np.where(longer, 0.7, 0.0), "v(dn)": level}
    assert loop_noise.on_fraction(waves, 0.35, 0, 4e-9) == pytest.approx(0.02, rel=1e-2)
    waves = {"time": t, "v(up)": level, "v(dn)": np.where(longer, 0.7, 0.0)}
    assert loop_noise.on_fraction(waves, 0.35, 0, 4e-9) == pytest.approx(0.02, rel=1e-2)


def test_on_fraction_refuses_missing_or_short_waves():
    t = np.linspace(0, 4e-9, 4001)
    level = np.zeros_like(t)
    with pytest.raises(loop_noise.spice.SimulationError):
        loop_noise.on_fraction({"time": t, "v(up)": level}, 0.35, 0, 4e-9)
    with pytest.raises(loop_noise.spice.SimulationError):
        loop_noise.on_fraction({"time": t, "v(up)": level, "v(dn)": level}, 0.35, 0, 4e-9)
    with pytest.raises(loop_noise.spice.SimulationError):
        loop_noise.on_fraction({"time": t, "v(up)": level, "v(dn)": level}, 0.35, 0, 8e-9)


def test_rail_sensitivity_sign_and_size():
    low = loop_noise.RingPoint(2.99e9, 5e-4, 8e-4)
    high = loop_noise.RingPoint(3.01e9, 5e-4, 8e-4)
    assert loop_noise.rail_sensitivity(low, high) == pytest.approx(2e9)
    assert loop_noise.rail_sensitivity(high, low) == pytest.approx(-2e9)


CASES = pathlib.Path(__file__).resolve().parent / "cases"


def spectrum_case(name):
    result = spice.Result(figures={}, log="", seconds=0.0, folder=CASES)
    return loop_noise.read_spectrum(result, name, "case")


def test_read_spectrum_squares_the_density():
    frequencies, psd = spectrum_case("noise_spectrum_good.txt")
    assert frequencies[1] == pytest.approx(1e6)
    assert psd[1] == pytest.approx(1e-22)


@pytest.mark.parametrize("name", ["noise_spectrum_short.txt", "noise_spectrum_garbled.txt",
                                  "noise_spectrum_missing.txt"])
def test_read_spectrum_refuses_bad_files(name):
    with pytest.raises((spice.SimulationError, ValueError)):
        spectrum_case(name)


def test_sources_named_total_or_not_sources_are_refused():
    with pytest.raises(ValueError):
        noise.jitter(LOOP, [flat("total", OUTPUT, 1e-30)])
    with pytest.raises(ValueError):
        noise.jitter(LOOP, [lambda f: f])
