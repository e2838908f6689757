#!/usr/bin/env python3
"""SAHEL ring sensitivity check"""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sahel import blocks, measure, ring_noise, spice  # noqa: E402
from sahel.blocks import figure  # noqa: E402

# Seeds of the injected currents, one run each
SEEDS = (1101, 1102, 1103, 1104)

# A few inverters' worth of thermal noise on n0 (one-sided), which walks the
# edges by about 0.15 ps a cycle, far above the numerical floor and still linear
DENSITY = 1e-22

# Steps of the injected current. Every PWL corner is a breakpoint, and a 2 ps step
# tripled the run's CPU against 5 ps
STEP = 5e-12
START_NS = 3.0
STOP_NS = 75.0

# Lags of the variance fit, in cycles, past the 4 cycles that a shift takes to settle
LAGS = np.arange(6, 31)

# Cycles over which measured and predicted shifts are compared, twice the settling
BLOCK = 8


def injected(corner, folder, point, name, seed):
    """Rising n0 - n4 crossings of the ring with the seeded current on n0 (none without a seed)."""
    source = ring_noise.pwl_source("inject", "n0", START_NS * 1e-9, STEP, current(seed))
    waves = ring_noise.run_ring(corner, folder, point, name, [source], STOP_NS * 1e-9)
    return ring_noise.differential_edges(waves)[0]


def current(seed):
    count = int(round((STOP_NS - START_NS) * 1e-9 / STEP))
    if seed is None:
        return np.zeros(count)
    return ring_noise.white_current(seed, DENSITY, STEP, count)


def compare(isf, period, quiet, trains, start):
    """Edges of the seeded runs against the sensitivity's prediction, and the floor."""
    # Compare each run's edges with what the sensitivity predicts for its own current
    samples = START_NS * 1e-9 + np.arange(current(None).size) * STEP
    measured, predicted = [], []
    for seed, train in zip(SEEDS, trains):
        edges, excess = ring_noise.excess_time(train, quiet, period, start)
        expected = ring_noise.predicted_walk(isf, samples, current(seed) * STEP, train, edges)
        slope, correlation = ring_noise.block_fit(excess, expected, BLOCK)
        figure(f"isf_check_seed{seed}_ratio", slope)
        figure(f"isf_check_seed{seed}_correlation", correlation)
        measured.append(np.diff(excess[::BLOCK]))
        predicted.append(np.diff(expected[::BLOCK]))
    measured = np.concatenate(measured)
    predicted = np.concatenate(predicted)
    figure("isf_check_ratio", np.sum(measured * predicted) / np.sum(predicted ** 2))
    figure("isf_check_correlation", np.corrcoef(measured, predicted)[0, 1])

    # Compare the growth of the variance with the mean rate, and show the floor
    white = ring_noise.white_rate(isf.at(ring_noise.grid(period)),
                                  np.full(ring_noise.GRID, DENSITY)) / 2
    rate = ring_noise.pwl_rate(isf, DENSITY, STEP)
    rates = [ring_noise.walk_rate(train, quiet, period, LAGS, start) for train in trains]
    late = quiet[quiet > start]
    floor = ring_noise.structure_slope(ring_noise.detrended(late), period, LAGS)
    figure("isf_check_pwl_share", rate / white)
    figure("isf_check_period_ps", period * 1e12)
    figure("isf_check_cycles", late.size)
    figure("isf_check_predicted_fs_per_cycle", np.sqrt(rate * period) * 1e15)
    for seed, found in zip(SEEDS, rates):
        figure(f"isf_check_seed{seed}_walk_ratio", found / rate)
    figure("isf_check_walk_ratio", np.mean(rates) / rate)
    figure("isf_check_floor_ratio", floor / rate)


def main():
    corner = spice.corner_from_environment()
    folder = corner.folder
    print(f"ring sensitivity check at {corner.name}: {corner.process}, {corner.vdd} V, "
          f"{corner.temp} C", flush=True)

    # Find the lock point and the sensitivity of n0
    point = blocks.lock_point(corner, folder)
    figure("lock_band", point.band)
    figure("lock_vctrl_v", point.vctrl)
    print("sensitivities from charge kicks", flush=True)
    found, _, period = ring_noise.sensitivities(corner, folder / "ring_noise", point, ("n0",))
    isf = found["n0"]
    figure("isf_n0_rms_ps_per_fc", isf.rms() * 1e-3)
    figure("isf_n0_mean_ps_per_fc", isf.mean() * 1e-3)
    figure("isf_check_cpu_kicks_s", blocks.cpu_seconds())

    # Run the seeded currents and the same ring without them
    print(f"white current of {DENSITY:.3g} A^2/Hz on n0, seeds {SEEDS}", flush=True)
    runs = [("quiet", None)] + [(f"seed{seed}", seed) for seed in SEEDS]
    trains = blocks.side_by_side([(injected, (corner, folder / "isf_check", point, name, seed))
                                  for name, seed in runs])
    start = (START_NS + 1.0) * 1e-9

    compare(isf, period, trains[0], trains[1:], start)
    figure("cpu_s", blocks.cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"ring sensitivity check failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
