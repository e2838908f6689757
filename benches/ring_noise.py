#!/usr/bin/env python3
"""SAHEL ring noise bench"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sahel import blocks, measure, ring_noise, spice  # noqa: E402
from sahel.blocks import figure  # noqa: E402


def main():
    corner = spice.corner_from_environment()
    folder = corner.folder
    print(f"ring noise bench at {corner.name}: {corner.process}, {corner.vdd} V, "
          f"{corner.temp} C", flush=True)
    point = blocks.lock_point(corner, folder)
    figure("lock_band", point.band)
    figure("lock_vctrl_v", point.vctrl)
    figure("lock_vreg_v", point.vreg)
    figure("lock_cpu_s", blocks.cpu_seconds())
    sources = ring_noise.ring_noise(corner, folder, point)
    print("sources: " + ", ".join(source.name for source in sources), flush=True)
    figure("cpu_s", blocks.cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"ring noise bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
