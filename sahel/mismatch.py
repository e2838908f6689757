"""Fixed-seed threshold mismatch"""

import math
import pathlib
import re
import zlib

import numpy as np

from . import measure

CIRCUITS = pathlib.Path(__file__).resolve().parents[1] / "circuits"

# Threshold sigma of one fin; a device of N fins gets this over sqrt(N)
SIGMA_ONE_FIN = 15e-3

# Blocks whose devices get offsets, each instance its own
VARIED = ("ring", "obuf", "obuf_dummy", "divbuf", "divbuf_dummy", "dcc")

# Dummies live in the file of the block they copy
FILES = {"obuf_dummy": "obuf", "divbuf_dummy": "divbuf"}

NFIN = re.compile(r"(?<![a-z0-9_])nfin\s*=\s*([0-9]+)(?![0-9.a-z])", re.IGNORECASE)
OFFSET = re.compile(r"(?<![a-z0-9_])delvtrand\s*=", re.IGNORECASE)


class MismatchError(ValueError):
    pass


def sigma(nfin):
    """Threshold sigma in volts of a device of nfin fins."""
    if isinstance(nfin, bool) or not isinstance(nfin, int) or nfin < 1:
        raise MismatchError(f"fin count must be a positive integer, got {nfin!r}")
    return SIGMA_ONE_FIN / math.sqrt(nfin)


def generator(seed, instance):
    """Random numbers of one instance under one seed.

    Each instance draws from its own stream, keyed by the seed and its name, so
    its offsets do not depend on which other instances or seeds were run before.
    """
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise MismatchError(f"seed must be a non-negative integer, got {seed!r}")
    return np.random.default_rng([seed, zlib.crc32(instance.lower().encode())])


def offset_line(line, rng):
    """A FinFET line with a threshold offset drawn for its fin count."""
    body, dollar, comment = line.partition("$")
    words = body.split()
    if not words or words[0][0].lower() != "n":
        raise MismatchError(f"not a FinFET line: {line!r}")
    if OFFSET.search(body):
        raise MismatchError(f"already carries an offset: {line!r}")
    counts = NFIN.findall(body)
    if len(counts) != 1:
        raise MismatchError(f"needs exactly one nfin: {line!r}")
    offset = rng.normal(0.0, sigma(int(counts[0])))

    # Place the offset ahead of the comment, where ngspice would not read it
    text = f"{body.rstrip()} delvtrand={offset:.6e}"
    return f"{text} {dollar}{comment}" if dollar else text


def subcircuit(cell, path=None):
    """Lines of one block's subcircuit, from .subckt to .ends."""
    path = pathlib.Path(path) if path else CIRCUITS / f"{FILES.get(cell, cell)}.sp"
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return lines
    raise MismatchError(f"no complete subcircuit {cell} in {path}")


def offset_subcircuit(lines, cell, name, rng):
    """The subcircuit renamed to name, with an offset on every FinFET."""
    result = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            result.append(line)
            continue
        first = words[0].lower()
        if first == ".subckt":
            result.append(" ".join([words[0], name, *words[2:]]))
        elif first == ".ends":
            result.append(f".ends {name}")
        elif first[0] == "n":
            result.append(offset_line(line, rng))
        elif first[0] in "rc":
            result.append(line)
        else:
            raise MismatchError(f"{cell}: cannot read {line!r}")
    return result


def vary(deck, seed, cells=VARIED, sources=None):
    """A deck whose instances of the given cells each get their own offset copy.

    Every instance line of a varied cell is pointed at a copy named after the
    cell and the instance, and the copies go in after the title line. sources
    maps a cell to the file that holds it, for tests. Returns the deck and the
    number of offsets placed.
    """
    sources = sources or {}
    lines = deck.splitlines()
    copies, count = [], 0
    for index, line in enumerate(lines[1:], start=1):
        words = line.split("$")[0].split()
        if not words or words[0][0].lower() != "x" or words[-1] not in cells:
            continue
        cell, instance = words[-1], words[0].lower()
        name = f"{cell}_{instance}"
        body = subcircuit(cell, sources.get(cell))
        copy = offset_subcircuit(body, cell, name, generator(seed, f"{cell}/{instance}"))
        count += sum(1 for text in copy if OFFSET.search(text.split("$")[0]))
        copies.extend(copy)
        lines[index] = " ".join(words[:-1] + [name])
    if not copies:
        raise MismatchError(f"no instance of {', '.join(cells)} in the deck")
    lines[1:1] = [f"* offsets of seed {seed}", *copies]
    return "\n".join(lines) + "\n", count


# Figures over seeds

def worst_seed(figures, seeds, key, pick):
    """The seed whose figure pick (min or max) chooses; a seed without it is an error."""
    if pick not in (min, max):
        raise MismatchError("pick must be min or max")
    if not seeds:
        raise MismatchError("no seeds")
    values = {}
    for seed in seeds:
        value = figures.get(seed, {}).get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise MismatchError(f"seed {seed} has no {key}")
        values[seed] = float(value)
    return pick(values, key=values.get)


def worst(figures, seeds, key, pick):
    """The worst figure over the seeds."""
    return figures[worst_seed(figures, seeds, key, pick)][key]


def mean_between(t, values, start, stop):
    """Time mean of a waveform from start to stop, which it must cover."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.ndim != 1 or t.shape != values.shape or t.size < 2:
        raise MismatchError("time and values must be one-dimensional and of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(values))):
        raise MismatchError("waveform holds NaN or infinite values")
    if not stop > start or start < t[0] - 1e-15 or stop > t[-1] + 1e-15:
        raise MismatchError(f"waveform spans {t[0]:.4e} to {t[-1]:.4e} s, not {start:.4e} "
                            f"to {stop:.4e} s")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MismatchError(f"fewer than two points from {start:.4e} to {stop:.4e} s")
    return float(np.trapezoid(values[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def window_duty_pct(t, values, level, start, stop):
    """Mean duty of the cycles that start from start to stop."""
    t = np.asarray(t, dtype=float)
    kept = (t >= start) & (t <= stop)
    if np.count_nonzero(kept) < 2:
        raise MismatchError(f"no waveform from {start:.4e} to {stop:.4e} s")
    rise = measure.crossings(t[kept], np.asarray(values)[kept], level, "rise")
    fall = measure.crossings(t[kept], np.asarray(values)[kept], level, "fall")
    return measure.duty_pct(rise, fall)


# Fitted spread over seeds

THREE_SIGMA = 3.0


def fitted(figures, seeds, key):
    """Mean and sample sigma of one figure over the seeds, each of which must hold it."""
    if len(seeds) < 3:
        raise MismatchError(f"a fit over seeds needs at least three, got {len(seeds)}")
    values = []
    for seed in seeds:
        value = figures.get(seed, {}).get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise MismatchError(f"seed {seed} has no {key}")
        values.append(float(value))
    return float(np.mean(values)), float(np.std(values, ddof=1))


def three_sigma_high(figures, seeds, keys):
    """Greatest mean plus three sigma over several figures."""
    fits = [fitted(figures, seeds, key) for key in _keys(keys)]
    return max(mean + THREE_SIGMA * sigma for mean, sigma in fits)


def three_sigma_low(figures, seeds, keys):
    """Least mean less three sigma over several figures."""
    fits = [fitted(figures, seeds, key) for key in _keys(keys)]
    return min(mean - THREE_SIGMA * sigma for mean, sigma in fits)


def three_sigma_abs(figures, seeds, keys):
    """Greatest magnitude of mean plus three sigma over several signed errors."""
    fits = [fitted(figures, seeds, key) for key in _keys(keys)]
    return max(abs(mean) + THREE_SIGMA * sigma for mean, sigma in fits)


def _keys(keys):
    keys = list(keys)
    if not keys:
        raise MismatchError("no figures to fit")
    return keys
