#!/usr/bin/env python3
"""SAHEL edge noise bench"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sahel import blocks, edge_noise, spice  # noqa: E402
from sahel.blocks import figure  # noqa: E402


def main():
    corner = spice.corner_from_environment()
    folder = corner.folder
    print(f"edge noise bench at {corner.name}: {corner.process}, {corner.vdd} V, "
          f"{corner.temp} C", flush=True)

    # Find the 3.0 GHz lock point
    point = blocks.lock_point(corner, folder)
    figure("band", point.band)
    figure("lock_vctrl_v", point.vctrl)
    figure("lock_vreg_v", point.vreg)
    before = blocks.cpu_seconds()

    # Estimate the timing noise of every switching block
    sources = edge_noise.edge_noise(corner, folder, point)
    print("sources: " + ", ".join(f"{source.name} ({source.place})" for source in sources),
          flush=True)
    figure("edge_noise_cpu_s", blocks.cpu_seconds() - before)
    figure("cpu_s", blocks.cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
