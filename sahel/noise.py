"""Noise sources of the loop model"""

import dataclasses
import math
import typing

import numpy as np

# Where a source enters the loop
REFERENCE = "reference"
OSCILLATOR = "oscillator"
OUTPUT = "output"
PLACES = (REFERENCE, OSCILLATOR, OUTPUT)


@dataclasses.dataclass(frozen=True)
class Source:
    """One noise source as the one-sided PSD of excess time (s^2/Hz) where it enters.

    A reference source is excess time at the detector's input, which the closed loop
    passes as H. An oscillator source is the free-running ring's excess time, which
    the loop passes as 1 - H. An output source is added after the loop.
    """
    name: str
    place: str
    psd: typing.Callable[[np.ndarray], np.ndarray]

    def __post_init__(self):
        if not self.name.isidentifier():
            raise ValueError(f"source name must be an identifier, got {self.name!r}")
        if self.place not in PLACES:
            raise ValueError(f"{self.name}: place must be one of {PLACES}, got {self.place!r}")


def white_edges(name, place, sigma, rate):
    """Source of independent edge errors of sigma seconds rms at rate edges a second.

    Its one-sided PSD is flat at 2 sigma^2 / rate up to rate / 2.
    """
    for label, value in (("sigma", sigma), ("rate", rate)):
        if not math.isfinite(value) or value < 0 or (label == "rate" and value == 0):
            raise ValueError(f"{name}: {label} must be finite and positive, got {value}")
    level = 2 * sigma ** 2 / rate

    def psd(f):
        f = np.asarray(f, dtype=float)
        return np.where(f <= rate / 2, level, 0.0)

    return Source(name, place, psd)
