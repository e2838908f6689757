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
SEEDS = {"n0": tuple(range(1101, 1117)), "vhigh": tuple(range(1201, 1217))}

# A few inverters' worth of thermal noise (one-sided), which walks the edges by
# about 0.15 ps a cycle, far above the numerical floor and still linear
DENSITY = 1e-22

# Steps of the injected current. Every PWL corner is a breakpoint, and a 2 ps step
# tripled the run's CPU against 5 ps
STEP = 5e-12
START_NS = 3.0
STOP_NS = 57.0

# Lags of the walk, in cycles. The difference of the two takes out the part of
# each shift that is still settling (about 1.3 ns on either node), and short
# lags keep the seed-to-seed scatter of 160 cycles near 10%
LAGS = np.array([4, 12])

def current(seed):
    count = int(round((STOP_NS - START_NS) * 1e-9 / STEP))
    if seed is None:
        return np.zeros(count)
    return ring_noise.white_current(seed, DENSITY, STEP, count)


def injected(corner, folder, point, name, node, seed):
    """Rising n0 - n4 crossings with the seeded current on one node.

    Every run carries a source on both nodes, zero where nothing is injected,
    so that all runs share their breakpoints with the quiet run.
    """
    sources = [ring_noise.pwl_source(f"inject_{kind}", net, START_NS * 1e-9, STEP,
                                     current(seed if kind == node else None))
               for kind, net in ring_noise.NETS.items()]
    waves = ring_noise.run_ring(corner, folder, point, name, sources, STOP_NS * 1e-9)
    return ring_noise.differential_edges(waves)[0]


def whole(train, period, name):
    """Fail a run whose edges stop short of its end."""
    if train.size < 3 or train[-1] < STOP_NS * 1e-9 - 2 * period:
        raise ring_noise.NoiseError(f"{name}: the edges stop before {STOP_NS} ns")
    return train


def check_node(node, isf, period, quiet, trains):
    """Walk of the seeded runs of one node against the white-noise prediction."""
    start = START_NS * 1e-9
    predicted = ring_noise.white_walk(isf, DENSITY)
    figure(f"isf_check_{node}_predicted_fs_per_cycle", np.sqrt(predicted * period) * 1e15)

    # Measure each seed's walk against the same ring without the current
    samples = start + np.arange(current(None).size) * STEP
    ratios, paths = [], []
    for seed, train in zip(SEEDS[node], trains):
        edges, excess = ring_noise.excess_time(train, quiet, period, start)
        walk = ring_noise.structure_slope(excess, period, LAGS)
        figure(f"isf_check_{node}_seed{seed}_walk_ratio", walk / predicted)
        ratios.append(walk / predicted)

        # Take the walk of the run's own current through the sensitivity as well
        trajectory = ring_noise.predicted_walk(isf, samples, current(seed) * STEP, train,
                                               edges)
        paths.append((walk, ring_noise.structure_slope(trajectory, period, LAGS)))

    # Take the mean over seeds, its range, the floor and the PWL's share
    ratio, low, high = ring_noise.seed_spread(ratios)
    late = quiet[quiet > start]
    floor = ring_noise.structure_slope(ring_noise.detrended(late), period, LAGS) / predicted
    share = ring_noise.pwl_rate(isf, DENSITY, STEP) / predicted
    figure(f"isf_check_{node}_walk_ratio", ratio)
    figure(f"isf_check_{node}_walk_low", low)
    figure(f"isf_check_{node}_walk_high", high)
    figure(f"isf_check_{node}_floor_ratio", floor)
    figure(f"isf_check_{node}_white_share", share)

    # Split the ratio into the ring against its own currents and the draw of the seeds
    walks, trajectories = np.array(paths).T
    figure(f"isf_check_{node}_path_ratio", np.sum(walks) / np.sum(trajectories))
    figure(f"isf_check_{node}_draw_ratio", np.mean(trajectories) / predicted)
    return ring_noise.walk_failures(node, ratio, floor, share)


def main():
    corner = spice.corner_from_environment()
    folder = corner.folder
    print(f"ring sensitivity check at {corner.name}: {corner.process}, {corner.vdd} V, "
          f"{corner.temp} C", flush=True)

    # Find the lock point and the sensitivities of both nodes
    point = blocks.lock_point(corner, folder)
    figure("lock_band", point.band)
    figure("lock_vctrl_v", point.vctrl)
    print("sensitivities from charge kicks", flush=True)
    found, _, period = ring_noise.sensitivities(corner, folder / "ring_noise", point,
                                                tuple(SEEDS))
    for node, isf in found.items():
        figure(f"isf_{node}_rms_ps_per_fc", isf.rms() * 1e-3)
        figure(f"isf_{node}_mean_ps_per_fc", isf.mean() * 1e-3)
    figure("isf_check_period_ps", period * 1e12)
    figure("isf_check_cpu_kicks_s", blocks.cpu_seconds())

    # Run the seeded currents and the same ring without them
    runs = [("quiet", None, None)]
    for node, seeds in SEEDS.items():
        print(f"white current of {DENSITY:.3g} A^2/Hz on {node}, seeds {seeds[0]} to "
              f"{seeds[-1]}", flush=True)
        runs += [(f"{node}_seed{seed}", node, seed) for seed in seeds]
    trains = blocks.side_by_side([(injected, (corner, folder / "isf_check", point, *run))
                                  for run in runs])
    trains = [whole(train, period, run[0]) for train, run in zip(trains, runs)]
    quiet = trains[0]
    figure("isf_check_cycles", np.count_nonzero(quiet > START_NS * 1e-9))

    # Hold each node's walk against the prediction
    failures = []
    first = 1
    for node, seeds in SEEDS.items():
        failures += check_node(node, found[node], period, quiet,
                               trains[first:first + len(seeds)])
        first += len(seeds)
    figure("cpu_s", blocks.cpu_seconds())
    for failure in failures:
        print(f"ring sensitivity check failed: {failure}", file=sys.stderr, flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"ring sensitivity check failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
