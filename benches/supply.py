#!/usr/bin/env python3
"""SAHEL supply bench"""

import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sahel import blocks, decks, measure, model, ripple, spice  # noqa: E402
from sahel.blocks import figure  # noqa: E402

# Ripple on VDD, and the level the result is referred to at the IP's pin
F_RIPPLE = 100e6
RIPPLE = 5e-3
SMALL_SIGNAL = (1e6, 10e6, 100e6)

# Supply network between the board source and the IP's VDD pin: package and bump
# inductance, the chip grid's resistance, and the decoupling placed beside the macro
L_PACKAGE = "0.2n"
R_GRID = 0.5
C_DECOUPLING = 2e-9

# Transient: the ripple starts at zero, and the fit starts once the supply
# network and the ring have settled. The buffers' self-bias is still settling
# then, and the run without ripple carries the same tail, but from 3 ns clk270
# read 3% above the other phases at tt.
FIT_START_NS = 4.0
PERIODS = 2

# The fit counts whole periods from the first edge after FIT_START_NS, so the run
# goes on for more than one ring period (0.42 ns at 2.4 GHz) after them
RING_PERIOD_MARGIN_NS = 0.5
STEP_PS = 2.0

# Sensitivity runs: each is measured over the same span, so the buffers' slow
# start-up tail cancels between runs. The base run then steps VDD, and it and the
# run at the higher VDD go on long enough for the buffers' self-bias to settle.
DELTA = 10e-3
SPAN_NS = (1.5, 4.0)
STEP_AT_NS = 4.0
LONG_STOP_NS = 7.0

# An output edge within this of the step may follow a ring edge from before it
SETTLE_FROM_NS = 0.1

# The ring's floor-current gate follows vreg through Rbias_top, Rbias_bot and Cbias
BIAS_R, BIAS_C = 30e3 * 80e3 / 110e3, 10e-12

BANDS_APART = (0, 7)


def supply_network(corner, amplitude):
    """Board source with the ripple, package inductance, grid resistance and decoupling."""
    source = f"SIN({corner.vdd} {amplitude} {F_RIPPLE:.6g} 0)" if amplitude else f"{corner.vdd}"
    return (f"Vsrc src 0 {source}\n"
            f"Lpkg src pkg {L_PACKAGE}\n"
            f"Rgrid pkg vdd {{{R_GRID}*res_scale}}\n"
            f"Cdec vdd 0 {{{C_DECOUPLING:.3e}*cap_scale}}\n")


def ripple_deck(corner, band, vctrl, regulator, amplitude, stop_ns, name):
    """Regulator, ring, output buffers with samplers and divider buffers on transistors."""
    deck = spice.header(corner, "supply ripple on the oscillator", divider=True)
    deck += supply_network(corner, amplitude)
    deck += f"Vmid vmid 0 {corner.vdd / 2}\n"
    deck += f"Vrst rst 0 PWL(0 {corner.vdd} 50p {corner.vdd} 70p 0)\n"
    deck += f"Vctrl vset 0 {spice.NUDGE}\nRctrl vset vctrl 1k\n"
    deck += decks.code_sources("band", band, "vdd")
    deck += "Vfast fast 0 0\nXldo vldo fast vdd 0 ldo\nVring vldo vreg 0\n"
    deck += f".ic v(vldo)={regulator['vreg']:.6f} {decks.ldo_ic(regulator, 'xldo.')}\n"
    deck += decks.ring_bias_ic("xring", regulator["vreg"])
    deck += decks.ring_reset_ic("", regulator["vreg"])
    deck += "Xring vctrl band0 band1 band2 rst n0 n1 n2 n3 n4 n5 n6 n7 vreg 0 ring\n"
    deck += decks.ring_loads()
    deck += f".tran {STEP_PS}p {stop_ns}n 0 {STEP_PS}p\n"
    waves = ["v(n0)", "v(n4)", "v(vdd)", "v(vreg)", *[f"v({clock})" for clock in decks.CLOCKS]]
    deck += spice.control([], waves=waves, wave_file=f"{name}.txt")
    return deck


def ripple_run(corner, folder, band, vctrl, regulator, name, amplitude, moved_uv=None):
    """One ripple deck; moved_uv fixes the vctrl nudge to that of another run."""
    stop_ns = FIT_START_NS + PERIODS / F_RIPPLE * 1e9 + RING_PERIOD_MARGIN_NS
    deck = ripple_deck(corner, band, vctrl, regulator, amplitude, stop_ns, name)
    nudge = vctrl
    if moved_uv is not None:
        deck = deck.replace(spice.NUDGE, f"{vctrl + moved_uv * 1e-6:.7f}")
        nudge = None
    result = spice.run(deck, folder / name, name, stop_time=stop_ns * 1e-9, nudge=nudge)
    if moved_uv is not None:
        result.figures[f"{name}_nudge_uv"] = moved_uv
    return result


def same_nudge(corner, folder, band, vctrl, regulator, sine, base):
    """Run the base again at the sine run's nudge where their operating points differed.

    A base at another vctrl no longer cancels the drift.
    """
    moved, kept = sine.figures["sine_nudge_uv"], base.figures["base_nudge_uv"]
    if moved == kept:
        return base
    print(f"  nudges differ ({moved:+.0f} and {kept:+.0f} uV), base run again at "
          f"{moved:+.0f} uV", flush=True)
    return ripple_run(corner, folder, band, vctrl, regulator, "base", 0.0, moved)


# Sensitivity runs: the ring from a rail source

DRIVERS = {"clk0": ("n4", "n0"), "clk90": ("n6", "n2"), "clk180": ("n0", "n4"),
           "clk270": ("n2", "n6")}

# Runs as (VDD offset, rail offset, bias tap at the moved rail)
MOVES = {"base": (0.0, 0.0, False), "supply": (DELTA, 0.0, False),
         "rail": (0.0, DELTA, False), "bias": (0.0, DELTA, True)}


def sensitivity_deck(corner, band, vctrl, vreg, name, move, settling):
    """Ring with its loads from a rail source, with VDD or the rail moved by DELTA.

    The bias tap starts at the unmoved rail's level unless the move says otherwise,
    and its 220 ns time constant holds it there over the run, which gives the
    rail's fast reach. With settling set, the base run steps VDD by DELTA at
    STEP_AT_NS, so that the buffers' self-bias can be seen settling against the
    supply run held at that level.
    """
    vdd = corner.vdd
    supply_offset, rail_offset, moved_bias = MOVES[move]
    long = settling and move in ("base", "supply")
    stop = LONG_STOP_NS if long else SPAN_NS[1]
    supply = f"{vdd + supply_offset}"
    if long and move == "base":
        supply = (f"PWL(0 {vdd} {STEP_AT_NS}n {vdd} {STEP_AT_NS + 0.02:.2f}n {vdd + DELTA} "
                  f"{stop}n {vdd + DELTA})")
    rail = vreg + rail_offset
    deck = spice.header(corner, "ring sensitivity to its rail and to VDD", divider=True)
    deck += f"Vsup vdd 0 {supply}\nVmid vmid 0 {vdd / 2}\n"
    deck += f"Vrst rst 0 PWL(0 {vdd} 50p {vdd} 70p 0)\n"
    deck += f"Vctrl vset 0 {spice.NUDGE}\nRctrl vset vctrl 1k\n"
    deck += decks.code_sources("band", band, "vdd")
    deck += f"Vreg vsrc 0 {rail:.6f}\nRring vsrc vldo 0.5\nVring vldo vreg 0\n"
    deck += decks.ring_bias_ic("xring", rail if moved_bias else vreg)
    deck += decks.ring_reset_ic("", rail)
    deck += "Xring vctrl band0 band1 band2 rst n0 n1 n2 n3 n4 n5 n6 n7 vreg 0 ring\n"
    deck += decks.ring_loads()
    deck += f".tran {STEP_PS}p {stop}n 0 {STEP_PS}p\n"
    waves = ["v(n0)", "v(n2)", "v(n4)", "v(n6)", "i(Vring)",
             *[f"v({clock})" for clock in decks.CLOCKS]]
    deck += spice.control([], waves=waves, wave_file=f"{name}.txt")
    return deck, stop * 1e-9


def sensitivity_run(corner, folder, band, vctrl, vreg, name, move, settling):
    deck, stop = sensitivity_deck(corner, band, vctrl, vreg, name, move, settling)
    result = spice.run(deck, folder / name, name, stop_time=stop, nudge=vctrl,
                       transient_op=True)
    return result.waveform(f"{name}.txt")


def late(waves):
    """The waves from the start of the span on."""
    return window(waves, SPAN_NS[0], waves["time"][-1] * 1e9)


def window(waves, begin_ns, end_ns):
    inside = (waves["time"] >= begin_ns * 1e-9) & (waves["time"] <= end_ns * 1e-9)
    return {key: values[inside] for key, values in waves.items()}


def ring_frequency(waves, begin_ns, end_ns):
    return measure.period_and_frequency(decks.n0_crossings(window(waves, begin_ns, end_ns)))[1]


def ring_current(waves, begin_ns, end_ns):
    part = window(waves, begin_ns, end_ns)
    span = part["time"]
    return float(np.trapezoid(part["i(Vring)"], span) / (span[-1] - span[0]))


def delay_series(waves, level, clock, edge=0):
    """Output edge times of one phase and their delays from the ring node that drives it.

    edge 0 takes the rising output edges, which follow a falling node, and edge 1
    the falling output edges, which follow a rising node.
    """
    node, other = DRIVERS[clock]
    ring = measure.crossings(waves["time"], waves[f"v({node})"] - waves[f"v({other})"],
                             0.0, measure.EDGES[1 - edge])
    outputs = measure.crossings(waves["time"], waves[f"v({clock})"], level, measure.EDGES[edge])
    period = measure.period_and_frequency(ring)[0]
    before = np.searchsorted(ring, outputs) - 1
    found = before >= 0
    delay = outputs[found] - ring[before[found]]
    if delay.size < 3 or np.any(delay >= period):
        raise measure.MeasureError(f"{clock}: output edges do not follow the ring's")
    return outputs[found], delay


def buffer_delays(waves, level, begin_ns, end_ns, edge=0):
    """Mean delay from each phase's ring node to its output edge of one kind."""
    part = window(waves, begin_ns, end_ns)
    return {clock: float(np.mean(delay_series(part, level, clock, edge)[1])) for clock in DRIVERS}


class Sensitivity:
    """Ring and buffer sensitivities of one band at one vctrl."""

    def __init__(self, corner, runs, turn_off, buffers=None):
        span = SPAN_NS
        levels = (corner.vdd / 2, turn_off)
        base = runs["base"]
        self.frequency = ring_frequency(base, *span)
        self.k_vdd = (ring_frequency(runs["supply"], *span) - self.frequency) / DELTA
        self.k_fast = (ring_frequency(runs["rail"], *span) - self.frequency) / DELTA

        # Without the bias run, the floor current's path counts as held, which matters
        # only far below 100 MHz
        self.k_dc = self.k_fast
        if "bias" in runs:
            self.k_dc = (ring_frequency(runs["bias"], *span) - self.frequency) / DELTA
        self.current = ring_current(base, *span)
        self.slope_ohm = DELTA / (ring_current(runs["rail"], *span) - self.current)
        self.bias_pole = 1.0 / (2 * math.pi * BIAS_R * corner.res_scale * BIAS_C *
                                corner.cap_scale)

        # Buffers on both edges: settled from the two steady runs, and the step's own
        # settling, or the fast share and pole of another band's buffers
        self.delay_dc = {}
        for edge, level in enumerate(levels):
            still = buffer_delays(base, level, *span, edge)
            moved = buffer_delays(runs["supply"], level, *span, edge)
            for clock in DRIVERS:
                self.delay_dc[edge_name(clock, edge)] = (moved[clock] - still[clock]) / DELTA
        if buffers is not None:
            # Take the other band's fast step as it is, because a ratio to its settled
            # part blows up where that part is near zero (falling edges at tt)
            self.delay_fast = {name: self.delay_dc[name] + buffers.delay_fast[name] -
                               buffers.delay_dc[name] for name in self.delay_dc}
            self.buffer_pole = dict(buffers.buffer_pole)
            return
        self.delay_fast, self.buffer_pole = {}, {}
        for edge, level in enumerate(levels):
            for clock in DRIVERS:
                name = edge_name(clock, edge)
                # Start at the span, because the buffers' first falling edges after
                # the ring's release can come ahead of the ring edge that drives them
                times, stepped = delay_series(late(base), level, clock, edge)
                steady_times, steady = delay_series(late(runs["supply"]), level, clock, edge)
                after = (times > (STEP_AT_NS + SETTLE_FROM_NS) * 1e-9) & \
                    (times <= steady_times[-1])
                excess = stepped[after] - np.interp(times[after], steady_times, steady)
                jump, constant = ripple.settling(times[after], excess, STEP_AT_NS * 1e-9)
                self.delay_fast[name] = self.delay_dc[name] + jump / DELTA
                self.buffer_pole[name] = 1.0 / (2 * math.pi * constant)

    def rail(self, f):
        """Frequency per volt on the rail at f, the floor current's path behind its pole."""
        return self.k_fast + (self.k_dc - self.k_fast) / (1 + 1j * f / self.bias_pole)

    def delay(self, f):
        """Delay per volt of VDD at f for each phase, the self-bias behind its pole."""
        return {clock: self.delay_dc[clock] + (self.delay_fast[clock] - self.delay_dc[clock]) *
                (1j * f / self.buffer_pole[clock]) / (1 + 1j * f / self.buffer_pole[clock])
                for clock in self.delay_dc}

    def show(self, label):
        print(f"  {label}: {self.frequency / 1e9:.4f} GHz, rail {self.k_fast * 1e-9:+.3f} "
              f"MHz/mV fast and {self.k_dc * 1e-9:+.3f} MHz/mV settled, VDD "
              f"{self.k_vdd * 1e-9:+.3f} MHz/mV, ring {self.current * 1e3:.3f} mA and "
              f"{self.slope_ohm:.0f} Ohm", flush=True)
        for name in self.delay_dc:
            print(f"  {label}: {name} delay {self.delay_fast[name] * 1e9:+.4f} ps/mV fast, "
                  f"{self.delay_dc[name] * 1e9:+.4f} ps/mV settled, self-bias pole "
                  f"{self.buffer_pole[name] / 1e6:.0f} MHz", flush=True)


# Regulator transfer from VDD to vreg

def regulator_transfer(corner, folder, vreg, load, slope_ohm, name):
    """vreg over the pin's ripple at SMALL_SIGNAL, with the ring as a Norton load."""
    deck = spice.header(corner, "regulator transfer from VDD")
    deck += supply_network(corner, 0.0).replace(f"Vsrc src 0 {corner.vdd}",
                                                f"Vsrc src 0 dc {corner.vdd} ac 1")
    deck += "Vfast fast 0 0\nXldo vreg fast vdd 0 ldo\n"
    deck += f"Iring vreg 0 dc {load - vreg / slope_ohm:.6e}\nRring vreg 0 {slope_ohm:.1f}\n"
    deck += ".control\nset num_threads=1\noption numdgt=10\nop\n"
    deck += 'let level = v(vreg)\necho "vreg_op = $&level"\n'
    deck += "ac dec 10 1meg 100meg\nlet h = v(vreg)/v(vdd)\nlet pin = v(vdd)/v(src)\n"
    for index, f in ((0, 1e6), (10, 10e6), (20, 100e6)):
        tag = f"{f / 1e6:.0f}"
        deck += (f"let f_{tag} = real(frequency[{index}])\n"
                 f"let hr_{tag} = real(h[{index}])\nlet hi_{tag} = imag(h[{index}])\n"
                 f'echo "grid_{tag} = $&f_{tag}"\n'
                 f'echo "h_re_{tag} = $&hr_{tag}"\necho "h_im_{tag} = $&hi_{tag}"\n')
    deck += 'let pin_100 = abs(pin[20])\necho "pin_100 = $&pin_100"\n'
    deck += ".endc\n.end\n"
    result = spice.run(deck, folder / name, name)
    level = result.figures.get("vreg_op")
    if level is None or abs(level - vreg) > 0.01:
        raise spice.SimulationError(f"{name}: the regulator sits at {level} V, not near {vreg:.4f} V")
    transfer = {}
    for f in SMALL_SIGNAL:
        tag = f"{f / 1e6:.0f}"
        keys = [f"grid_{tag}", f"h_re_{tag}", f"h_im_{tag}"]
        if any(key not in result.figures for key in keys):
            raise spice.SimulationError(f"{name}: no transfer printed at {tag} MHz")
        if abs(result.figures[f"grid_{tag}"] / f - 1) > 1e-6:
            raise spice.SimulationError(f"{name}: the AC grid misses {tag} MHz")
        transfer[f] = complex(result.figures[f"h_re_{tag}"], result.figures[f"h_im_{tag}"])
    return transfer, result.figures["pin_100"]


# Measurements

def transient_phasors(sine, base, level, fall_level):
    """Pin ripple, then rail ripple and edge shifts of the ring and each phase per RIPPLE at the pin.

    Each phase gives its rising edges at level and its falling edges, on which the
    sampler's switch turns off, at fall_level.
    """
    start = FIT_START_NS * 1e-9
    pin = ripple.level_phasor(sine["time"], sine["v(vdd)"], base["time"], base["v(vdd)"],
                              F_RIPPLE, start)
    scale = RIPPLE / pin
    rail = ripple.level_phasor(sine["time"], sine["v(vreg)"], base["time"], base["v(vreg)"],
                               F_RIPPLE, start) * scale
    ring = ripple.edge_phasor(decks.n0_crossings(sine), decks.n0_crossings(base), F_RIPPLE,
                              start) * scale
    outputs = {}
    for edge, at in ((0, level), (1, fall_level)):
        moved, still = decks.output_phases(sine, at), decks.output_phases(base, at)
        for clock in decks.CLOCKS:
            outputs[edge_name(clock, edge)] = ripple.edge_phasor(
                moved[clock][edge], still[clock][edge], F_RIPPLE, start) * scale
    return pin, rail, ring, outputs


def edge_name(clock, edge):
    return clock if edge == 0 else f"{clock} falling"


def edge_pp(phasors, edge):
    """Worst peak-to-peak shift over the phases on one kind of edge."""
    return ripple.worst_pp({name: value for name, value in phasors.items()
                            if name in {edge_name(clock, edge) for clock in decks.CLOCKS}})[1]


def small_signal(sensitivity, transfer, f):
    """Ring and output edge shifts per RIPPLE at the pin, from the sensitivities."""
    moved = sensitivity.rail(f) * transfer[f] + sensitivity.k_vdd
    ring = ripple.ring_shift_per_volt(moved, f, sensitivity.frequency) * RIPPLE
    outputs = {clock: ring + delay * RIPPLE for clock, delay in sensitivity.delay(f).items()}
    return ring, outputs


def error_transfer(loop, f):
    return complex(1.0 / (1.0 + model.open_loop(loop, [f])[0]))


def show_parts(label, ring, outputs, error):
    print(f"  {label}: ring {2 * abs(ring) * 1e12:.4f} ps pp open loop, "
          f"{2 * abs(ring * error) * 1e12:.4f} ps pp through the loop", flush=True)
    for clock, value in outputs.items():
        print(f"  {label}: {clock} {2 * abs(value) * 1e12:.4f} ps pp open loop, buffers "
              f"{2 * abs(value - ring) * 1e12:.4f} ps pp at "
              f"{math.degrees(np.angle(value - ring)):+.1f} degrees", flush=True)
    shaped = ripple.through_loop(ring, outputs, error)
    worst, closed = ripple.worst_pp(shaped)
    _, opened = ripple.worst_pp(outputs)
    print(f"  {label}: worst phase {worst}, {closed * 1e12:.4f} ps pp", flush=True)
    return closed, opened, shaped


def main():
    corner = spice.corner_from_environment()
    folder = corner.folder
    blocks.run_in_background()
    print(f"supply bench at {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C",
          flush=True)
    print(f"supply network: {L_PACKAGE}H package, {R_GRID} Ohm grid, "
          f"{C_DECOUPLING * 1e9:.1f} nF decoupling at the pin", flush=True)

    print("lock point at 3.0 GHz and the pump's currents", flush=True)
    point = blocks.lock_point(corner, folder)
    currents = blocks.pump_table(corner, folder)
    loop, calibration = blocks.calibrated_loop(corner, point.fit, currents, point.band,
                                               point.vctrl)
    figure("lock_band", point.band)
    figure("lock_vctrl_v", point.vctrl)
    figure("gain_code", calibration.code)
    errors = {f: error_transfer(loop, f) for f in SMALL_SIGNAL}
    for f, error in errors.items():
        print(f"  loop at {f / 1e6:.0f} MHz: error transfer {abs(error):.4f} at "
              f"{math.degrees(np.angle(error)):+.1f} degrees, closed loop {abs(1 - error):.4f}",
              flush=True)

    # Regulator states at the lock point and at the middle of the window
    regulator = blocks.Regulator(corner, folder, corner.vdd, tag="ripple_ldo")
    load = float(np.interp(point.vctrl, decks.SWEEP_VCTRL, point.loads))
    middle = decks.LOCK_POINTS[50]
    middle_load = float(np.interp(middle, decks.SWEEP_VCTRL, point.loads))
    state = regulator.state(load)
    cases = {"lock": (point.band, point.vctrl, regulator.level(load)),
             **{f"band{band}": (band, middle, regulator.level(middle_load))
                for band in BANDS_APART}}

    print("ripple runs and sensitivity runs side by side", flush=True)
    calls = [(ripple_run, (corner, folder, point.band, point.vctrl, state, "sine", RIPPLE)),
             (ripple_run, (corner, folder, point.band, point.vctrl, state, "base", 0.0))]
    names = []
    for label, (band, vctrl, vreg) in cases.items():
        # Bands 0 and 7 take the lock point's fast buffer share, and skip the bias run,
        # to keep the bench within its CPU time
        lock = label == "lock"
        moves = MOVES if lock else [move for move in MOVES if move != "bias"]
        for move in moves:
            names.append((label, move))
            calls.append((sensitivity_run, (corner, folder, band, vctrl, vreg,
                                            f"{label}_{move}", move, lock)))
    results = blocks.side_by_side(calls)
    sine, base = results[0], same_nudge(corner, folder, point.band, point.vctrl, state,
                                        results[0], results[1])
    runs = {}
    for (label, move), waves in zip(names, results[2:]):
        runs.setdefault(label, {})[move] = waves
    turn_off = decks.sampler_turn_off(corner, folder)
    figure("sampler_turn_off_v", turn_off)
    sensitivities = {"lock": Sensitivity(corner, runs["lock"], turn_off)}
    for band in BANDS_APART:
        sensitivities[f"band{band}"] = Sensitivity(corner, runs[f"band{band}"], turn_off,
                                                   sensitivities["lock"])
    for label, sensitivity in sensitivities.items():
        sensitivity.show(label)

    # Regulator transfer with each case's ring load
    transfers = blocks.side_by_side([
        (regulator_transfer, (corner, folder, cases[label][2], sensitivity.current,
                              sensitivity.slope_ohm, f"{label}_ac"))
        for label, sensitivity in sensitivities.items()])
    transfers = dict(zip(sensitivities, transfers))

    print("transient at 100 MHz, referred to 5 mV at the pin", flush=True)
    pin, rail, ring, outputs = transient_phasors(sine.waveform("sine.txt"),
                                                 base.waveform("base.txt"), corner.vdd / 2,
                                                 turn_off)
    figure("ripple_source_mv", RIPPLE * 1e3)
    figure("ripple_pin_mv", abs(pin) * 1e3)
    transfer, pin_ac = transfers["lock"]
    figure("ripple_pin_ac_mv", pin_ac * RIPPLE * 1e3)
    figure("vreg_ripple_uv", abs(rail) * 1e6)
    figure("regulator_gain_db", 20 * math.log10(abs(rail) / RIPPLE))
    figure("regulator_gain_ac_db", 20 * math.log10(abs(transfer[F_RIPPLE])))
    closed, opened, shaped = show_parts("transient", ring, outputs, errors[F_RIPPLE])
    figure("jitter_pp_rise_ps", edge_pp(shaped, 0) * 1e12)
    figure("jitter_pp_fall_ps", edge_pp(shaped, 1) * 1e12)
    figure("ring_pp_open_ps", 2 * abs(ring) * 1e12)
    figure("ring_pp_ps", 2 * abs(ring * errors[F_RIPPLE]) * 1e12)
    figure("buffer_pp_ps", max(2 * abs(value - ring) for value in outputs.values()) * 1e12)
    figure("jitter_pp_open_ps", opened * 1e12)
    figure("jitter_pp_ps", closed * 1e12)

    print("small-signal route at the lock point", flush=True)
    for f in SMALL_SIGNAL:
        label = f"{f / 1e6:.0f} MHz"
        ring_small, outputs_small = small_signal(sensitivities["lock"], transfer, f)
        closed_small, opened_small, _ = show_parts(label, ring_small, outputs_small, errors[f])
        if f == F_RIPPLE:
            figure("ring_pp_open_small_ps", 2 * abs(ring_small) * 1e12)
            figure("buffer_pp_small_ps",
                   max(2 * abs(value - ring_small) for value in outputs_small.values()) * 1e12)
            figure("jitter_pp_small_ps", closed_small * 1e12)
        else:
            figure(f"jitter_pp_{f / 1e6:.0f}mhz_ps", closed_small * 1e12)

    print("small-signal route at 100 MHz in bands 0 and 7, middle of the window", flush=True)
    for band in BANDS_APART:
        label = f"band{band}"
        ring_small, outputs_small = small_signal(sensitivities[label], transfers[label][0],
                                                 F_RIPPLE)
        closed_small, _, _ = show_parts(label, ring_small, outputs_small, errors[F_RIPPLE])
        figure(f"jitter_pp_{label}_ps", closed_small * 1e12)

    figure("cpu_s", blocks.cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
