#!/usr/bin/env python3
"""SAHEL datasheet plots"""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from sahel import decks, judge, spice  # noqa: E402
import loop  # noqa: E402

RUN = ROOT / "build" / "signoff" / "sahel.sim.loop" / "spec" / "loop"
MODEL_RUN = ROOT / "build" / "signoff" / "sahel.sim.model" / "spec" / "model"
BAND_LINE = re.compile(r"^\s+band (\d): ([\d. ]+) GHz")


def tuning_curves(folder, corner, output):
    """Frequency of every band against vctrl, from the model bench's ring table."""
    log = (folder / "command.log").read_text()
    table = {}
    for line in log.splitlines():
        match = BAND_LINE.match(line)
        if match:
            table[int(match.group(1))] = [float(value) for value in match.group(2).split()]
    if len(table) != 8 or any(len(values) != len(decks.SWEEP_VCTRL) for values in table.values()):
        raise SystemExit(f"{folder}/command.log holds no complete ring table")

    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    for band, values in sorted(table.items()):
        axes.plot(decks.SWEEP_VCTRL, values, marker="o", markersize=3, label=f"band {band}")
    axes.axvspan(*decks.WINDOW, color="0.92", zorder=0)
    axes.axhline(2.4, color="0.5", linestyle=":")
    axes.axhline(3.6, color="0.5", linestyle=":")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning, schematic, make model CORNER={corner}", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def lock_transient(folder, corner, output):
    """Phase error and vctrl of the settling run."""
    run = spice.Result(figures={}, log="", seconds=0.0, folder=folder / "settle")
    waves = loop.read_waves(run, "settle.txt")
    level = float(np.median(waves["v(fb)"]))
    times, offsets = judge.comparisons(loop.edges_of(waves, "ref", level),
                                       loop.edges_of(waves, "fb", level))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 4.0), dpi=100, sharex=True)
    top.plot(times * 1e9, offsets * 1e12, ".", markersize=2)
    top.axhspan(-loop.LOCK_WINDOW * 1e12, loop.LOCK_WINDOW * 1e12, color="0.92", zorder=0)
    top.set_ylabel("fb - ref (ps)")
    top.set_title(f"Settling run, behavioural ring and divider, make loop CORNER={corner}",
                  fontsize=9)
    bottom.plot(waves["time"] * 1e9, waves["v(vctrl)"] * 1e3, linewidth=0.6)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=pathlib.Path,
                        help="a loop bench run folder, by default the last make loop")
    parser.add_argument("--model-folder", type=pathlib.Path,
                        help="a model bench run folder, by default the last make model")
    arguments = parser.parse_args()
    folder = arguments.folder or RUN / arguments.corner
    model_folder = arguments.model_folder or MODEL_RUN / arguments.corner
    for where, target in ((folder, "loop"), (model_folder, "model")):
        if not where.is_dir():
            raise SystemExit(f"no {target} run at {where}; run make {target} "
                             f"CORNER={arguments.corner}")
    tuning_curves(model_folder, arguments.corner,
                  ROOT / "doc" / f"tuning_{arguments.corner}.png")
    lock_transient(folder, arguments.corner, ROOT / "doc" / f"lock_{arguments.corner}.png")


if __name__ == "__main__":
    main()
