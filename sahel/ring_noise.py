"""Ring oscillator noise"""

import dataclasses
import math
import pathlib

import numpy as np
from scipy import stats

from . import blocks, decks, measure, noise, spice

RING_NETLIST = pathlib.Path(__file__).resolve().parents[1] / "circuits" / "ring.sp"

# Kicks per node kind and the cycles between two kicks. A kick on n0 moves
# vhigh too, and its shift keeps growing for about 1.3 ns while vhigh returns
# (4 cycles leave 2% of it to the next kick). A kick on vhigh leaves 2% after
# 5 cycles, and 6 cycles took the kicks to 346 CPU-s at ff.
KICKS = {"n0": 24, "vhigh": 20}
SPACING_CYCLES = {"n0": 4, "vhigh": 5}
NETS = {"n0": "n0", "vhigh": "xring.vhigh"}

# Steps through the phase index from one kick to the next (coprime with every
# count), so the first kicks, which the linearity run repeats, span the cycle
PHASE_STRIDE = 7

# Kick charge as a share of what a node (or the rail) takes in a cycle. Every
# kick has the same sign, so the part of a shift that is left at the next kick
# is read there and the mean of h stays whole. Alternating signs had taken
# twice that part off every kick (the mean of h_vhigh fell 9% at ss).
KICK_SHARE = 0.01
KICK_WIDTH = 4e-12
FIRST_KICK_NS = 3.0
LINEAR_KICKS = 3

# Edges within this time before a kick are still free of it
GUARD = 5e-12

# Bias instants of the cycle for the device noise
INSTANTS = 16

# Noise grid: flicker is read at the lowest point, thermal at the highest
NOISE_POINTS = "dec 1 1k 1g"
NOISE_FREQUENCIES = tuple(10.0 ** k for k in range(3, 10))
BIAS_POINTS = "dec 10 1k 1g"
BIAS_MHZ_INDEX = 30

# Devices of one ring node: instance, the net at its gate and at its source
DEVICES = {
    "inv_n": ("Ninv_n0", "n3", "vss"),
    "inv_p": ("Ninv_p0", "n3", "vhigh"),
    "keep_n": ("Nkeep_n0", "n4", "vss"),
    "keep_p": ("Nkeep_p0", "n4", "vhigh"),
    "rst": ("Nrst0", "vss", "vss"),
}
BIAS_CHAIN = ("Nvi", "Rvi", "Nfix", "Rfix", "Rbias_top", "Rbias_bot", "Cbias", "Nmirror",
              "Nheader", "Cw_d1", "Cw_svi", "Cw_sfix", "Cw_vbias")

BIAS_NOISY = ("Nvi", "Rvi", "Nfix", "Rfix", "Rbias_top", "Rbias_bot", "Nmirror", "Nheader")

# Share of the ring's rail current that the header carries (four times the mirror)
HEADER_SHARE = 0.8

GRID = 480
NODES = 8
OFFSET = 1e6


class NoiseError(spice.SimulationError):
    pass


# Maths

def _series(values, name, least=1):
    try:
        return measure._samples(values, name, least)
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None


def _positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{name} must be finite and positive, got {value}")
    return value


@dataclasses.dataclass(frozen=True)
class Sensitivity:
    """Edge shift (s) per coulomb put into a node, against the phase of the cycle (s)."""
    tau: np.ndarray
    h: np.ndarray
    period: float

    def __post_init__(self):
        tau = _series(self.tau, "tau", 2)
        h = _series(self.h, "h", 2)
        if tau.size != h.size:
            raise NoiseError(f"tau has {tau.size} points but h has {h.size}")
        period = _positive(self.period, "period")
        tau = np.mod(tau, period)
        order = np.argsort(tau)
        object.__setattr__(self, "tau", tau[order])
        object.__setattr__(self, "h", h[order])
        object.__setattr__(self, "period", period)

    def at(self, tau):
        return periodic(self.tau, self.h, self.period, tau)

    def rms(self):
        return float(np.sqrt(np.mean(self.at(grid(self.period)) ** 2)))

    def mean(self):
        return float(np.mean(self.at(grid(self.period))))


def grid(period, points=GRID):
    return np.arange(points) * (period / points)


def periodic(tau, values, period, at):
    """Linear interpolation of samples over one cycle, wrapped at its ends."""
    tau = np.asarray(tau, dtype=float)
    values = np.asarray(values, dtype=float)
    return np.interp(np.mod(at, period), tau, values, period=period)


def white_rate(coupling, density):
    """Cycle mean of coupling^2 (s/C)^2 times the one-sided current density (A^2/Hz)."""
    coupling = _series(coupling, "coupling")
    density = _series(density, "density")
    if coupling.size != density.size:
        raise NoiseError(f"coupling has {coupling.size} points but density {density.size}")
    if np.any(density < 0):
        raise NoiseError("a noise density is negative")
    return float(np.mean(coupling ** 2 * density))


def flicker_gain(coupling, amplitude):
    """Cycle mean of coupling times the signed root of the flicker coefficient (A^2)."""
    coupling = _series(coupling, "coupling")
    amplitude = _series(amplitude, "amplitude")
    if coupling.size != amplitude.size:
        raise NoiseError(f"coupling has {coupling.size} points but amplitude {amplitude.size}")
    return float(np.mean(coupling * amplitude))


def white_psd(rate):
    """Excess-time PSD (s^2/Hz, one-sided) of a white current through its cycle mean."""
    if not math.isfinite(rate) or rate < 0:
        raise NoiseError(f"white rate must be finite and not negative, got {rate}")

    def psd(f):
        f = np.asarray(f, dtype=float)
        return rate / (2 * np.pi * f) ** 2

    return psd


def flicker_psd(gain_squared):
    """Excess-time PSD of a flicker current K/f through the cycle mean of its coupling."""
    if not math.isfinite(gain_squared) or gain_squared < 0:
        raise NoiseError(f"flicker gain must be finite and not negative, got {gain_squared}")

    def psd(f):
        f = np.asarray(f, dtype=float)
        return gain_squared / ((2 * np.pi) ** 2 * f ** 3)

    return psd


def shaped_psd(gain, frequencies, density):
    """Excess-time PSD of a slow current of the given density, through a mean sensitivity.

    Below the grid the density is carried on as 1/f, above it as flat.
    """
    frequencies = _series(frequencies, "frequencies", 2)
    density = _series(density, "density", 2)
    if frequencies.size != density.size:
        raise NoiseError(f"{frequencies.size} frequencies but {density.size} densities")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0 or np.any(density <= 0):
        raise NoiseError("the bias noise grid must rise from above zero with positive densities")
    logs = np.log(frequencies)
    levels = np.log(density)

    def psd(f):
        f = np.asarray(f, dtype=float)
        current = np.exp(np.interp(np.log(f), logs, levels))
        current = np.where(f < frequencies[0], density[0] * frequencies[0] / f, current)
        return gain ** 2 * current / (2 * np.pi * f) ** 2

    return psd


def phase_noise_dbc(psd, f0, offset=OFFSET):
    """L(f) in dBc/Hz of an excess-time PSD, (2 pi f0)^2 S_t(f) / 2."""
    value = float(psd(np.array([offset]))[0])
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(f"excess-time PSD at {offset:.3g} Hz is {value}")
    return 10 * math.log10((2 * math.pi * f0) ** 2 * value / 2)


def shown_dbc(psd, f0, offset=OFFSET):
    """L(f) for a printout, minus infinity for a source that is exactly zero."""
    if float(psd(np.array([offset]))[0]) == 0.0:
        return -math.inf
    return phase_noise_dbc(psd, f0, offset)


def split_density(frequencies, density):
    """Thermal level (A^2/Hz) and flicker coefficient K (A^2) of K/f plus a floor.

    The flicker is read between the lowest and the highest point, where the
    thermal part is the highest point less what is left of K/f there.
    """
    frequencies = _series(frequencies, "frequencies", 2)
    density = _series(density, "density", 2)
    if frequencies.size != density.size:
        raise NoiseError(f"{frequencies.size} frequencies but {density.size} densities")
    if np.any(density < 0):
        raise NoiseError("a noise density is negative")
    low, high = frequencies[0], frequencies[-1]
    if not 0 < low < high:
        raise NoiseError("noise frequencies must rise from above zero")
    flicker = max((density[0] - density[-1]) / (1 / low - 1 / high), 0.0)
    thermal = max(density[-1] - flicker / high, 0.0)
    return thermal, flicker


# Kicks and edges

def kick_plan(count, cycles, period, first, stride=PHASE_STRIDE):
    """Kick times and the phase index (of count) that each one falls on."""
    if math.gcd(stride, count) != 1:
        raise NoiseError(f"stride {stride} is not coprime with {count} kicks")
    index = (np.arange(count) * stride) % count
    times = first + np.arange(count) * cycles * period + index * period / count
    return times, index


def kick_source(name, net, times, charges, width=KICK_WIDTH):
    """Triangular current pulses into a net, each of its charge (zeros keep the breakpoints)."""
    points = ["0 0"]
    for time, charge in zip(times, charges):
        peak = 2 * charge / width
        points.append(f"{(time - width / 2) * 1e12:.4f}p 0")
        points.append(f"{time * 1e12:.4f}p {peak:.6e}")
        points.append(f"{(time + width / 2) * 1e12:.4f}p 0")
    return f"I{name} 0 {net} PWL({' '.join(points)})\n"


def differential_edges(waves):
    """Zero crossings of the four node pairs, rising and falling, as eight trains."""
    trains = []
    for node in range(4):
        difference = waves[f"v(n{node})"] - waves[f"v(n{node + 4})"]
        for edge in measure.EDGES:
            trains.append(measure.crossings(waves["time"], difference, 0.0, edge))
    return trains


def matched_shifts(reference, moved, period):
    """Shift of every edge of a train against the nearest edge of the same train."""
    reference = _series(reference, "reference edges", 2)
    moved = _series(moved, "moved edges", 1)

    # Drop moved edges whose partners lie past either end of the reference
    inside = (moved > reference[0] - period / 2) & (moved < reference[-1] + period / 2)
    moved = moved[inside]
    if moved.size == 0:
        raise NoiseError("no moved edge lies within the reference run")
    nearest = np.clip(np.searchsorted(reference, moved), 1, reference.size - 1)
    before = reference[nearest - 1]
    after = reference[nearest]
    chosen = np.where(moved - before < after - moved, before, after)
    shifts = moved - chosen
    if np.any(np.abs(shifts) > period / 4):
        raise NoiseError(f"an edge moved by {np.max(np.abs(shifts)) * 1e12:.1f} ps, "
                         f"more than a quarter of the {period * 1e12:.1f} ps period")
    return chosen, shifts


def window_shift(times, shifts, end, period, guard=GUARD):
    """Mean shift of the edges in the cycle before a time."""
    inside = (times >= end - period - guard) & (times < end - guard)
    if np.count_nonzero(inside) < 2:
        raise NoiseError(f"fewer than two edges in the cycle before {end * 1e9:.3f} ns")
    return float(np.mean(shifts[inside]))


def kick_shifts(reference_trains, moved_trains, kick_times, end, period):
    """Settled edge shift that each kick added, from the cycle before it and before the next."""
    if len(reference_trains) != len(moved_trains) or not reference_trains:
        raise NoiseError("the kicked and reference runs have different edge trains")
    times, shifts = [], []
    for reference, moved in zip(reference_trains, moved_trains):
        chosen, shift = matched_shifts(reference, moved, period)
        times.append(chosen)
        shifts.append(shift)
    times = np.concatenate(times)
    shifts = np.concatenate(shifts)
    ends = list(kick_times) + [end]
    settled = np.array([window_shift(times, shifts, t, period) for t in ends])
    return np.diff(settled), settled[:-1]


def kick_phases(rising, kick_times, settled, period):
    """Phase of each kick after the last rising n0 - n4 crossing of the kicked run."""
    rising = _series(rising, "rising edges", 2)
    phases = []
    for time, shift in zip(kick_times, settled):
        earlier = rising[rising + shift <= time]
        if earlier.size == 0:
            raise NoiseError(f"no rising edge before the kick at {time * 1e9:.3f} ns")
        phases.append(time - (earlier[-1] + shift))
    return np.mod(np.array(phases), period)


def ring_period(rising, start):
    rising = _series(rising, "rising edges", 3)
    late = rising[rising > start]
    if late.size < 3:
        raise NoiseError("too few rising edges to read the period")
    return measure.period_and_frequency(late)[0]


# Decks

def netlist_line(instance):
    """The ring's own line of an instance, without its comment."""
    for line in RING_NETLIST.read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0] == instance:
            return words
    raise NoiseError(f"no instance {instance} in {RING_NETLIST}")


RING_WAVES = [f"v(n{k})" for k in (1, 2, 3, 5, 6, 7)] + ["v(xring.vhigh)"]


def ring_deck(corner, point, title, sources, stop, wave_file):
    """The ring at the lock point with its loads, as the oscillator runs have them."""
    deck, stop_s = decks.oscillator(corner, point.band, [point.vctrl], stop * 1e9 - 1.0,
                                    corner.vdd, start_ns=1.0, title=title, wave_file=wave_file,
                                    extra_waves=RING_WAVES, vreg=point.vreg)
    marker = "\n.tran "
    if marker not in deck:
        raise NoiseError("the oscillator deck has no .tran line")
    return deck.replace(marker, "\n" + "".join(sources) + ".tran ", 1), stop_s


def run_ring(corner, folder, point, name, sources, stop):
    deck, stop_s = ring_deck(corner, point, f"ring {name}", sources, stop, f"{name}.txt")
    result = spice.run(deck, folder / name, name, stop_time=stop_s, nudge=point.vctrl,
                       transient_op=True)
    return result.waveform(f"{name}.txt")


def ring_current(point):
    return float(np.interp(point.vctrl, decks.SWEEP_VCTRL, point.loads))


@dataclasses.dataclass
class Kicks:
    kind: str
    times: np.ndarray
    charges: np.ndarray
    end: float


def plan_kicks(point, period):
    """Kick times and charges of every node kind, and the end of each kicked run."""
    current = ring_current(point)
    swing = {"n0": current * period / NODES, "vhigh": current * period}
    plans = {}
    for kind, count in KICKS.items():
        times, _ = kick_plan(count, SPACING_CYCLES[kind], period, FIRST_KICK_NS * 1e-9)
        end = times[-1] + SPACING_CYCLES[kind] * period
        plans[kind] = Kicks(kind, times, np.full(count, KICK_SHARE * swing[kind]), end)
    return plans


def sources_for(plans, live, share=None):
    """Kick sources of every kind; only the live kind carries charge (or the given share)."""
    lines = []
    for kind, plan in plans.items():
        charges = plan.charges if kind == live else np.zeros_like(plan.charges)
        if kind == live and share is not None:
            charges = charges * share
        lines.append(kick_source(f"kick_{kind}", NETS[kind], plan.times, charges))
    return lines


def sensitivities(corner, folder, point, kinds=tuple(KICKS)):
    """Sensitivity of the edges to charge on the node kinds, and the reference waves."""
    nominal = 1.0 / blocks.F_TARGET
    plans = {kind: plan for kind, plan in plan_kicks(point, nominal).items() if kind in kinds}
    stop = max(plan.end for plan in plans.values()) + 2 * GUARD
    flipped = np.array([-1.0] * LINEAR_KICKS + [0.0] * (max(KICKS.values()) - LINEAR_KICKS))

    # Run the reference, one kicked run per kind and the short runs of opposite sign
    calls = [(run_ring, (corner, folder, point, "isf_reference", sources_for(plans, None), stop))]
    for kind, plan in plans.items():
        calls.append((run_ring, (corner, folder, point, f"isf_{kind}",
                                 sources_for(plans, kind), plan.end + 2 * GUARD)))
    for kind, plan in plans.items():
        share = flipped[:plan.times.size]
        short = plan.times[LINEAR_KICKS] + 2 * GUARD
        calls.append((run_ring, (corner, folder, point, f"isf_{kind}_linear",
                                 sources_for(plans, kind, share), short)))
    waves = blocks.side_by_side(calls)

    # Read each kick's settled shift and its phase
    reference = waves[0]
    trains = differential_edges(reference)
    period = ring_period(trains[0], FIRST_KICK_NS * 1e-9 / 2)
    found = {}
    for index, (kind, plan) in enumerate(plans.items()):
        moved = differential_edges(waves[1 + index])
        shifts, settled = kick_shifts(trains, moved, plan.times, plan.end, period)
        if abs(settled[0]) > 1e-15:
            raise NoiseError(f"{kind}: the kicked run left the reference before its first kick")
        phases = kick_phases(trains[0], plan.times, settled, period)
        found[kind] = Sensitivity(phases, shifts / plan.charges, period)

        # Compare the first kicks with the same kicks of opposite sign
        lines = differential_edges(waves[1 + len(plans) + index])
        back, _ = kick_shifts(trains, lines, plan.times[:LINEAR_KICKS], plan.times[LINEAR_KICKS],
                              period)
        forward = shifts[:LINEAR_KICKS]
        error = np.max(np.abs(forward + back)) / np.max(np.abs(forward - back) / 2) * 100
        blocks.figure(f"isf_{kind}_nonlinear_pct", error)
        blocks.figure(f"isf_{kind}_kick_fc", abs(plan.charges[0]) * 1e15)
    return found, reference, period


# Device noise

def device_deck(kind, instance, gate, source):
    """One device of a ring node with its terminals held, its drain current as v(out_kind)."""
    words = netlist_line(instance)
    nets = {"d": f"d_{kind}", "g": "0" if gate == "vss" else f"g_{kind}",
            "s": "0" if source == "vss" else f"s_{kind}"}
    terminals = [nets["d"], nets["g"], nets["s"], nets["s"]]
    text = " ".join([f"{words[0]}_{kind}"] + terminals + words[5:]) + "\n"

    # Take the drain as the noise input, because the reset device's gate is on ground
    text += f"Vd_{kind} d_{kind} 0 dc 0 ac 1\n"
    if gate != "vss":
        text += f"Vg_{kind} g_{kind} 0 dc 0\n"
    if source != "vss":
        text += f"Vs_{kind} s_{kind} 0 dc 0\n"
    text += f"H{kind} out_{kind} 0 Vd_{kind} 1\n"
    return text


def noise_header(corner, title):
    """Title, corner and options of a noise deck, which needs the Sparse 1.3 solver."""
    return (f"{title}\n.include {corner.header}\n"
            ".options method=trap klu=0 sparse\n")


def instant_levels(waves, period, before):
    """Node levels at evenly spaced instants of the last whole cycle before a time."""
    rising = differential_edges(waves)[0]
    earlier = rising[rising < before - period]
    if earlier.size == 0:
        raise NoiseError("no whole cycle for the bias instants")
    tau = np.arange(INSTANTS) * period / INSTANTS
    times = earlier[-1] + tau
    levels = {net: np.interp(times, waves["time"], waves[f"v({name})"])
              for net, name in (("n0", "n0"), ("n3", "n3"), ("n4", "n4"),
                                ("vhigh", "xring.vhigh"))}
    return tau, levels


def device_noise(corner, folder, waves, period):
    """Drain-current noise of every device kind of a ring node over the cycle.

    Returns the instants and, per kind, the thermal density (A^2/Hz), the flicker
    coefficient (A^2) and the drain current (A) at each.
    """
    tau, levels = instant_levels(waves, period, FIRST_KICK_NS * 1e-9)
    deck = noise_header(corner, "ring device noise")
    for kind, (instance, gate, source) in DEVICES.items():
        deck += device_deck(kind, instance, gate, source)
    deck += ".control\nset num_threads=1\noption numdgt=10\n"
    plot = 0
    for instant in range(INSTANTS):
        for kind, (_, gate, source) in DEVICES.items():
            deck += f"alter Vd_{kind} dc = {levels['n0'][instant]:.6f}\n"
            if gate != "vss":
                deck += f"alter Vg_{kind} dc = {levels[gate][instant]:.6f}\n"
            if source != "vss":
                deck += f"alter Vs_{kind} dc = {levels[source][instant]:.6f}\n"
        deck += "op\n"
        for kind in DEVICES:
            deck += f"let id_x = -i(Vd_{kind})\necho \"id_{kind}_{instant} = $&id_x\"\n"
        for kind in DEVICES:
            deck += f"noise v(out_{kind}) Vd_{kind} {NOISE_POINTS}\n"
            plot += 1
            deck += f"setplot noise{2 * plot - 1}\n"
            for index in (0, len(NOISE_FREQUENCIES) - 1):
                deck += (f"let nz_x = onoise_spectrum[{index}]^2\n"
                         f"let fz_x = frequency[{index}]\n"
                         f"echo \"nz_{kind}_{instant}_{index} = $&nz_x\"\n"
                         f"echo \"fz_{kind}_{instant}_{index} = $&fz_x\"\n")
    deck += ".endc\n.end\n"
    result = spice.run_once(deck, folder / "device_noise", "device_noise", None, 600)
    return tau, device_figures(result.figures)


def device_figures(figures):
    """Thermal density, flicker coefficient and drain current of every kind at every instant."""
    found = {}
    last = len(NOISE_FREQUENCIES) - 1
    for kind in DEVICES:
        thermal, flicker, current = [], [], []
        for instant in range(INSTANTS):
            keys = [f"nz_{kind}_{instant}_0", f"nz_{kind}_{instant}_{last}",
                    f"fz_{kind}_{instant}_0", f"fz_{kind}_{instant}_{last}",
                    f"id_{kind}_{instant}"]
            missing = [key for key in keys if key not in figures]
            if missing:
                raise NoiseError(f"device noise run printed no {', '.join(missing)}")
            values = [figures[key] for key in keys]
            if not all(math.isfinite(value) for value in values):
                raise NoiseError(f"device noise of {kind} at instant {instant} is not finite")
            grid_found = (values[2], values[3])
            if not np.allclose(grid_found, (NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]),
                               rtol=1e-6):
                raise NoiseError(f"device noise grid is {grid_found}, not 1 kHz and 1 GHz")
            level, coefficient = split_density(grid_found, values[:2])
            thermal.append(level)
            flicker.append(coefficient)
            current.append(values[4])
        found[kind] = (np.array(thermal), np.array(flicker), np.array(current))
    return found


def bias_noise(corner, folder, point, vhigh):
    """Noise of the current that the bias chain drives into vhigh held at its mean level."""
    deck = noise_header(corner, "ring bias chain noise")
    rename = {"vss": "0"}
    for instance in BIAS_CHAIN:
        words = netlist_line(instance)
        count = 4 if instance.startswith("N") else 2
        nets = [rename.get(net, net) for net in words[1:1 + count]]
        deck += " ".join([words[0]] + nets + words[1 + count:]) + "\n"
    deck += f"Vctrl vctrl 0 dc {point.vctrl:.6f} ac 1\n"
    deck += f"Vreg vreg 0 dc {point.vreg:.6f}\n"
    deck += f"Vhigh vhigh 0 dc {vhigh:.6f}\n"
    deck += "Hout out 0 Vhigh 1\n"
    deck += ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    deck += "option numdgt=10\nop\n"
    deck += "let ih = i(Vhigh)\necho \"bias_current = $&ih\"\n"
    deck += f"noise v(out) Vctrl {BIAS_POINTS} 1\nsetplot noise1\n"
    deck += "let count = length(frequency)\necho \"bias_points = $&count\"\n"
    deck += f"let share_f = frequency[{BIAS_MHZ_INDEX}]\necho \"bias_share_hz = $&share_f\"\n"
    for instance in BIAS_NOISY:
        deck += (f"let share_x = 100 * onoise_{instance.lower()}[{BIAS_MHZ_INDEX}]^2"
                 f" / onoise_spectrum[{BIAS_MHZ_INDEX}]^2\n"
                 f"echo \"bias_share_{instance.lower()} = $&share_x\"\n")
    deck += "wrdata bias_noise.txt onoise_spectrum\n.endc\n.end\n"
    result = spice.run_once(deck, folder / "bias_noise", "bias_noise", None, 600)
    return (*read_bias_noise(result.folder / "bias_noise.txt", result.figures), result.figures)


def print_bias_shares(figures):
    """Share of each device of the bias chain in its current noise at 1 MHz."""
    if abs(figures.get("bias_share_hz", 0.0) / 1e6 - 1) > 1e-6:
        raise NoiseError("the bias noise grid misses 1 MHz")
    for instance in BIAS_NOISY:
        key = f"bias_share_{instance.lower()}"
        if key not in figures:
            raise NoiseError(f"bias noise run printed no share of {instance}")
        blocks.figure(f"ring_bias_share_{instance.lower()}_pct", figures[key])


def read_bias_noise(path, figures):
    """Frequencies, current density (A^2/Hz) and DC current of the bias noise run."""
    if "bias_current" not in figures or "bias_points" not in figures:
        raise NoiseError("bias noise run printed no current or point count")
    try:
        data = spice.read_wrdata(path)
    except ValueError as error:
        raise NoiseError(f"garbled bias noise file {path}: {error}") from None
    frequencies = data.get("frequency")
    density = data.get("onoise_spectrum")
    if frequencies is None or density is None:
        raise NoiseError(f"{path} lacks frequency or onoise_spectrum")
    if frequencies.size != figures["bias_points"]:
        raise NoiseError(f"{path} has {frequencies.size} points, "
                         f"the run {figures['bias_points']:.0f}")
    return frequencies, density ** 2, figures["bias_current"]


# Known-answer check

def white_current(seed, density, step, count):
    """Samples of a white current of one-sided density (A^2/Hz) for a PWL at the given step.

    Straight lines between independent samples carry sigma^2 step of two-sided
    density at low frequencies, so sigma is sqrt(density / (2 step)).
    """
    density = _positive(density, "density")
    step = _positive(step, "step")
    generator = np.random.default_rng(seed)
    return generator.normal(0.0, math.sqrt(density / (2 * step)), count)


def pwl_source(name, net, start, step, values, per_line=8):
    """Current source into a net, zero until start, then the values at the given step."""
    values = _series(values, "values")
    points = ["0 0", f"{(start - step) * 1e12:.4f}p 0"]
    points += [f"{(start + index * step) * 1e12:.4f}p {value:.6e}"
               for index, value in enumerate(values)]
    lines = [" ".join(points[index:index + per_line])
             for index in range(0, len(points), per_line)]
    return f"I{name} 0 {net} PWL(" + "\n+ ".join(lines) + ")\n"


def pwl_rate(isf, density, step):
    """Walk rate (s^2/s) that the sensitivity predicts for a white current drawn as a PWL.

    Straight lines between samples shape the density by sinc^4(f step), which is
    weighed at every harmonic of the sensitivity. A fine step gives mean(h^2) S / 2.
    """
    density = _positive(density, "density")
    step = _positive(step, "step")
    coefficients = np.fft.fft(isf.at(grid(isf.period))) / GRID
    harmonics = np.fft.fftfreq(GRID, 1.0 / GRID) / isf.period
    shape = np.sinc(harmonics * step) ** 4
    return float(np.sum(np.abs(coefficients) ** 2 * shape) * density / 2)


def white_walk(isf, density):
    """Variance growth of the excess time (s^2/s) for a white current of one-sided density.

    The walk is read off white_psd(white_rate(...)) at OFFSET, as the noise
    estimate takes it: a one-sided S_t of r / (2 pi f)^2 grows by r / 2 a second.
    """
    density = _positive(density, "density")
    rate = white_rate(isf.at(grid(isf.period)), np.full(GRID, density))
    level = float(white_psd(rate)(np.array([OFFSET]))[0])
    return 2 * math.pi ** 2 * OFFSET ** 2 * level


def seed_spread(ratios, confidence=0.95):
    """Mean of per-seed ratios and the range that holds it at the given confidence.

    The range is Student's t on the seed-to-seed scatter.
    """
    ratios = _series(ratios, "ratios", 2)
    half = (stats.t.ppf((1 + confidence) / 2, ratios.size - 1)
            * np.std(ratios, ddof=1) / math.sqrt(ratios.size))
    mean = float(np.mean(ratios))
    return mean, mean - half, mean + half


def walk_failures(node, ratio, floor, share, low=0.75, high=1.25, floor_limit=0.05,
                  least_share=0.98):
    """Reasons why a node's walk check fails, none when it passes."""
    failures = []
    values = {"walk ratio": ratio, "floor": floor, "white share": share}
    for name, value in values.items():
        if not math.isfinite(value):
            failures.append(f"{node}: {name} is {value}")
    if failures:
        return failures
    if not low <= ratio <= high:
        failures.append(f"{node}: walk ratio {ratio:.3f} outside {low} to {high}")
    if abs(floor) > floor_limit:
        failures.append(f"{node}: numerical floor {floor:.3g} of the walk, over {floor_limit}")
    if share < least_share:
        failures.append(f"{node}: the PWL keeps {share:.3f} of the white walk, "
                        f"under {least_share}")
    return failures


def predicted_walk(isf, sample_times, charges, rising, edges):
    """Excess time at each edge that the sensitivity predicts for the injected charges.

    Each sample's charge moves the edges by h at its phase after the last rising
    edge of the same run. The slow part of a shift is taken as settled at once.
    """
    sample_times = _series(sample_times, "sample times")
    charges = _series(charges, "charges")
    if sample_times.size != charges.size:
        raise NoiseError(f"{sample_times.size} sample times but {charges.size} charges")
    rising = _series(rising, "rising edges")
    edges = _series(edges, "edges")
    last = np.searchsorted(rising, sample_times) - 1
    if np.any(last < 0):
        raise NoiseError("a sample falls before the first rising edge")
    moves = isf.at(sample_times - rising[last]) * charges
    total = np.concatenate([[0.0], np.cumsum(moves)])
    return total[np.searchsorted(sample_times, edges)]


def structure_slope(excess, period, lags):
    """Growth of the variance of the excess-time difference against the lag (s^2/s)."""
    excess = _series(excess, "excess time", 3)
    lags = np.asarray(lags, dtype=int)
    if lags.size < 2 or lags.min() < 1 or lags.max() >= excess.size:
        raise NoiseError(f"lags {lags.min()} to {lags.max()} do not fit {excess.size} edges")
    variance = np.array([np.mean((excess[lag:] - excess[:-lag]) ** 2) for lag in lags])
    return float(np.polyfit(lags * period, variance, 1)[0])


def detrended(times, order=2):
    """Edge times less a fitted polynomial, which takes the settling of the bias as well."""
    times = _series(times, "edge times", order + 2)
    index = np.arange(times.size, dtype=float)
    return times - np.polyval(np.polyfit(index, times, order), index)


def excess_time(noisy, quiet, period, start):
    """Edges of a noisy run after start and their shifts against the same run without noise."""
    noisy = _series(noisy, "noisy edges", 3)
    quiet = _series(quiet, "quiet edges", 3)
    noisy = noisy[noisy > start]
    chosen, excess = matched_shifts(quiet, noisy, period)
    if np.any(np.diff(chosen) <= 0):
        raise NoiseError("two noisy edges fell on one quiet edge")
    return noisy, excess


def walk_rate(noisy, quiet, period, lags, start):
    """Random-walk rate (s^2/s) of the edges of a noisy run against the same run without noise."""
    _, excess = excess_time(noisy, quiet, period, start)
    return structure_slope(excess, period, lags)


# Combination

def node_coupling(node_isf, source_isf, tau, shift):
    """Edge shift per coulomb of a device's drain current on a node that lags n0 by shift.

    The drain current leaves the node and, for a PMOS on vhigh, enters vhigh.
    """
    coupling = -node_isf.at(tau - shift)
    if source_isf is not None:
        coupling = coupling + source_isf.at(tau)
    return coupling


def device_terms(found, tau_noise, devices, period):
    """White rate (s^2/s) and flicker gain (s^2) of every device kind, over the eight nodes."""
    tau = grid(period)
    terms = {}
    for kind, (_, _, source) in DEVICES.items():
        thermal, flicker, current = devices[kind]
        white, gain = 0.0, 0.0
        for node in range(NODES):
            shift = node * period / NODES
            coupling = node_coupling(found["n0"], found["vhigh"] if source == "vhigh" else None,
                                     tau, shift)
            density = periodic(tau_noise, thermal, period, tau - shift)
            amplitude = periodic(tau_noise, np.sign(current) * np.sqrt(flicker), period,
                                 tau - shift)
            white += white_rate(coupling, density)
            gain += flicker_gain(coupling, amplitude) ** 2
        terms[kind] = (white, gain)
    return terms


def ring_noise(corner, folder, point):
    """Free-running excess-time noise of the ring at a lock point, by source."""
    folder = pathlib.Path(folder) / "ring_noise"

    # Read the sensitivities from charge kicks
    print("ring noise: sensitivities from charge kicks", flush=True)
    start = blocks.cpu_seconds()
    found, reference, period = sensitivities(corner, folder, point)
    f0 = 1.0 / period
    blocks.figure("ring_noise_f0_ghz", f0 / 1e9)
    for kind, isf in found.items():
        blocks.figure(f"isf_{kind}_rms_ps_per_fc", isf.rms() * 1e-3)
        blocks.figure(f"isf_{kind}_mean_ps_per_fc", isf.mean() * 1e-3)

    # Compare the rail's mean sensitivity with the ring table's frequency against current
    gain = float(point.fit.deriv()(point.vctrl))
    slope = float(np.interp(point.vctrl, decks.SWEEP_VCTRL,
                            np.gradient(point.loads, decks.SWEEP_VCTRL)))
    blocks.figure("isf_vhigh_gain_ghz_per_ma", -found["vhigh"].mean() * f0 / 1e12)
    blocks.figure("table_gain_ghz_per_ma", gain / (HEADER_SHARE * slope) / 1e12)
    blocks.figure("ring_noise_isf_cpu_s", blocks.cpu_seconds() - start)

    # Take the device noise over the cycle
    print("ring noise: device noise over the cycle", flush=True)
    start = blocks.cpu_seconds()
    tau_noise, devices = device_noise(corner, folder, reference, period)
    terms = device_terms(found, tau_noise, devices, period)
    blocks.figure("ring_noise_device_cpu_s", blocks.cpu_seconds() - start)

    # Take the bias chain's noise at vhigh's mean level
    print("ring noise: bias chain", flush=True)
    start = blocks.cpu_seconds()
    late = reference["time"] > FIRST_KICK_NS * 1e-9 / 2
    span = reference["time"][late]
    vhigh = float(np.trapezoid(reference["v(xring.vhigh)"][late], span) / (span[-1] - span[0]))
    frequencies, density, bias_current, figures = bias_noise(corner, folder, point, vhigh)
    blocks.figure("ring_noise_bias_cpu_s", blocks.cpu_seconds() - start)
    blocks.figure("ring_bias_current_ma", bias_current * 1e3)
    print_bias_shares(figures)

    # Add the eight nodes' devices into the sources
    white = sum(value for value, _ in terms.values())
    flicker = sum(value for _, value in terms.values())
    sources = [noise.Source("ring_thermal", noise.OSCILLATOR, white_psd(white)),
               noise.Source("ring_flicker", noise.OSCILLATOR, flicker_psd(flicker)),
               noise.Source("ring_bias", noise.OSCILLATOR,
                            shaped_psd(found["vhigh"].mean(), frequencies, density))]

    # Print the share of each device kind and of each source at 1 MHz
    for kind, (rate, gain_squared) in terms.items():
        thermal = shown_dbc(white_psd(rate), f0)
        flicker_level = shown_dbc(flicker_psd(gain_squared), f0)
        print(f"  {kind}: thermal {thermal:.1f} dBc/Hz, flicker {flicker_level:.1f} dBc/Hz "
              "at 1 MHz", flush=True)
    total = 0.0
    for source in sources:
        level = float(source.psd(np.array([OFFSET]))[0])
        total += level
        blocks.figure(f"{source.name}_pn_1mhz_dbc", phase_noise_dbc(source.psd, f0))
    blocks.figure("ring_pn_1mhz_dbc", phase_noise_dbc(lambda f: np.array([total]), f0))
    return sources
