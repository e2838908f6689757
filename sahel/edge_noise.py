"""Timing noise of the switching blocks"""

import dataclasses
import math
import re

import numpy as np

from . import blocks, decks, judge, measure, noise, spice
from .blocks import figure

# Integration band of every estimate
F_LOW = 100e3
F_HIGH = 10e12
POINTS_PER_DECADE = 20

# A density must have fallen so far at F_HIGH that a 1/f^2 tail beyond it adds
# less than this share
TAIL_LIMIT = 0.01

# Held point must put the output within this of mid-swing
MID_TOLERANCE = 5e-3

# Sweep steps of the held input when the switching point is searched
COARSE_STEP = 10e-3
FINE_STEP = 0.5e-3

# Samples within this share of the supply around mid-swing set a slope
SLOPE_BAND = 0.1

# The corrector's integrator levels tried above vref, scaled with the supply
VINT_STEPS = (0.020, 0.045, 0.070)
VREF_SHARE = 1.0 / 1.8
REF_CYCLES = 3

# Ring and divider run, with room for two feedback edges of each kind
RING_RUN_NS = 9.0
WARMUP_NS = 2.0

DIVIDE_BY = 12

# Images of a sampled density summed one by one, the rest lumped
FOLDED_IMAGES = 200

NOISE_OPTIONS = (".options method=trap klu=0 sparse itl1=1000 vntol=1e-5 abstol=1e-10 "
                 "gmin=1e-11")


def fins(count):
    return (f"nfin={count} asej={{{count}*fin_area}} adej={{{count}*fin_area}} "
            f"psej={{{count}*fin_edge+end_edge}} pdej={{{count}*fin_edge+end_edge}}")


def input_load(name, node, first, second, flavor):
    """Two inverters in a row on a node, as the input of the block that it drives."""
    text = ""
    for index, (source, count) in enumerate(((node, first), (f"ld1_{name}", second)), start=1):
        drain = f"ld{index}_{name}"
        text += (f"Nld{index}p_{name} {drain} {source} vdd vdd pmos_{flavor} l=20n "
                 f"{fins(count)}\n"
                 f"Nld{index}n_{name} {drain} {source} 0 0 nmos_{flavor} l=20n {fins(count)}\n"
                 f"Cw_{drain} {drain} 0 {{0.15f*wire_scale}}\n")
    return text


# The blocks that a held stage drives near mid-rail are stood in for by their input
# stages. The whole detector, counter or divide-by-2 with an input held there has
# no operating point (latches, and the counter's floating nodes).
def detector_input(name, node):
    return input_load(name, node, 2, 8, "slvt")


def halver_input(name, node):
    return input_load(name, node, 1, 1, "lvt")


def pump_input(name, node):
    """The pump's NAND of the pulse and en, with en high: 3 PMOS and 4 NMOS fins."""
    return (f"Nldp_{name} ld_{name} {node} vdd vdd pmos_lvt l=20n {fins(3)}\n"
            f"Nldn_{name} ld_{name} {node} 0 0 nmos_lvt l=20n {fins(4)}\n"
            f"Cw_ld_{name} ld_{name} 0 {{0.15f*wire_scale}}\n")


def counter_clock(name, node):
    """Gates of the counter's 12 NMOS and 8 PMOS clock fins."""
    return (f"Nclkn_{name} 0 {node} 0 0 nmos_lvt l=20n {fins(12)}\n"
            f"Nclkp_{name} vdd {node} vdd vdd pmos_lvt l=20n {fins(8)}\n")


class EdgeNoiseError(spice.SimulationError):
    pass


# Arithmetic

def integrate_density(frequency, density, low=F_LOW, high=None):
    """Integral of a one-sided density (unit^2/Hz) from low to high, trapezoids in log f.

    The density must cover the band and be finite and not negative. The integrand
    f S(f) is integrated against ln f, which is exact for a 1/f density.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise EdgeNoiseError("a density needs matching one-dimensional frequency and value "
                             "arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise EdgeNoiseError("a density holds NaN or infinite values")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise EdgeNoiseError("density frequencies must be positive and increasing")
    if np.any(density < 0):
        raise EdgeNoiseError("a density is negative")
    high = frequency[-1] if high is None else high
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or high <= low:
        raise EdgeNoiseError(f"density from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does "
                             f"not cover {low:.3g} to {high:.3g} Hz")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    values = np.interp(np.log(grid), np.log(frequency), frequency * density)
    return float(np.trapezoid(values, np.log(grid)))


def tail_share(frequency, density):
    """Share that a 1/f^2 tail beyond the last point would add to the whole integral."""
    total = integrate_density(frequency, density, frequency[0], frequency[-1])
    if total <= 0:
        raise EdgeNoiseError("a density integrates to zero")
    return float(frequency[-1] * density[-1] / total)


def timing_sigma(noise_v2, slope):
    """Edge spread (s rms) from the integrated output noise (V^2) and the slope (V/s)."""
    for label, value in (("noise", noise_v2), ("slope", slope)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EdgeNoiseError(f"{label} must be a finite number, got {value!r}")
    if noise_v2 < 0:
        raise EdgeNoiseError(f"integrated noise must not be negative, got {noise_v2}")
    if slope == 0:
        raise EdgeNoiseError("a slope of zero gives no edge")
    return math.sqrt(noise_v2) / abs(slope)


def root_sum_square(values):
    values = list(values)
    if not values:
        raise EdgeNoiseError("nothing to add")
    for value in values:
        if not math.isfinite(value) or value < 0:
            raise EdgeNoiseError(f"spreads must be finite and not negative, got {value}")
    return math.sqrt(sum(value ** 2 for value in values))


def crossing_slopes(time, values, level, direction, band):
    """Slope (V/s) of every crossing of level in the direction, fitted over the samples
    within band of the level next to it. A rising slope is positive, a falling one
    negative."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    moments = measure.crossings(time, values, level, direction)
    slopes = []
    for moment in moments:
        index = int(np.searchsorted(time, moment))
        low, high = index - 1, index
        while low > 0 and abs(values[low - 1] - level) <= band:
            low -= 1
        while high < time.size - 1 and abs(values[high + 1] - level) <= band:
            high += 1
        span = slice(low, high + 1)
        slope = np.polyfit(time[span], values[span], 1)[0]
        if (slope > 0) != (direction == "rise"):
            raise EdgeNoiseError(f"a {direction} crossing at {moment:.4e} s has a slope of "
                                 f"the other sign")
        slopes.append(slope)
    return moments, np.array(slopes)


def edge_slope(waves, probe, direction, level, band, after=0.0, triggers=None, window=None):
    """Median slope of a waveform's crossings after a time, or of the first crossing that
    follows each trigger within a window."""
    if probe not in waves or "time" not in waves:
        raise EdgeNoiseError(f"no waveform {probe}")
    moments, slopes = crossing_slopes(waves["time"], waves[probe], level, direction, band)
    keep = moments > after
    if triggers is not None:
        keep = np.zeros(moments.size, dtype=bool)
        for trigger in triggers:
            following = np.flatnonzero((moments > trigger) & (moments < trigger + window))
            if following.size and trigger > after:
                keep[following[0]] = True
    if not np.any(keep):
        raise EdgeNoiseError(f"no {direction} edge of {probe} to measure")
    return float(np.median(slopes[keep]))


def fold(frequency, density, rate, grid):
    """One-sided density of a process sampled at rate, on grid points up to rate / 2."""
    log_f, log_s = np.log(frequency), np.log(np.maximum(density, 1e-300))

    def at(points):
        points = np.asarray(points, dtype=float)
        values = np.exp(np.interp(np.log(np.maximum(points, frequency[0])), log_f, log_s))
        return np.where(points <= frequency[-1], values, 0.0)

    count = min(int(frequency[-1] // rate) + 1, FOLDED_IMAGES)
    images = np.arange(1, count + 1)[:, None] * rate
    folded = at(grid) + np.sum(at(images + grid[None, :]), axis=0)
    folded += np.sum(at(images - grid[None, :]), axis=0)

    # Lump the far images, flat over the band because the density hardly changes
    # across one sampling rate there
    start = (count + 0.5) * rate
    if start < frequency[-1]:
        folded += 2 / rate * integrate_density(frequency, density, start, frequency[-1])
    return folded


def interleaved_psd(frequency, densities, rate, common=None):
    """Excess-time PSD of edges at rate whose kinds take turns, from continuous
    densities (s^2/Hz).

    densities holds each kind's own part, which is independent of the other kind's.
    Each is folded at the kind's own rate, so with two kinds their mean lies below a
    quarter of the turns' rate and their difference mirrors above it. common is one
    process that moves every edge of either kind alike, folded once at the full rate.
    Slow noise in common passes at its whole density, where the same density split
    into two independent kinds passes at half of it. White parts come out the same
    either way, at the level of noise.white_edges for the mean square.
    """
    kinds = len(densities)
    if kinds not in (1, 2):
        raise EdgeNoiseError(f"one or two kinds of edge, got {kinds}")
    parts = list(densities) + ([] if common is None else [common])
    for density in parts:
        checked(frequency, density)
    half = rate / 2
    if kinds == 1:
        grid = np.unique(np.concatenate([np.geomspace(F_LOW / 10, half, 300),
                                         np.linspace(F_LOW / 10, half, 300)]))
        table = fold(frequency, densities[0], rate, grid)
    else:
        quarter = rate / 4
        base = np.unique(np.concatenate([np.geomspace(F_LOW / 10, quarter, 300),
                                         np.linspace(F_LOW / 10, quarter, 300)]))
        own = sum(fold(frequency, density, rate / 2, base) for density in densities) / 4
        grid = np.concatenate([base, (half - base)[::-1]])
        table = np.concatenate([own, own[::-1]])
        grid, unique = np.unique(grid, return_index=True)
        table = table[unique]
    if common is not None:
        table = table + fold(frequency, common, rate, grid)

    def psd(f):
        f = np.asarray(f, dtype=float)
        return np.where(f <= half, np.interp(f, grid, table), 0.0)

    return psd


def checked(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or density.shape != frequency.shape or frequency.size < 2:
        raise EdgeNoiseError("a density needs matching one-dimensional frequency and value "
                             "arrays of two points or more")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise EdgeNoiseError("a density is negative or not finite")
    return density


def shared(first, second):
    """Common and remaining parts of one noise that moves both kinds of edge the same way,
    from its density at each kind.

    With gains a and b on the kinds, the common part has the mean gain and each kind
    keeps half the difference. Where the two densities come through transfers of
    different phase, the common part is an upper bound.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or not all(np.all(np.isfinite(density) & (density >= 0))
                                              for density in (first, second)):
        raise EdgeNoiseError("shared noise needs two finite, not negative densities of one "
                             "shape")
    first, second = np.sqrt(first), np.sqrt(second)
    return ((first + second) / 2) ** 2, ((first - second) / 2) ** 2


# Output parsing

CONTRIBUTION = re.compile(r"^\s*onoise_total_(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def parse_noise_log(log, name, keys=("trip_v", "output_v")):
    """Figures, integrated output noise (V^2) and its flicker part from a noise run."""
    figures = spice.parse_figures(log)
    missing = [key for key in (*keys, "onoise_total") if key not in figures]
    if missing:
        raise EdgeNoiseError(f"{name}: the run printed no {', '.join(missing)}")
    flicker = 0.0
    sources = 0
    for line in log.splitlines():
        match = CONTRIBUTION.match(line)
        if match:
            sources += 1
            if match.group(1).endswith("_1overf"):
                flicker += float(match.group(2)) ** 2
    if sources == 0:
        raise EdgeNoiseError(f"{name}: the run printed no noise contributions")
    total = figures["onoise_total"]
    if not math.isfinite(total) or total <= 0:
        raise EdgeNoiseError(f"{name}: integrated noise {total} is not positive")
    return figures, total ** 2, flicker


def read_spectrum(result, name):
    waves = result.waveform(f"{name}.txt")
    if "frequency" not in waves or "onoise_spectrum" not in waves:
        raise EdgeNoiseError(f"{name}: no noise spectrum")
    return waves["frequency"], waves["onoise_spectrum"] ** 2


# Held stages

@dataclasses.dataclass(frozen=True)
class Stage:
    name: str
    context: str
    held: str
    output: str
    fixed: tuple = ()
    divider: bool = False


@dataclasses.dataclass
class StageNoise:
    name: str
    trip: float
    noise_v2: float
    flicker_v2: float
    frequency: np.ndarray
    density: np.ndarray


def noise_header(corner, title, divider=False):
    options = NOISE_OPTIONS + (" rshunt=1e10" if divider else "")
    return (f"{title}\n.include {corner.header}\n.include {corner.netlist}\n{options}\n"
            "Vsup vdd 0 {vdd}\nVmid vmid 0 {vdd/2}\n")


def stage_deck(corner, stage):
    vdd = corner.vdd
    deck = noise_header(corner, f"held stage {stage.name}", stage.divider)
    deck += stage.context
    deck += f"Vheld {stage.held} 0 dc {vdd / 2:.6f} ac 1\n"
    for index, (net, level) in enumerate(stage.fixed):
        if isinstance(level, str):
            deck += f"Efixed{index} {net} 0 {level}\n"
        else:
            deck += f"Vfixed{index} {net} 0 {level * vdd:.6f}\n"
    deck += (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
             "option numdgt=10\n"
             f"dc Vheld 0 {vdd:.4f} {COARSE_STEP}\n"
             f"meas dc coarse when v({stage.output})={vdd / 2:.6f}\n"
             f"let low = coarse - {COARSE_STEP}\nlet high = coarse + {COARSE_STEP}\n"
             "set low = $&low\nset high = $&high\n"
             f"dc Vheld $low $high {FINE_STEP}\n"
             f"meas dc trip when v({stage.output})={vdd / 2:.6f}\n"
             'echo "trip_v = $&trip"\n'
             "let level = trip\nset level = $&level\n"
             # The noise analysis runs at the source's own value. A one-point sweep
             # there converges where a plain op did not, and the noise starts from it.
             "alter Vheld dc = $level\n"
             "let held = @Vheld[dc]\n"
             'echo "held_v = $&held"\n'
             "dc Vheld $level $level 1\n"
             f"let level_out = v({stage.output})\n"
             'echo "output_v = $&level_out"\n'
             f"noise v({stage.output}) Vheld dec {POINTS_PER_DECADE} {F_LOW:g} {F_HIGH:g} 1\n"
             "print all\n"
             "setplot previous\n"
             f"wrdata {stage.name}.txt onoise_spectrum\n"
             ".endc\n.end\n")
    return deck


def held_stage(corner, folder, stage):
    """Output noise of one stage held at its switching point."""
    result = spice.run(stage_deck(corner, stage), folder / stage.name, stage.name)
    figures, noise_v2, flicker_v2 = parse_noise_log(result.log, stage.name,
                                                    ("trip_v", "held_v", "output_v"))
    trip, level = figures["trip_v"], figures["output_v"]
    if abs(figures["held_v"] - trip) > 1e-6:
        raise EdgeNoiseError(f"{stage.name}: noise taken at {figures['held_v']:.6f} V, "
                             f"not at the switching level {trip:.6f} V")
    if abs(level - corner.vdd / 2) > MID_TOLERANCE:
        raise EdgeNoiseError(f"{stage.name}: held output at {level:.4f} V, not mid-swing")
    frequency, density = read_spectrum(result, stage.name)
    share = tail_share(frequency, density)
    if share > TAIL_LIMIT:
        raise EdgeNoiseError(f"{stage.name}: {share:.1%} of the noise lies beyond "
                             f"{F_HIGH:.3g} Hz")
    integral = integrate_density(frequency, density)
    return StageNoise(stage.name, trip, integral, flicker_v2 * integral / noise_v2,
                      frequency, density)


def held_stages(corner, folder, stages):
    results = blocks.side_by_side([(held_stage, (corner, folder, stage)) for stage in stages])
    return {stage.name: result for stage, result in zip(stages, results)}


# Paths

@dataclasses.dataclass
class Path:
    """One kind of edge through a chain of held stages, with each stage's slope."""
    steps: list

    def density(self, noises):
        first = noises[self.steps[0][0]].frequency
        total = np.zeros_like(first)
        for name, slope in self.steps:
            stage = noises[name]
            if stage.frequency.shape != first.shape or not np.allclose(stage.frequency, first):
                raise EdgeNoiseError(f"{name}: noise on another frequency grid")
            total = total + stage.density / slope ** 2
        return first, total

    def sigma(self, noises):
        return root_sum_square(timing_sigma(noises[name].noise_v2, slope)
                               for name, slope in self.steps)

    def flicker_share(self, noises):
        total = sum(noises[name].noise_v2 / slope ** 2 for name, slope in self.steps)
        flicker = sum(noises[name].flicker_v2 / slope ** 2 for name, slope in self.steps)
        return flicker / total


def split_paths(noises, paths, names):
    """Common density and each kind's own density of the two kinds' paths.

    names are the stages that both kinds cross in the same direction, whose noise
    moves both edges the same way. Every other stage stays with its own kind.
    """
    if len(paths) != 2:
        raise EdgeNoiseError(f"two paths to split, got {len(paths)}")
    slopes = [dict(path.steps) for path in paths]
    for name in names:
        if not all(name in each for each in slopes):
            raise EdgeNoiseError(f"{name}: not on both paths")
        if (slopes[0][name] > 0) != (slopes[1][name] > 0):
            raise EdgeNoiseError(f"{name}: the two kinds cross it in opposite directions")
    frequency, _ = paths[0].density(noises)
    common = np.zeros_like(frequency)
    own = []
    for path in paths:
        rest = [(name, slope) for name, slope in path.steps if name not in names]
        own.append(Path(rest).density(noises)[1] if rest else np.zeros_like(frequency))
    for name in names:
        density = noises[name].density
        if density.shape != frequency.shape or not np.allclose(noises[name].frequency, frequency):
            raise EdgeNoiseError(f"{name}: noise on another frequency grid")
        part, rest = shared(density / slopes[0][name] ** 2, density / slopes[1][name] ** 2)
        common = common + part
        own = [density_own + rest for density_own in own]
    return frequency, common, own


def print_stages(prefix, noises, slopes):
    for name, noise_stage in noises.items():
        figure(f"{prefix}_{name}_trip_v", noise_stage.trip)
        figure(f"{prefix}_{name}_vn_mv", math.sqrt(noise_stage.noise_v2) * 1e3)
        figure(f"{prefix}_{name}_flicker_pct", 100 * noise_stage.flicker_v2 / noise_stage.noise_v2)
    for key, slope in slopes.items():
        figure(f"{prefix}_{key}_slope_v_per_ps", slope * 1e-12)


def edge_figures(name, paths, noises, kinds):
    sigmas = [path.sigma(noises) for path in paths]
    for kind, sigma in zip(kinds, sigmas):
        figure(f"edge_{name}_{kind}_fs", sigma * 1e15)
    shares = [path.flicker_share(noises) for path in paths]
    figure(f"edge_{name}_flicker_pct", 100 * max(shares))
    return sigmas


# Corrector

def corrector_context(prefix, vint, ref_level=None, load=True):
    text = f"Vint{prefix} vint{prefix} 0 {vint:.6f}\n"
    if ref_level is not None:
        text += f"Vin{prefix} ref_in{prefix} 0 dc {ref_level:.6f} ac 1\n"
    text += f"Xdcc{prefix} ref_in{prefix} vdd ref{prefix} vint{prefix} vdd 0 dcc\n"
    if load:
        text += detector_input(f"dcc{prefix}", f"ref{prefix}")
    return text


def corrector_levels(corner):
    vref = VREF_SHARE * corner.vdd
    return [vref + step * corner.vdd / 0.7 for step in VINT_STEPS]


def corrector_run(corner, folder):
    """The corrector on the loop bench's 45% reference with its integrator held at three
    levels: output duty, ramp times and the slopes of its inverters."""
    levels = corrector_levels(corner)
    period, ramp = judge.REF_PERIOD, judge.REF_RAMP
    width = judge.REF_DUTY * period - ramp
    deck = spice.header(corner, "corrector at held integrator levels")
    deck += "Vsup vdd 0 {vdd}\n"
    deck += f"Vref refsrc 0 PULSE(0 {{vdd}} 1n {ramp:g} {ramp:g} {width:g} {period:g})\n"
    for index, level in enumerate(levels):
        deck += f"Rref{index} refsrc ref_in{index} 100\n"
        deck += corrector_context(index, level)
    stop = 1e-9 + REF_CYCLES * period
    deck += f".tran 2p {stop:g} 0 2p\n"
    waves = ["v(refsrc)"]
    for index in range(len(levels)):
        waves += [f"v(ref_in{index})", f"v(xdcc{index}.a1)", f"v(xdcc{index}.a2)",
                  f"v(xdcc{index}.a3)", f"v(ref{index})"]
    deck += spice.control([], waves=waves, wave_file="corrector.txt")
    result = spice.run(deck, folder / "corrector", "corrector", stop_time=stop)
    return levels, result.waveform("corrector.txt")


def corrector_edges(corner, levels, waves):
    """Integrator level for 50% duty, and ramp times and slopes there."""
    vh = corner.vdd / 2
    band = SLOPE_BAND * corner.vdd
    after = waves["time"][-1] - 2 * judge.REF_PERIOD - 0.2e-9
    duties, rows = [], []
    for index in range(len(levels)):
        time = waves["time"]
        rise = measure.crossings(time, waves[f"v(ref{index})"], vh, "rise")
        fall = measure.crossings(time, waves[f"v(ref{index})"], vh, "fall")
        rise = rise[rise > after]
        if rise.size < 2:
            raise EdgeNoiseError("the corrector run holds too few cycles")
        falls = fall[(fall > rise[0]) & (fall < rise[1])]
        if falls.size != 1:
            raise EdgeNoiseError("the corrector's output has no single falling edge a cycle")
        duties.append(100 * (falls[0] - rise[0]) / (rise[1] - rise[0]))
        inputs = {kind: measure.crossings(time, waves[f"v(ref_in{index})"], vh, kind)
                  for kind in ("rise", "fall")}
        ramps = {kind: measure.crossings(time, waves[f"v(xdcc{index}.a1)"], vh, other)
                 for kind, other in (("rise", "fall"), ("fall", "rise"))}
        row = {}
        for kind in ("rise", "fall"):
            start = inputs[kind][inputs[kind] > after]
            if start.size == 0:
                raise EdgeNoiseError(f"no {kind} edge of the corrector's input")
            ends = ramps[kind][ramps[kind] > start[0]]
            if ends.size == 0:
                raise EdgeNoiseError(f"no ramp after the {kind} edge of the corrector's input")
            row[f"ramp_{kind}"] = ends[0] - start[0]
        # The ref rise follows a falling a1, so a2 rises, a3 falls and ref rises
        for kind, sense in (("rise", 1), ("fall", -1)):
            for node, polarity in (("a2", 1), ("a3", -1), ("ref", 1)):
                direction = "rise" if sense * polarity > 0 else "fall"
                probe = f"v(xdcc{index}.{node})" if node != "ref" else f"v(ref{index})"
                row[f"{node}_{kind}"] = edge_slope(waves, probe, direction, vh, band, after)
        rows.append(row)
    duties = np.array(duties)
    order = np.argsort(duties)
    if not duties[order][0] <= 50 <= duties[order][-1]:
        raise EdgeNoiseError("the held integrator levels do not bracket 50% duty: "
                             + ", ".join(f"{duty:.2f}%" for duty in duties))
    vint = float(np.interp(50, duties[order], np.array(levels)[order]))
    values = {key: float(np.interp(vint, levels, [row[key] for row in rows]))
              for key in rows[0]}
    return vint, duties, values


# The tail reference feeds both starve mirrors, so its noise moves both ramps the same
# way. The pair and vref split the tail and move the ramps in opposite directions,
# and each diode feeds one ramp; those stay with their own edge.
BIAS_DEVICES = ("r.xdcc.rbias", "n.xdcc.nbias", "n.xdcc.natail")


def ramp_deck(corner, kind, vint):
    level = corner.vdd if kind == "rise" else 0.0
    deck = noise_header(corner, f"held ramp of the corrector, {kind} edge")
    deck += corrector_context("", vint, level, load=False)
    deck += "Vhold xdcc.a1 0 {vdd/2}\nHsense sense 0 Vhold 1\n"
    deck += (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
             "option numdgt=10\nop\n"
             'let current = i(Vhold)\necho "hold_a = $&current"\n'
             f"noise v(sense) Vin dec {POINTS_PER_DECADE} {F_LOW:g} {F_HIGH:g} 1\n"
             "print all\nsetplot previous\n"
             f"wrdata ramp_{kind}.txt onoise_spectrum\n"
             f"wrdata ramp_{kind}_bias.txt "
             + " ".join(f"onoise_{device}" for device in BIAS_DEVICES) + "\n.endc\n.end\n")
    return deck


def bias_density(result, name, frequency, density):
    """Part of a held ramp's output density (unit^2/Hz) from the tail reference's devices."""
    waves = result.waveform(f"{name}_bias.txt")
    missing = [device for device in BIAS_DEVICES if f"onoise_{device}" not in waves]
    if missing or "frequency" not in waves:
        raise EdgeNoiseError(f"{name}: no bias noise of {', '.join(missing) or 'frequency'}")
    if waves["frequency"].shape != frequency.shape or not np.allclose(waves["frequency"],
                                                                      frequency):
        raise EdgeNoiseError(f"{name}: bias noise on another frequency grid")
    bias = sum(waves[f"onoise_{device}"] ** 2 for device in BIAS_DEVICES)
    if not np.all(np.isfinite(bias)) or np.any(bias > density * (1 + 1e-6)):
        raise EdgeNoiseError(f"{name}: bias noise is not a part of the whole")
    return bias


def held_ramp(corner, folder, kind, vint, ramp_time):
    """Edge spread of one held ramp: the current noise in the holding source, weighted by
    the ramp window, over the held current."""
    name = f"ramp_{kind}"
    result = spice.run(ramp_deck(corner, kind, vint), folder / name, name)
    figures, _, flicker_v2 = parse_noise_log(result.log, name, ("hold_a",))
    current = figures["hold_a"]
    # The ramp current flows out of the holding source on the rise and into it on the fall
    if (current if kind == "rise" else -current) > -1e-6:
        raise EdgeNoiseError(f"{name}: held current {current:.3e} A flows the wrong way")
    if ramp_time <= 0:
        raise EdgeNoiseError(f"{name}: ramp time {ramp_time:.3e} s is not positive")
    frequency, density = read_spectrum(result, name)
    bias = bias_density(result, name, frequency, density)
    window = (np.sin(np.pi * frequency * ramp_time) / (np.pi * frequency)) ** 2
    time_density = density * window / current ** 2
    # Flicker lies far below 1 / ramp_time, where the window is flat at ramp_time^2
    flicker = flicker_v2 * ramp_time ** 2 / current ** 2
    return abs(current), frequency, time_density, flicker, bias * window / current ** 2


def corrector(corner, folder):
    levels, waves = corrector_run(corner, folder)
    vint, duties, values = corrector_edges(corner, levels, waves)
    for level, duty in zip(levels, duties):
        print(f"  corrector: vint {level:.4f} V gives {duty:.3f}% duty", flush=True)
    figure("edge_corrector_vint_v", vint)

    # Hold the ramps and the inverters behind them
    ramps = blocks.side_by_side([(held_ramp, (corner, folder, kind, vint, values[f"ramp_{kind}"]))
                                 for kind in ("rise", "fall")])
    stages = []
    for held, output in (("a1", "a2"), ("a2", "a3"), ("a3", "ref")):
        net = "ref" if output == "ref" else f"xdcc.{output}"
        stages.append(Stage(f"dcc_{output}", corrector_context("", vint, corner.vdd),
                            f"xdcc.{held}", net))
    noises = held_stages(corner, folder, stages)

    densities, sigmas, flickers, biases = [], [], [], []
    for (current, frequency, time_density, flicker, bias), kind in zip(ramps,
                                                                        ("rise", "fall")):
        ramp_v2 = integrate_density(frequency, time_density)
        figure(f"edge_corrector_ramp_{kind}_ps", values[f"ramp_{kind}"] * 1e12)
        figure(f"edge_corrector_ramp_current_{kind}_ua", current * 1e6)
        figure(f"edge_corrector_ramp_{kind}_fs", math.sqrt(ramp_v2) * 1e15)
        path = Path([(f"dcc_{node}", values[f"{node}_{kind}"]) for node in ("a2", "a3", "ref")])
        grid, inverters = path.density(noises)
        if not np.allclose(grid, frequency):
            raise EdgeNoiseError("ramp and inverter noise on other frequency grids")
        figure(f"edge_corrector_inverters_{kind}_fs", path.sigma(noises) * 1e15)
        sigma = root_sum_square([math.sqrt(ramp_v2), path.sigma(noises)])
        figure(f"edge_corrector_{kind}_fs", sigma * 1e15)
        figure(f"edge_corrector_bias_{kind}_fs",
               math.sqrt(integrate_density(frequency, bias)) * 1e15)
        densities.append(time_density - bias + inverters)
        biases.append(bias)
        sigmas.append(sigma)
        inverter_v2 = path.sigma(noises) ** 2
        flickers.append((flicker + path.flicker_share(noises) * inverter_v2) / sigma ** 2)
    print_stages("edge_corrector", noises,
                 {f"{node}_{kind}": values[f"{node}_{kind}"]
                  for node in ("a2", "a3", "ref") for kind in ("rise", "fall")})
    figure("edge_corrector_flicker_pct", 100 * max(flickers))
    figure("edge_corrector_fs", math.sqrt(np.mean(np.square(sigmas))) * 1e15)

    # Fold the tail's part once for both edges
    common, rest = shared(*biases)
    figure("edge_corrector_common_fs", math.sqrt(integrate_density(frequency, common)) * 1e15)
    densities = [np.maximum(density, 0.0) + rest for density in densities]
    psd = interleaved_psd(frequency, densities, 2 * decks.F_REF, common)
    ref_slopes = {kind: values[f"ref_{kind}"] for kind in ("rise", "fall")}
    return noise.Source("corrector", noise.REFERENCE, psd), ref_slopes


# Ring, dividers and output buffer under real edges

DIVIDER_PROBES = ("v(xob4.x)", "v(xob4.n1)", "v(xob4.n2)", "v(clk0)", "v(xdb0.a)",
                  "v(xdb0.b)", "v(xdb0.c)", "v(dclk)", "v(xdiv.q4)",
                  "v(xdiv.outb)", "v(d57)", "v(xd2.ckb)", "v(xd2.ck)", "v(xd2.s1)", "v(fb)")


def select_sources(prefix=""):
    s0, s1 = decks.DIVIDER_SELECT[DIVIDE_BY]
    return (f"Vs0{prefix} s0{prefix} 0 {'{vdd}' if s0 else 0}\n"
            f"Vs1{prefix} s1{prefix} 0 {'{vdd}' if s1 else 0}\n")


def ring_run(corner, folder, point):
    """The ring at the lock point with its loads, the counter, the divide-by-2 and the
    detector's feedback input."""
    name = "edge_ring"
    deck, stop = decks.oscillator(corner, point.band, [point.vctrl], RING_RUN_NS,
                                  corner.vdd, start_ns=0.0, title="ring and divider edges",
                                  wave_file=f"{name}.txt", extra_waves=DIVIDER_PROBES,
                                  vreg=point.vreg, max_step_ps=2.0)
    extra = select_sources()
    extra += "Xdiv dclk s0 s1 d57 vdd 0 div57\nXd2 d57 fb fbb vdd 0 div2\n"
    extra += "Vref0 ref0 0 0\nXpfd ref0 fb up upb dn dnb vdd 0 pfd\n"
    extra += decks.divider_ic("xdiv") + ".ic v(xpfd.ref_q)=0 v(xpfd.fb_q)=0\n"
    deck = deck.replace("\n.tran ", "\n" + extra + ".tran ", 1)
    result = spice.run(deck, folder / name, name, stop_time=stop, nudge=point.vctrl,
                       transient_op=True)
    return result.waveform(f"{name}.txt")


def rise_time(waves, probe, direction, vdd, after):
    """Mean 20 to 80% time of a waveform's edges after a time."""
    time, values = waves["time"], waves[probe]
    low = measure.crossings(time, values, 0.2 * vdd, direction)
    high = measure.crossings(time, values, 0.8 * vdd, direction)
    first, second = (low, high) if direction == "rise" else (high, low)
    spans = []
    for moment in first[first > after]:
        later = second[second > moment]
        if later.size:
            spans.append(later[0] - moment)
    if not spans:
        raise EdgeNoiseError(f"no {direction} edge of {probe}")
    return float(np.mean(spans))


# Output buffer

def buffers(corner, folder, waves):
    vh, band = corner.vdd / 2, SLOPE_BAND * corner.vdd
    context = "Vring ring 0 0\nXob ring clk vdd 0 obuf\n" + decks.SAMPLER.format(
        name="ob", node="clk")
    stages = [Stage("ob_n1", context, "xob.x", "xob.n1"),
              Stage("ob_n2", context, "xob.n1", "xob.n2"),
              Stage("ob_out", context, "xob.n2", "clk")]
    noises = held_stages(corner, folder, stages)
    after = WARMUP_NS * 1e-9
    slopes = {}
    for stage, probe in zip(stages, ("v(xob4.n1)", "v(xob4.n2)", "v(clk0)")):
        for direction in ("rise", "fall"):
            slopes[f"{stage.name}_{direction}"] = edge_slope(waves, probe, direction, vh, band,
                                                             after)
    # A rising clk follows a rising n1 and a falling n2
    paths = {}
    for kind, other in (("rise", "fall"), ("fall", "rise")):
        paths[kind] = Path([("ob_n1", slopes[f"ob_n1_{kind}"]),
                            ("ob_n2", slopes[f"ob_n2_{other}"]),
                            ("ob_out", slopes[f"ob_out_{kind}"])])
    print_stages("edge_buffers", noises, slopes)
    sigmas = edge_figures("buffers", list(paths.values()), noises, paths.keys())
    worst = int(np.argmax(sigmas))
    kind = list(paths)[worst]
    figure("edge_buffers_fs", sigmas[worst] * 1e15)
    frequency, density = paths[kind].density(noises)
    return noise.Source("buffers", noise.OUTPUT,
                        interleaved_psd(frequency, [density], blocks.F_TARGET))


# Divider path

def divider(corner, folder, waves):
    vh, band = corner.vdd / 2, SLOPE_BAND * corner.vdd
    buffer = "Vring ring 0 0\nXdb ring dclk vdd 0 divbuf\n" + counter_clock("div", "dclk")
    counter = (select_sources() + "Xdiv dclk s0 s1 d57 vdd 0 div57\n"
               + halver_input("d2", "d57"))
    halver = "Xd2 d57 fb fbb vdd 0 div2\n" + detector_input("fb", "fb")
    latches = (("xd2.m1", 1.0), ("xd2.s1", 1.0))
    stages = [
        Stage("db_b", buffer, "xdb.a", "xdb.b", divider=True),
        Stage("db_c", buffer, "xdb.b", "xdb.c", divider=True),
        Stage("db_out", buffer, "xdb.c", "dclk", divider=True),
        Stage("cnt_q4", counter, "xdiv.b4", "xdiv.q4", (("dclk", 1.0),), divider=True),
        Stage("cnt_outb", counter, "xdiv.q4", "xdiv.outb", (("dclk", 1.0),), divider=True),
        Stage("cnt_out", counter, "xdiv.outb", "d57", (("dclk", 1.0),), divider=True),
        # The latches are held as before a rising input, because with the clocks near
        # mid-rail their loop had no operating point at ff
        Stage("d2_ckb", halver, "d57", "xd2.ckb", latches, divider=True),
        Stage("d2_ck", halver, "xd2.ckb", "xd2.ck", (("d57", 1.0),) + latches, divider=True),
        # The slave's pass gates switch with ck rising and ckb falling together
        Stage("d2_s1_fall", halver, "xd2.ck", "xd2.s1",
              (("d57", 1.0), ("xd2.ckb", "vdd xd2.ck 1"), ("xd2.m2", 0.0), ("xd2.s3", 1.0)),
              divider=True),
        Stage("d2_s1_rise", halver, "xd2.ck", "xd2.s1",
              (("d57", 1.0), ("xd2.ckb", "vdd xd2.ck 1"), ("xd2.m2", 1.0), ("xd2.s3", 0.0)),
              divider=True),
        Stage("d2_fb", halver, "xd2.s1", "fb", (("d57", 1.0),), divider=True),
    ]
    noises = held_stages(corner, folder, stages)
    after = WARMUP_NS * 1e-9
    probes = {"db_b": ("v(xdb0.b)", "rise"), "db_c": ("v(xdb0.c)", "fall"),
              "db_out": ("v(dclk)", "rise"),
              "cnt_q4": ("v(xdiv.q4)", "rise"), "cnt_outb": ("v(xdiv.outb)", "fall"),
              "cnt_out": ("v(d57)", "rise"), "d2_ckb": ("v(xd2.ckb)", "fall"),
              "d2_ck": ("v(xd2.ck)", "rise"), "d2_s1_fall": ("v(xd2.s1)", "fall"),
              "d2_s1_rise": ("v(xd2.s1)", "rise")}
    slopes = {name: edge_slope(waves, probe, direction, vh, band, after)
              for name, (probe, direction) in probes.items()}
    slopes["d2_fb_rise"] = edge_slope(waves, "v(fb)", "rise", vh, band, after)
    slopes["d2_fb_fall"] = edge_slope(waves, "v(fb)", "fall", vh, band, after)
    # Every feedback edge starts from a rising d57, so these stages are common to both
    names = ("db_b", "db_c", "db_out", "cnt_q4", "cnt_outb", "cnt_out", "d2_ckb", "d2_ck")
    common = [(name, slopes[name]) for name in names]
    paths = [Path(common + [("d2_s1_fall", slopes["d2_s1_fall"]),
                            ("d2_fb", slopes["d2_fb_rise"])]),
             Path(common + [("d2_s1_rise", slopes["d2_s1_rise"]),
                            ("d2_fb", slopes["d2_fb_fall"])])]
    print_stages("edge_divider", noises, slopes)
    sigmas = edge_figures("divider", paths, noises, ("rise", "fall"))
    figure("edge_divider_fs", math.sqrt(np.mean(np.square(sigmas))) * 1e15)
    frequency, common_density, own = split_paths(noises, paths, names)
    figure("edge_divider_common_fs", math.sqrt(integrate_density(frequency, common_density))
           * 1e15)
    return noise.Source("divider", noise.REFERENCE,
                        interleaved_psd(frequency, own, 2 * decks.F_REF, common_density))


# Detector

def detector_context():
    text = "Xpfd ref fb up upb dn dnb vdd 0 pfd\n"
    for node in ("up", "upb", "dn", "dnb"):
        text += pump_input(node, node)
    return text


def detector_stages(side):
    other = "fb" if side == "ref" else "ref"
    out = "up" if side == "ref" else "dn"
    context = detector_context()
    p = f"xpfd.{side}"
    quiet = ((f"xpfd.{other}_q", 0.0), (other, 0.0))
    settled = quiet + ((side, 1.0),)
    return [
        Stage(f"{side}_d1", context, side, f"{p}_d1", quiet),
        Stage(f"{side}_d2", context, f"{p}_d1", f"{p}_d2", settled),
        Stage(f"{side}_setb_rise", context, f"{p}_d2", f"{p}_setb",
              settled + ((f"{p}_d5", 1.0),)),
        Stage(f"{side}_setb_fall", context, f"{p}_d1", f"{p}_setb",
              quiet + ((side, 0.0), (f"{p}_d2", 1.0), (f"{p}_d4", 1.0), (f"{p}_d5", 0.0))),
        Stage(f"{side}_q", context, f"{p}_setb", f"{p}_q", settled + ((f"{p}_x", 1.0),)),
        Stage(f"{side}_{out}_n", context, f"{p}_q", f"xpfd.{out}_n", settled),
        Stage(f"{side}_{out}", context, f"xpfd.{out}_n", out, settled),
    ]


def detector_run(corner, folder, edges):
    """The detector and pump under reference and feedback edges 20 ps apart."""
    period = judge.REF_PERIOD
    width = period / 2
    deck = spice.header(corner, "detector edges")
    deck += "Vsup vdd 0 {vdd}\n" + detector_context()
    for side, delay in (("ref", 1e-9), ("fb", 1.02e-9)):
        ramp = edges[side] / 0.6
        deck += (f"V{side} {side} 0 PULSE(0 {{vdd}} {delay:g} {ramp:.4g} {ramp:.4g} "
                 f"{width - ramp:.6g} {period:g})\n")
    seeds = ["v(xpfd.ref_q)=0", "v(xpfd.fb_q)=0"]
    for side in ("ref", "fb"):
        seeds += [f"v(xpfd.{side}_d{stage})={{vdd}}" if stage % 2 else
                  f"v(xpfd.{side}_d{stage})=0" for stage in range(1, 6)]
    deck += ".ic " + " ".join(seeds) + "\n"
    stop = 1e-9 + period + 0.5e-9
    deck += f".tran 1p {stop:g} 0 1p\n"
    probes = ["v(ref)", "v(fb)", "v(up)", "v(dn)"]
    for side, out in (("ref", "up"), ("fb", "dn")):
        probes += [f"v(xpfd.{side}_{node})" for node in ("d1", "d2", "setb", "q")]
        probes.append(f"v(xpfd.{out}_n)")
    deck += spice.control([], waves=probes, wave_file="detector.txt")
    result = spice.run(deck, folder / "detector", "detector", stop_time=stop)
    return result.waveform("detector.txt")


def detector(corner, folder, edges):
    vh, band = corner.vdd / 2, SLOPE_BAND * corner.vdd
    waves = detector_run(corner, folder, edges)
    stages = detector_stages("ref") + detector_stages("fb")
    noises = held_stages(corner, folder, stages)
    window = 0.3e-9
    slopes, paths = {}, {}
    for side, out in (("ref", "up"), ("fb", "dn")):
        p = f"v(xpfd.{side}"
        for kind in ("rise", "fall"):
            triggers = measure.crossings(waves["time"], waves[f"v({side})"], vh, kind)
            d1 = "fall" if kind == "rise" else "rise"
            steps = [(f"{side}_d1", f"{p}_d1)", d1)]
            if kind == "rise":
                steps += [(f"{side}_d2", f"{p}_d2)", "rise"),
                          (f"{side}_setb_rise", f"{p}_setb)", "fall")]
            else:
                steps += [(f"{side}_setb_fall", f"{p}_setb)", "fall")]
            steps += [(f"{side}_q", f"{p}_q)", "rise"),
                      (f"{side}_{out}_n", f"v(xpfd.{out}_n)", "fall"),
                      (f"{side}_{out}", f"v({out})", "rise")]
            path = []
            for name, probe, direction in steps:
                slope = edge_slope(waves, probe, direction, vh, band, 0.5e-9, triggers, window)
                slopes[f"{name}_{kind}"] = slope
                path.append((name, slope))
            paths[(side, kind)] = Path(path)
    print_stages("edge_detector", noises, slopes)
    sigmas = {}
    for kind in ("rise", "fall"):
        for side in ("ref", "fb"):
            sigma = paths[(side, kind)].sigma(noises)
            figure(f"edge_detector_{side}_{kind}_fs", sigma * 1e15)
        sigmas[kind] = root_sum_square(paths[(side, kind)].sigma(noises) for side in ("ref", "fb"))
        figure(f"edge_detector_{kind}_fs", sigmas[kind] * 1e15)
    shares = [path.flicker_share(noises) for path in paths.values()]
    figure("edge_detector_flicker_pct", 100 * max(shares))
    figure("edge_detector_fs", math.sqrt(np.mean(np.square(list(sigmas.values())))) * 1e15)
    # The latch and the pump's two inverters switch the same way on both edges
    common_density, densities = 0.0, [0.0, 0.0]
    for side, out in (("ref", "up"), ("fb", "dn")):
        frequency, part, own = split_paths(
            noises, [paths[(side, "rise")], paths[(side, "fall")]],
            (f"{side}_q", f"{side}_{out}_n", f"{side}_{out}"))
        common_density = common_density + part
        densities = [total + density for total, density in zip(densities, own)]
    figure("edge_detector_common_fs", math.sqrt(integrate_density(frequency, common_density))
           * 1e15)
    return noise.Source("detector", noise.REFERENCE,
                        interleaved_psd(frequency, densities, 2 * decks.F_REF, common_density))


# Whole estimate

def edge_noise(corner, folder, point):
    """Timing noise of the corrector, detector, divider path and output buffer at a lock
    point, as sources of the loop's noise model."""
    folder = folder / "edge_noise"
    print("edge noise: corrector", flush=True)
    corrector_source, ref_slopes = corrector(corner, folder)

    print("edge noise: ring, divider and output buffer edges", flush=True)
    waves = ring_run(corner, folder, point)
    after = WARMUP_NS * 1e-9
    fb_edges = {kind: rise_time(waves, "v(fb)", kind, corner.vdd, after)
                for kind in ("rise", "fall")}
    ref_input = rise_time_from_slopes(corner, ref_slopes)
    edges = {"ref": ref_input, "fb": float(np.mean(list(fb_edges.values())))}
    figure("edge_detector_ref_input_ps", edges["ref"] * 1e12)
    figure("edge_detector_fb_input_ps", edges["fb"] * 1e12)

    print("edge noise: output buffer", flush=True)
    buffer_source = buffers(corner, folder, waves)
    print("edge noise: divider path", flush=True)
    divider_source = divider(corner, folder, waves)
    print("edge noise: detector", flush=True)
    detector_source = detector(corner, folder, edges)
    return [corrector_source, detector_source, divider_source, buffer_source]


def rise_time_from_slopes(corner, slopes):
    """20 to 80% time of an edge of the given mean slope."""
    mean = float(np.mean([abs(value) for value in slopes.values()]))
    if mean <= 0:
        raise EdgeNoiseError("the corrector's output has no slope")
    return 0.6 * corner.vdd / mean
