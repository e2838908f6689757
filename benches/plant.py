#!/usr/bin/env python3
"""Plant parameters for the logic bench"""

import json
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sahel import blocks, decks, loop_noise, measure, plant, spice  # noqa: E402
from sahel.blocks import figure  # noqa: E402

COMMAND = "python3 benches/plant.py"


def commit():
    """Commit of the worktree, marked when files other than the plant tables differ from it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    try:
        head = git("rev-parse", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no", "--", ".",
                      ":(exclude)benches/logic/plant_*.json")
    except (OSError, subprocess.CalledProcessError) as error:
        raise spice.SimulationError(f"cannot read the commit: {error}") from None
    return head + ("+changes" if changed else "")


def main():
    corner = spice.corner_from_environment()
    folder = corner.folder
    print(f"plant bench at {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C",
          flush=True)

    # Characterise the bands, then the pump beside the regulator's two start-up runs
    print("ring bands", flush=True)
    loads = {}
    table = blocks.ring_table(corner, folder, range(8), None, None, "ring", loads)
    print("pump currents and regulator start-up", flush=True)
    currents, start = blocks.side_by_side([(blocks.pump_table, (corner, folder)),
                                           (blocks.regulator_start, (corner, folder))])
    fits = {band: blocks.ring_fit(frequencies) for band, frequencies in table.items()}
    for gain, (up, dn) in sorted(currents.items()):
        print(f"  gain {gain}: up {up * 1e6:.2f} uA, dn {dn * 1e6:.2f} uA", flush=True)
    figure("start_delay_ns", start.delay * 1e9)
    figure("start_tau_fast_ns", start.tau_fast * 1e9)
    figure("start_tau_slow_us", start.tau_slow * 1e6)
    figure("start_tau_reg_ns", start.tau_reg * 1e9)
    figure("start_wake_share", start.wake)
    figure("start_fit_error_pct", start.fit_error * 100)

    # Measure the rail sensitivity at the 3.0 GHz lock point
    band = blocks.lock_band(fits)
    vctrl = blocks.lock_vctrl(fits[band])
    load = float(np.interp(vctrl, decks.SWEEP_VCTRL, loads[band]))
    vreg = blocks.Regulator(corner, folder, corner.vdd, tag="rail_ldo").level(load)
    step = loop_noise.RAIL_STEP
    low, high = blocks.side_by_side([
        (loop_noise.ring_point, (corner, folder / "rail", band, vctrl, vreg + sign * step,
                                 f"rail_{side}"))
        for side, sign in (("low", -1), ("high", 1))])
    k_reg = loop_noise.rail_sensitivity(low, high)
    figure("rail_low_ghz", low.frequency / 1e9)
    figure("rail_high_ghz", high.frequency / 1e9)
    figure("kreg_ghz_per_v", k_reg / 1e9)
    figure("vreg_settled_v", vreg)

    source = {"generator": f"{COMMAND} (make plant CORNER={corner.name})",
              "corner": corner.name, "commit": commit()}
    parameters = plant.parameters(fits, currents, blocks.passives(corner), k_reg, vreg, start,
                                  source)
    text = json.dumps(parameters, indent=2) + "\n"
    plant.Parameters.from_dict(json.loads(text))
    path = plant.parameter_path(corner.name)
    path.write_text(text)
    (folder / path.name).write_text(text)
    print(f"wrote {path.relative_to(ROOT)}", flush=True)
    for band_code, fit in sorted(fits.items()):
        figure(f"band{band_code}_mid_ghz", fit(decks.LOCK_POINTS[50]) / 1e9)
    figure("cpu_s", blocks.cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"plant bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
