"""vctrl window comparators under mismatch"""

import pathlib

import numpy as np

from . import mismatch, spice

# Ladder taps as fractions of vreg, 0.43 and 0.22 V at 0.55 V
UPPER_RATIO = 0.43 / 0.55
LOWER_RATIO = 0.22 / 0.55

# Sweep of vctrl about each tap, wide enough for a five-sigma offset
SPAN = 0.06
STEP = 1e-4

# Output levels that prove a comparator switched, as fractions of VDD
LOW_LEVEL = 0.1
HIGH_LEVEL = 0.9

INSTANCE = "Xvc vctrl vc_hi vc_lo vreg vdd 0 vcomp"


class TripError(spice.SimulationError):
    pass


def taps(vreg):
    """Ideal upper and lower thresholds of the ladder at a vreg level."""
    return UPPER_RATIO * vreg, LOWER_RATIO * vreg


def sweeps(vreg):
    """Start and stop of the upper and lower sweeps."""
    upper, lower = taps(vreg)
    return (upper - SPAN, upper + SPAN), (lower - SPAN, lower + SPAN)


def trip_deck(corner, vreg, seed=None):
    """The comparators alone, with vctrl swept up through each tap in turn."""
    if not 0.3 < vreg < corner.vdd:
        raise TripError(f"vreg of {vreg} V is outside 0.3 V to VDD")
    (upper_start, upper_stop), (lower_start, lower_stop) = sweeps(vreg)
    lines = [
        spice.header(corner, "vcomp trip points").rstrip("\n"),
        f".param vsup={corner.vdd}",
        "Vsup vdd 0 {vsup}",
        f"Vreg vreg 0 {vreg:.6f}",
        f"Vin vctrl 0 {taps(vreg)[0]:.6f}",
        INSTANCE,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"dc Vin {upper_start:.6f} {upper_stop:.6f} {STEP:g}",
        "wrdata upper.txt v(vc_hi) v(vc_lo)",
        f"dc Vin {lower_start:.6f} {lower_stop:.6f} {STEP:g}",
        "wrdata lower.txt v(vc_hi) v(vc_lo)",
        ".endc",
        ".end",
    ]
    deck = "\n".join(lines) + "\n"

    # Give the instance a copy of its own, offset or not, so the netlist need not hold vcomp
    if seed is None:
        body = mismatch.subcircuit("vcomp")
        copy = [f".subckt vcomp_nominal {' '.join(body[0].split()[2:])}", *body[1:-1],
                ".ends vcomp_nominal"]
        title, rest = deck.split("\n", 1)
        deck = "\n".join([title, *copy, rest.replace(INSTANCE, INSTANCE + "_nominal")])
    else:
        deck, count = mismatch.vary(deck, seed, ("vcomp",))
        if count == 0:
            raise TripError("no offsets placed in the comparators")
    return deck


def read_sweep(path, start, stop):
    """Sweep and outputs of one DC sweep, which must have reached its stop."""
    waves = spice.read_wrdata(path)
    if "v-sweep" not in waves or "v(vc_hi)" not in waves or "v(vc_lo)" not in waves:
        raise TripError(f"{path} holds {', '.join(waves)}, not the sweep and both outputs")
    sweep = waves["v-sweep"]
    expected = round((stop - start) / STEP) + 1
    if sweep.size < expected or abs(sweep[0] - start) > STEP / 2 \
            or abs(sweep[-1] - stop) > STEP / 2:
        raise TripError(f"{path}: sweep ran from {sweep[0]:.5f} to {sweep[-1]:.5f} V in "
                        f"{sweep.size} points, not {start:.5f} to {stop:.5f} V in {expected}")
    return sweep, waves["v(vc_hi)"], waves["v(vc_lo)"]


def trip_voltage(sweep, output, vdd, rising):
    """The input at which an output crosses VDD/2, rising or falling with the input.

    The output must start at one rail and end at the other, in the stated sense,
    and cross VDD/2 exactly once.
    """
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float)
    if sweep.ndim != 1 or sweep.shape != output.shape or sweep.size < 2:
        raise TripError("sweep and output must be one-dimensional and of one length")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(output))):
        raise TripError("sweep or output holds NaN or infinite values")
    if np.any(np.diff(sweep) <= 0):
        raise TripError("sweep does not rise monotonically")

    # Check both ends of the sweep against the output's sense
    low, high = LOW_LEVEL * vdd, HIGH_LEVEL * vdd
    first, last = (low, high) if rising else (high, low)
    sense = "rising" if rising else "falling"
    if (output[0] > first) if rising else (output[0] < first):
        raise TripError(f"{sense} output starts at {output[0]:.4f} V, not beyond {first:.4f} V")
    if (output[-1] < last) if rising else (output[-1] > last):
        raise TripError(f"{sense} output ends at {output[-1]:.4f} V, not beyond {last:.4f} V")

    # Interpolate the one crossing of the half level
    above = output > vdd / 2
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size != 1:
        raise TripError(f"{sense} output crosses VDD/2 {changes.size} times, not once")
    index = changes[0]
    x0, x1, y0, y1 = sweep[index], sweep[index + 1], output[index], output[index + 1]
    return float(x0 + (vdd / 2 - y0) * (x1 - x0) / (y1 - y0))


def trip_points(corner, folder, vreg, seed=None):
    """Static trip points of both comparators at a vreg level, under one seed's offsets.

    seed None runs without mismatch. Returns a dict in volts: upper_v (vc_hi rises),
    lower_v (vc_lo falls), and the ladder's taps at that vreg, upper_ideal_v and
    lower_ideal_v. Raises TripError when a sweep stops early, an output does not
    reach its level or a trip point is not found.
    """
    name = "vcomp_nominal" if seed is None else f"vcomp_s{seed}"
    folder = pathlib.Path(folder) / name
    deck = trip_deck(corner, vreg, seed)
    result = spice.run(deck, folder, name)
    (upper_start, upper_stop), (lower_start, lower_stop) = sweeps(vreg)
    sweep, high, _ = read_sweep(result.folder / "upper.txt", upper_start, upper_stop)
    upper = trip_voltage(sweep, high, corner.vdd, rising=True)
    sweep, _, low = read_sweep(result.folder / "lower.txt", lower_start, lower_stop)
    lower = trip_voltage(sweep, low, corner.vdd, rising=False)
    upper_ideal, lower_ideal = taps(vreg)
    print(f"  {name}: upper {upper:.5f} V ({(upper - upper_ideal) * 1e3:+.2f} mV), "
          f"lower {lower:.5f} V ({(lower - lower_ideal) * 1e3:+.2f} mV)", flush=True)
    return {"upper_v": upper, "lower_v": lower,
            "upper_ideal_v": upper_ideal, "lower_ideal_v": lower_ideal}
