"""Noise source type"""

import numpy as np
import pytest
from scipy import integrate

from sahel.noise import OSCILLATOR, REFERENCE, Source, white_edges


def test_white_edges_integrate_to_their_variance():
    print("white edges: 1 ps rms at 500 MHz integrated over 0 to 250 MHz")
    source = white_edges("reference_edges", REFERENCE, 1e-12, 500e6)
    total, _ = integrate.quad(lambda f: float(source.psd(f)), 0, 250e6)
    assert total == pytest.approx(1e-24, rel=1e-6)
    assert float(source.psd(300e6)) == 0.0


def test_white_edges_level_scales_as_sigma_squared():
    low = white_edges("a", REFERENCE, 1e-12, 1e9).psd(np.array([1e6]))
    high = white_edges("a", REFERENCE, 2e-12, 1e9).psd(np.array([1e6]))
    assert high[0] / low[0] == pytest.approx(4.0)


@pytest.mark.parametrize("sigma, rate", [(-1e-12, 1e9), (1e-12, 0.0), (float("nan"), 1e9)])
def test_white_edges_refuse_bad_input(sigma, rate):
    with pytest.raises(ValueError):
        white_edges("a", REFERENCE, sigma, rate)


def test_source_refuses_unknown_place_and_name():
    with pytest.raises(ValueError):
        Source("ring", "supply", lambda f: f)
    with pytest.raises(ValueError):
        Source("ring flicker", OSCILLATOR, lambda f: f)
