#!/usr/bin/env python3
"""SAHEL output phase noise plot"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from sahel import noise  # noqa: E402

MODEL_RUN = ROOT / "build" / "signoff" / "sahel.sim.model" / "spec" / "model"
SPAN = (1e4, 1e9)


def read_table(path):
    """Frequencies and L(f) by source from the model bench's phase noise table."""
    if not path.is_file():
        raise SystemExit(f"no phase noise table at {path}; run make model")
    with path.open() as handle:
        first = handle.readline()
    if not first.startswith("# frequency_hz "):
        raise SystemExit(f"{path} does not start with the table's header")
    names = first.split()[2:]
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(names) + 1 or data.shape[0] < 2 or noise.TOTAL not in names:
        raise SystemExit(f"{path} is garbled")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def draw(frequencies, levels, corner, output):
    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    for name, values in levels.items():
        if name == noise.TOTAL:
            continue
        axes.semilogx(frequencies, values, linewidth=1.0, label=name.replace("_", " "))
    axes.semilogx(frequencies, levels[noise.TOTAL], color="black", linewidth=1.6, label="total")
    axes.axvspan(noise.BAND[0], noise.BAND[1], color="0.94", zorder=0)
    axes.set_xlim(*SPAN)
    top = float(np.max(levels[noise.TOTAL]))
    axes.set_ylim(top - 90, top + 10)
    axes.set_xlabel("offset from 3.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Output phase noise, estimate from the model, make model CORNER={corner}\n"
                   "device noise of the schematic, BSIM-CMG default flicker", fontsize=8)
    axes.grid(True, which="major", color="0.85", linewidth=0.5)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("folder", nargs="?", type=pathlib.Path,
                        help="a model bench run folder, by default the last make model")
    arguments = parser.parse_args()
    folder = arguments.folder or MODEL_RUN / arguments.corner
    frequencies, levels = read_table(folder / loop.PHASE_NOISE_TABLE)
    draw(frequencies, levels, arguments.corner,
         ROOT / "doc" / f"phase_noise_{arguments.corner}.png")


if __name__ == "__main__":
    main()
