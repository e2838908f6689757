#!/usr/bin/env python3
"""SAHEL loop bench"""

import argparse
import math
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sahel import decks, measure, model, spice  # noqa: E402

N_LOCK = 12
F_TARGET = N_LOCK * decks.F_REF
REF_PERIOD = 1.0 / decks.F_REF
REF_DUTY = 0.45
INITIAL_ERROR = 200e-12
HANDOVER_OFFSET = 10e-12
LOCK_WINDOW = 80e-12
LOCK_CYCLES = 32
SETTLE_NS = 600.0
TRANSISTOR_CYCLES = 10
TRIM_TOLERANCE = 2e-4
RING_STEP_NS = 3.0
RING_START_NS = 1.0
WARMUP_NS = 8.0
LEADIN_NS = 40.0
R_FILTER, C1_FILTER, C2_FILTER = 3.5e3, 29e-12, 0.93e-12


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Block characterisation

LDO_CURRENTS = (0.1e-3, 0.25e-3, 0.5e-3, 1e-3, 1.5e-3, 2e-3, 3e-3, 4e-3, 6e-3)


class Regulator:
    """The transistor regulator's DC operating points against its load current."""

    def __init__(self, corner, folder, supply, temp=None, tag="ldo"):
        self.states = decks.ldo_states(corner, folder, LDO_CURRENTS, supply, temp,
                                       name=f"{tag}_states")
        self.vreg = np.array([state["vreg"] for state in self.states])

    def level(self, current):
        return float(np.interp(current, LDO_CURRENTS, self.vreg))

    def state(self, current):
        """Every inner node interpolated to the given load current."""
        return {name: float(np.interp(current, LDO_CURRENTS,
                                      [state[name] for state in self.states]))
                for name in self.states[0]}


def ring_table(corner, folder, bands=range(8), supply=None, temp=None, tag="ring",
               currents=None):
    """Frequency of every band at the vctrl sweep points.

    The ring runs from the regulator's DC output at its own load current, with the
    buffers and the divider on it. The load is taken from the previous band, so
    the rail error is printed.
    """
    supply = corner.vdd if supply is None else supply
    regulator = Regulator(corner, folder, supply, temp, tag)
    table = {}
    estimate = 1.5e-3
    worst = 0.0
    for band in bands:
        name = f"{tag}_b{band}"
        vreg = regulator.level(estimate)
        deck, stop = decks.oscillator(corner, band, decks.SWEEP_VCTRL, RING_STEP_NS, supply,
                                      temp=temp, start_ns=RING_START_NS, wave_file=f"{name}.txt",
                                      title=f"ring band {band}", vreg=vreg)
        result = spice.run(deck, folder, name, stop_time=stop, nudge=decks.SWEEP_VCTRL[0],
                           transient_op=True)
        waves = result.waveform(f"{name}.txt")
        count = len(decks.SWEEP_VCTRL)
        frequencies = decks.step_frequencies(waves, RING_START_NS, RING_STEP_NS, count)
        loads = decks.step_currents(waves, RING_START_NS, RING_STEP_NS, count)
        worst = max(worst, max(abs(regulator.level(load) - vreg) for load in loads))
        estimate = float(np.mean(loads))
        table[band] = np.array(frequencies)
        if currents is not None:
            currents[band] = np.array(loads)
        print("  band {}: {} GHz, {:.2f} mA".format(
            band, " ".join(f"{f / 1e9:.3f}" for f in frequencies), estimate * 1e3), flush=True)
    figure(f"{tag}_vreg_load_error_mv", worst * 1e3)
    return table


def ring_fit(frequencies):
    """Cubic through the band's sweep points, as frequency against vctrl."""
    return np.polynomial.Polynomial.fit(decks.SWEEP_VCTRL, frequencies, 3)


PUMP_CODES = [(band, 4) for band in range(8)] + [(3, gain) for gain in range(8)]


def pump_table(corner, folder):
    """UP and DN currents for each band at mid gain and each gain at band 3, vctrl at 50%."""
    deck = spice.header(corner, "pump currents")
    deck += "Vsup vdd 0 {vdd}\nVen en 0 {vdd}\n"
    deck += f"Vhold vctrl 0 {decks.LOCK_POINTS[50]}\n"
    deck += "Vup up 0 0\nVupb upb 0 {vdd}\nVdn dn 0 0\nVdnb dnb 0 {vdd}\n"
    for prefix in ("band", "gain"):
        for index in range(3):
            deck += f"V{prefix}{index} {prefix}{index} 0 0\n"
    deck += "Xcp up upb dn dnb vctrl en band0 band1 band2 gain0 gain1 gain2 vdd 0 cp\n"
    deck += ".op\n.control\nset num_threads=1\n"
    vdd = corner.vdd
    for band, gain in PUMP_CODES:
        for prefix, code in (("band", band), ("gain", gain)):
            for index, bit in enumerate(decks.bits(code)):
                deck += f"alter V{prefix}{index} dc = {vdd if bit else 0}\n"
        for direction, up, dn in (("up", vdd, 0), ("dn", 0, vdd)):
            deck += f"alter Vup dc = {up}\nalter Vupb dc = {vdd - up}\n"
            deck += f"alter Vdn dc = {dn}\nalter Vdnb dc = {vdd - dn}\n"
            deck += "op\n"
            deck += f"let i_{direction} = i(Vhold)\n"
            deck += f'echo "i_{direction}_b{band}_g{gain} = $&i_{direction}"\n'
    deck += ".endc\n.end\n"
    result = spice.run(deck, folder, "pump")
    currents = {}
    for band, gain in PUMP_CODES:
        # Vhold sinks what UP pushes into vctrl, so its current is positive for UP
        up = result.figures.get(f"i_up_b{band}_g{gain}")
        dn = result.figures.get(f"i_dn_b{band}_g{gain}")
        if up is None or dn is None:
            raise spice.SimulationError(f"pump run printed no current for band {band} gain {gain}")
        if up <= 0 or dn >= 0:
            raise spice.SimulationError(f"pump current has the wrong sign at band {band} "
                                        f"gain {gain}: up {up:.3e} A, dn {dn:.3e} A")
        currents[band, gain] = (up, -dn)
    return currents


def pump_state(corner, folder, band, gain, vctrl):
    """Operating point of every inner net of the pump, idle and enabled, at the lock point.

    The loop decks start the pump from it, because their operating point falls back
    to a short transient in which the pump's 1 pF bias node does not charge.
    """
    deck = spice.header(corner, "pump operating point")
    deck += "Vsup vdd 0 {vdd}\nVen en 0 {vdd}\n"
    deck += f"Vhold vctrl 0 {vctrl:.6f}\n"
    deck += "Vup up 0 0\nVupb upb 0 {vdd}\nVdn dn 0 0\nVdnb dnb 0 {vdd}\n"
    deck += decks.code_sources("band", band) + decks.code_sources("gain", gain)
    deck += "Xcp up upb dn dnb vctrl en band0 band1 band2 gain0 gain1 gain2 vdd 0 cp\n"
    _, inner = decks.block_nodes("cp")
    deck += ".control\nset num_threads=1\noption numdgt=10\nop\n"
    deck += "".join(f'let p_{node} = v(xcp.{node})\necho "{node} = $&p_{node}"\n'
                    for node in inner)
    deck += ".endc\n.end\n"
    result = spice.run(deck, folder, "pump_state")
    missing = [node for node in inner if node not in result.figures]
    if missing:
        raise spice.SimulationError(f"pump operating point lacks {', '.join(missing)}")
    return {node: result.figures[node] for node in inner}


def pump_current(currents, band, gain):
    """Mean of UP and DN, with band and gain scalings taken as a product."""
    by_band = np.mean(currents[band, 4])
    by_gain = np.mean(currents[3, gain]) / np.mean(currents[3, 4])
    return by_band * by_gain


# Model

def passives(corner):
    return (R_FILTER * corner.res_scale, C1_FILTER * corner.cap_scale,
            C2_FILTER * corner.cap_scale)


def calibrated_loop(corner, fit, currents, band, vctrl):
    """Loop at a lock point after the two-point gain calibration of the logic."""
    low, high = decks.LOCK_POINTS[25], decks.LOCK_POINTS[75]
    kvco_counted = (fit(high) - fit(low)) / (high - low)
    frequency = fit(vctrl)
    n = frequency / decks.F_REF
    per_code = [pump_current(currents, band, gain) for gain in range(8)]
    calibration = model.gain_code(per_code, kvco_counted, n)
    r, c1, c2 = passives(corner)
    kvco = fit.deriv()(vctrl)
    if kvco <= 0:
        raise spice.SimulationError(f"band {band}: gain {kvco:.3e} Hz/V is not positive at "
                                    f"{vctrl} V")
    loop = model.Loop(icp=per_code[calibration.code], kvco=float(kvco), n=float(n),
                      r=r, c1=c1, c2=c2)
    return loop, calibration


def model_figures(corner, fits, currents):
    loops = []
    misses = 0
    print("model: band, lock point, K_vco, gain code, bandwidth, peaking", flush=True)
    for band, fit in fits.items():
        for percent, vctrl in decks.LOCK_POINTS.items():
            loop, calibration = calibrated_loop(corner, fit, currents, band, vctrl)
            misses += 0 if calibration.calibrated else 1
            loops.append(loop)
            print(f"  band {band} at {percent}%: {loop.kvco / 1e9:.2f} GHz/V, code "
                  f"{calibration.code} ({calibration.error * 100:+.1f}%), "
                  f"{model.bandwidth_hz(loop) / 1e6:.2f} MHz, {model.peaking_db(loop):.2f} dB",
                  flush=True)
    result = model.sweep(loops)
    figure("bw_min_mhz", result.bw_min / 1e6)
    figure("bw_max_mhz", result.bw_max / 1e6)
    figure("peaking_db", result.peaking_db)
    figure("gain_calibration_misses", misses)
    return result


def lock_band(fits):
    """Band search: the band whose 50% point is nearest the target."""
    middle = decks.LOCK_POINTS[50]
    return min(fits, key=lambda band: abs(fits[band](middle) - F_TARGET))


def lock_vctrl(fit):
    roots = [root.real for root in (fit - F_TARGET).roots()
             if abs(root.imag) < 1e-9 and decks.WINDOW[0] - 0.05 < root.real < decks.WINDOW[1] + 0.05]
    if not roots:
        raise spice.SimulationError("no lock point for 3.0 GHz in the chosen band")
    return min(roots, key=lambda root: abs(root - decks.LOCK_POINTS[50]))


# Reference and phase measurement

def reference_source(corner, first_edge, rising=True, preamble=None):
    """250 MHz reference at 45% duty with 20 ps edges, through 100 Ohm.

    The first edge of the regular train comes at first_edge and rises or falls as
    asked. A preamble is one earlier edge of the other kind, which a series source
    makes, so that the detector can be cleared of feedback edges that came first.
    """
    edge = 20e-12
    high = REF_DUTY * REF_PERIOD
    if rising:
        low_level, high_level, width = 0.0, corner.vdd, high - edge
    else:
        low_level, high_level, width = corner.vdd, 0.0, REF_PERIOD - high - edge
    text = (f"Vref refsrc refpre PULSE({low_level} {high_level} {first_edge:.6e} {edge} {edge} "
            f"{width:.6e} {REF_PERIOD:.6e})\nRref refsrc ref_in 100\n")
    if preamble is None:
        return text + "Vpre refpre 0 0\n"
    step = corner.vdd if rising else -corner.vdd
    return text + (f"Vpre refpre 0 PWL(0 {step} {preamble:.6e} {step} "
                   f"{preamble + edge:.6e} 0)\n")


def detector_idle_before(ref_edges, fb_edges, at):
    """Whether a tri-state detector fed these edges is idle just before time 'at'."""
    events = sorted([(t, "ref") for t in ref_edges if t < at] +
                    [(t, "fb") for t in fb_edges if t < at])
    up = down = False
    for _, source in events:
        up, down = (True, down) if source == "ref" else (up, True)
        if up and down:
            up = down = False
    return not (up or down)


PLACE_FIRST_EDGE = 1e-9


def align_reference(waves, ref_name, fb_name, level, offset, anchor_after):
    """Reference plan for a run in which ref leads fb by 'offset' at the anchor.

    The anchor is the first fb rising edge after anchor_after in a run with the pump
    off and the reference starting with a rising edge at PLACE_FIRST_EDGE. The whole
    reference grid moves by one shift. The detector pairs each edge with the next
    edge of the other input, so an fb edge that comes before any reference edge, as
    the divider's first edges can, would leave it pairing every fb edge with the
    following reference edge. The plan is the earliest start of the grid, with at
    most one preamble edge in a gap between fb edges, after which the detector is
    idle at the anchor. Returns the plan (first edge, whether it rises, preamble),
    the first fb edge and the time of the reference edge at the anchor.
    """
    t = waves["time"]
    ref = {kind: measure.crossings(t, waves[f"v({ref_name})"], level, kind)
           for kind in ("rise", "fall")}
    fb = {kind: measure.crossings(t, waves[f"v({fb_name})"], level, kind)
          for kind in ("rise", "fall")}

    # Delay of the corrector on each edge, against the source's own edges
    source = {"rise": PLACE_FIRST_EDGE, "fall": PLACE_FIRST_EDGE + REF_DUTY * REF_PERIOD}
    delay = {kind: float(np.min((ref[kind] - source[kind]) % REF_PERIOD)) for kind in ref}

    # Shift the grid so that a ref rise lands 'offset' ahead of the anchor
    anchor = fb["rise"][fb["rise"] > anchor_after][0]
    shift = (anchor - offset - delay["rise"]) - PLACE_FIRST_EDGE
    grid = sorted((base + shift + k * REF_PERIOD, kind) for kind, base in source.items()
                  for k in range(-4, 12))
    grid = [edge for edge in grid if edge[0] >= 0.1e-9]
    fb_edges = np.sort(np.concatenate([fb["rise"], fb["fall"]]))
    anchor_ref = anchor - offset
    other = {"rise": "fall", "fall": "rise"}

    # Earliest start of the grid, then the fewest preamble edges
    for index, (first_edge, kind) in enumerate(grid):
        if first_edge + delay[kind] > anchor_ref - 1e-12:
            break
        arrivals = [edge + delay[edge_kind] for edge, edge_kind in grid[index:]]
        gaps = [0.05e-9] + [float(a + b) / 2 for a, b in zip(fb_edges[:-1], fb_edges[1:])]
        options = [None] + [gap for gap in gaps if gap < first_edge - 0.2e-9]
        for preamble in options:
            extra = [] if preamble is None else [preamble + delay[other[kind]]]
            if detector_idle_before(extra + arrivals, fb_edges, anchor_ref - 1e-12):
                return (first_edge, kind == "rise", preamble), fb_edges[0], anchor_ref
    raise spice.SimulationError("no reference start leaves the detector idle at the anchor")


def edges_of(waves, name, level):
    signal = waves[f"v({name})"]
    return (measure.crossings(waves["time"], signal, level, "rise"),
            measure.crossings(waves["time"], signal, level, "fall"))


def comparisons(ref_edges, fb_edges):
    """Rising and falling offsets of fb from ref, merged in time order."""
    rise, rise_times = measure.signed_offsets(ref_edges[0], fb_edges[0])
    fall, fall_times = measure.signed_offsets(ref_edges[1], fb_edges[1])
    times = np.concatenate([rise_times, fall_times])
    offsets = np.concatenate([rise, fall])
    order = np.argsort(times)
    return times[order], offsets[order]


# Duty corrector preset

def dcc_probes():
    """Waveform names of the duty corrector's inner nets and its integrator port.

    Every inner net is preset from its mean in the settled run, because an
    integrator preset on its capacitor alone starts from an operating point that
    is not its own and slews away at once.
    """
    _, inner = decks.block_nodes("dcc")
    probes = {node: f"v(xdcc.{node})" for node in inner}
    probes["vint"] = "v(vint)"
    return probes


def settle_corrector(corner, folder):
    """State of the duty corrector's capacitors after 600 ns on the 45% reference."""
    probes = dcc_probes()
    deck = spice.header(corner, "duty corrector settling")
    deck += "Vsup vdd 0 {vdd}\nVen en 0 {vdd}\n"
    deck += reference_source(corner, PLACE_FIRST_EDGE)
    deck += "Xdcc ref_in en ref vint vdd 0 dcc\n"
    deck += "Xpfd ref fbq up upb dn dnb vdd 0 pfd\nVfbq fbq 0 0\n"
    deck += ".ic v(xpfd.ref_q)=0 v(xpfd.fb_q)=0\n"
    deck += ".tran 2p 600n 0 2p\n"
    deck += spice.control([], waves=["v(ref)", *probes.values()], wave_file="dcc.txt")
    result = spice.run(deck, folder, "dcc_settle", stop_time=600e-9)
    waves = result.waveform("dcc.txt")

    # Average over the last ten reference cycles
    late = waves["time"] > 560e-9
    rise, fall = edges_of({"time": waves["time"][late], "v(ref)": waves["v(ref)"][late]},
                          "ref", corner.vdd / 2)
    figure("dcc_duty_pct", measure.duty_pct(rise, fall))
    state = quiet_state(waves, probes, late)
    figure("dcc_vint_v", state["vint"])
    return state


def quiet_state(waves, probes, late):
    """Mean of every net that does not switch rail to rail; nets that switch are left free."""
    state = {}
    for node, probe in probes.items():
        values = waves[probe][late]
        if np.ptp(values) < 0.3:
            state[node] = float(np.mean(values))
    if "vint" not in state:
        raise spice.SimulationError("the corrector's integrator did not settle")
    return state


# Settling run: corrector, detector, pump and filter on transistors

BEHAVIOURAL = """* oscillator and dividers, fitted to the oscillator bench at this corner
.subckt vcodiv vctrl fb vdd vss
Bdev vss dev I = ({poly} - {f0:.9e}) * 1e-9
Cdev dev vss 1n
Bfb fbraw vss V = {{vdd}} * (0.5 + 0.5 * tanh(60 * sin(2 * pi * ({f0:.9e} * time + v(dev)) / {n})))
Nbn fbb fbraw vss vss nmos_lvt l=20n nfin=2
Nbp fbb fbraw vdd vdd pmos_lvt l=20n nfin=2
Non fb fbb vss vss nmos_lvt l=20n nfin=4
Nop fb fbb vdd vdd pmos_lvt l=20n nfin=4
Cw1 fbb vss 0.15f
Cw2 fb vss 0.15f
.ends
"""


def behavioural_block(fit):
    """The oscillator and divider as a phase integrator in cycles relative to 3.0 GHz."""
    coefficients = list(fit.convert().coef)
    horner = f"({coefficients[-1]:.9e})"
    for c in reversed(coefficients[:-1]):
        horner = f"({c:.9e} + v(vctrl) * {horner})"
    return BEHAVIOURAL.format(poly=horner, f0=F_TARGET, n=N_LOCK)


def loop_core(corner, band, gain, vctrl, dcc, pump, extra_ic=""):
    deck = "Vsup vdd 0 {vdd}\n"
    deck += "Vdccen dcc_en 0 {vdd}\nVpreset preset 0 0\nVp25 p25 0 0\nVp75 p75 0 0\n"
    deck += decks.code_sources("band", band) + decks.code_sources("gain", gain)
    deck += f".ic v(vctrl)={spice.NUDGE} v(xlf.nz)={vctrl:.6f} {extra_ic}\n"
    deck += decks.state_ic(dcc, "xdcc", {"vint": "vint"})
    deck += decks.state_ic(pump, "xcp", {})
    return deck


# The divided phase starts 0.75 output cycles in, so that fb sits high at the
# operating point and first falls at 1.75 ns, after the reference has started. A
# mid-rail or low fb there stopped the operating point of the settling deck from
# converging.
DEV0 = 0.75


def settling_deck(corner, fit, band, gain, vctrl, dcc, pump, reference, stop_ns,
                  pump_at_ns=None, max_step_ps=2.0, name="settle"):
    deck = spice.header(corner, "loop settling run")
    deck += behavioural_block(fit)
    deck += reference_source(corner, *reference)
    deck += loop_core(corner, band, gain, vctrl, dcc, pump, f"v(xvco.dev)={DEV0}")
    deck += f"Vpump pump_en 0 {pump_source(pump_at_ns)}\n"
    deck += "Xdcc ref_in dcc_en ref vint vdd 0 dcc\n"
    deck += "Xpfd ref fb up upb dn dnb vdd 0 pfd\n"
    deck += ".ic v(xpfd.ref_q)=0 v(xpfd.fb_q)=0\n"
    deck += "Xcp up upb dn dnb vctrl pump_en band0 band1 band2 gain0 gain1 gain2 vdd 0 cp\n"
    deck += "Xlf vctrl preset p25 p75 vdd 0 lf\n"
    deck += "Xvco vctrl fb vdd 0 vcodiv\n"
    deck += f".tran {max_step_ps}p {stop_ns}n 0 {max_step_ps}p\n"
    deck += spice.control([], waves=["v(ref)", "v(fb)", "v(vctrl)", "v(xlf.nz)",
                                     "v(xvco.dev)", *dcc_probes().values()],
                          wave_file=f"{name}.txt")
    return deck


def pump_source(pump_at_ns):
    """Pump enable, off throughout or rising at pump_at_ns."""
    if pump_at_ns is None:
        return "0"
    return f"PWL(0 0 {pump_at_ns:.4f}n 0 {pump_at_ns + 0.02:.4f}n {{vdd}})"


def settling_run(corner, folder, fit, band, gain, vctrl, dcc, pump):
    """Start 200 ps behind, settle for 600 ns, and judge lock."""
    level = corner.vdd / 2

    # Put a ref edge 200 ps ahead of an fb edge, by a short open-loop run
    deck = settling_deck(corner, fit, band, gain, vctrl, dcc, pump, (PLACE_FIRST_EDGE, True),
                         14.0, name="place")
    result = spice.run(deck, folder, "place", stop_time=14e-9, nudge=vctrl)
    plan, _, aligned = align_reference(result.waveform("place.txt"), "ref", "fb", level,
                                       INITIAL_ERROR, 3e-9)

    # Wake the pump just before the first counted comparison
    pump_at = aligned - 0.6e-9
    deck = settling_deck(corner, fit, band, gain, vctrl, dcc, pump, plan, SETTLE_NS,
                         pump_at_ns=pump_at * 1e9, name="settle")
    started = time.monotonic()
    result = spice.run(deck, folder, "settle", stop_time=SETTLE_NS * 1e-9, nudge=vctrl)
    figure("settling_run_s", time.monotonic() - started)
    waves = result.waveform("settle.txt")
    times, offsets = comparisons(edges_of(waves, "ref", level), edges_of(waves, "fb", level))
    times, offsets = times[times > pump_at], offsets[times > pump_at]

    # Lock: 32 reference cycles, both comparisons inside the window, then held
    start = measure.lock_index(offsets, LOCK_WINDOW, 2 * LOCK_CYCLES)
    held = start is not None and measure.holds_lock(offsets, LOCK_WINDOW, start)
    fb_rise = edges_of(waves, "fb", level)[0]
    late = fb_rise[fb_rise > (SETTLE_NS - 4 * LOCK_CYCLES) * 1e-9]
    fb_frequency = measure.period_and_frequency(late)[1]
    frequency_error = abs(fb_frequency / decks.F_REF - 1)
    locked = held and frequency_error < 1e-3
    figure("settle_lock_ns", times[start] * 1e9 if start is not None else -1)
    figure("settle_frequency_error_pct", frequency_error * 100)
    figure("settle_first_offset_ps", offsets[0] * 1e12)
    final = {
        "vctrl": float(waves["v(vctrl)"][-1]),
        "nz": float(waves["v(xlf.nz)"][-1]),
        "dcc": quiet_state(waves, {node: dcc_probes()[node] for node in dcc},
                           waves["time"] > (SETTLE_NS - 40) * 1e-9),
        "offset": float(np.mean(offsets[-16:])),
    }
    figure("settle_final_offset_ps", final["offset"] * 1e12)
    return locked, times, offsets, final


def cycle_means(times, offsets):
    """Mean of each comparison and the next, so that a duty error cancels."""
    if offsets.size < 4:
        raise measure.MeasureError("too few comparisons to average over reference cycles")
    pairs = offsets.size // 2
    means = (offsets[0:2 * pairs:2] + offsets[1:2 * pairs:2]) / 2
    return times[0:2 * pairs:2], means


def step_mismatch(corner, fit, currents, band, gain, times, offsets):
    """Largest gap between the settling run and the model's step response, in % of the step.

    Both are taken as the mean of the rising and falling comparisons of each
    reference cycle.
    """
    r, c1, c2 = passives(corner)
    vctrl = lock_vctrl(fit)
    loop = model.Loop(icp=pump_current(currents, band, gain), kvco=float(fit.deriv()(vctrl)),
                      n=N_LOCK, r=r, c1=c1, c2=c2)
    times, means = cycle_means(times, offsets)
    step = means[0]
    elapsed = times - times[0]
    predicted = model.phase_error_step(loop, elapsed, step)
    figure("step_ps", step * 1e12)
    return measure.step_mismatch_pct(elapsed, means, elapsed, predicted, step)


# Transistor run: every block on transistors

def trim_vctrl(corner, folder, band, vctrl, fit, regulator):
    """Open-loop regulator and ring: vctrl for 3.0 GHz within 0.02%, or fail.

    The regulator starts from its DC state at the ring's load and drifts while the
    ring runs, so the frequency is taken over the same span as the ten cycles of the
    transistor run, after the same lead-in.
    """
    slope = float(fit.deriv()(vctrl))
    history = []
    stop_ns = LEADIN_NS + TRANSISTOR_CYCLES * REF_PERIOD * 1e9 / 2
    for attempt in range(6):
        name = f"trim{attempt}"
        deck, stop = decks.oscillator(corner, band, [vctrl], stop_ns - RING_START_NS,
                                      corner.vdd, start_ns=RING_START_NS, max_step_ps=1.67,
                                      wave_file=f"{name}.txt", title="open-loop trim",
                                      regulator=regulator)
        result = spice.run(deck, folder, name, stop_time=stop, nudge=vctrl)
        vctrl += result.figures[f"{name}_nudge_uv"] * 1e-6
        edges = decks.n0_crossings(result.waveform(f"{name}.txt"))
        frequency = measure.period_and_frequency(edges[edges > LEADIN_NS * 1e-9])[1]
        history.append((vctrl, frequency))
        error = frequency / F_TARGET - 1
        print(f"  trim {attempt}: vctrl {vctrl:.5f} V gives {frequency / 1e9:.5f} GHz "
              f"({error * 100:+.4f}%)", flush=True)
        if abs(error) < TRIM_TOLERANCE:
            return vctrl, frequency
        if len(history) > 1 and history[-1][0] != history[-2][0]:
            (v1, f1), (v2, f2) = history[-2], history[-1]
            if f2 != f1:
                slope = (f2 - f1) / (v2 - v1)
        vctrl = vctrl - (frequency - F_TARGET) / slope
    raise spice.SimulationError("open-loop trim did not reach 3.0 GHz within 0.02%")


def macro_deck(corner, band, gain, vctrl, nz, dcc, pump, regulator, reference, pump_at_ns,
               stop_ns, max_step_ps, name):
    deck = spice.header(corner, "loop on transistors", divider=True)
    deck += f".include {ROOT / 'circuits' / 'sahel.sp'}\n"
    deck += reference_source(corner, *reference)
    deck += "Vsup vdd 0 {vdd}\nVmid vmid 0 {vdd/2}\n"
    deck += "Vdccen dcc_en 0 {vdd}\nVpreset preset 0 0\nVp25 p25 0 0\nVp75 p75 0 0\n"
    deck += "Vfast fast 0 0\nVrst ring_rst 0 PWL(0 {vdd} 50p {vdd} 70p 0)\n"
    deck += f"Vpump pump_en 0 {pump_source(pump_at_ns)}\n"
    s0, s1 = decks.DIVIDER_SELECT[N_LOCK]
    deck += f"Vns0 nsel0 0 {{{'vdd' if s0 else 0}}}\nVns1 nsel1 0 {{{'vdd' if s1 else 0}}}\n"
    deck += decks.code_sources("band", band) + decks.code_sources("gain", gain)
    deck += ("Xs ref_in clk0 clk90 clk180 clk270 nsel0 nsel1 band0 band1 band2 gain0 gain1 "
             "gain2 dcc_en pump_en preset p25 p75 fast ring_rst vdd 0 sahel\n")
    for clock in decks.CLOCKS:
        deck += decks.SAMPLER.format(name=clock, node=clock)
    deck += decks.divider_ic("xs.xdiv57")
    deck += ".ic v(xs.xpfd.ref_q)=0 v(xs.xpfd.fb_q)=0\n"
    deck += (f".ic v(xs.vctrl)={spice.NUDGE} v(xs.xlf.nz)={nz:.6f} "
             f"v(xs.vreg)={regulator['vreg']:.6f} {decks.ldo_ic(regulator, 'xs.xldo.')}\n")
    deck += decks.state_ic(dcc, "xs.xdcc", {"vint": "xs.vint"})
    deck += decks.state_ic(pump, "xs.xcp", {})
    deck += f".tran {max_step_ps}p {stop_ns}n 0 {max_step_ps}p\n"
    deck += spice.control([], waves=["v(xs.ref)", "v(xs.fb)", "v(clk0)", "v(xs.vctrl)",
                                     "i(Vsup)", "v(ref_in)"], wave_file=f"{name}.txt")
    return deck


def trimmed_start(corner, folder, fit, band, settled, loads):
    """Trimmed vctrl, with the settled filter offset carried over, and the regulator state."""
    vctrl_fit = lock_vctrl(fit)
    load = float(np.interp(vctrl_fit, decks.SWEEP_VCTRL, loads))
    regulator = Regulator(corner, folder, corner.vdd, tag="trim").state(load)
    figure("ring_load_ma", load * 1e3)
    vctrl, _ = trim_vctrl(corner, folder, band, vctrl_fit, fit, regulator)
    shift = vctrl - settled["vctrl"]
    figure("trim_vctrl_v", vctrl)
    figure("trim_shift_mv", shift * 1e3)
    return vctrl, settled["nz"] + shift, regulator


def transistor_run(corner, folder, band, gain, start, dcc, pump, offset, cycles, max_step_ps,
                   tag):
    """Every block on transistors, from a trimmed start with fb 'offset' behind ref."""
    vctrl, nz, regulator = start
    level = corner.vdd / 2

    # Find where fb rises with the pump off, then put a ref edge 'offset' ahead of it
    place_ns = WARMUP_NS + 4.5
    deck = macro_deck(corner, band, gain, vctrl, nz, dcc, pump, regulator,
                      (PLACE_FIRST_EDGE, True), None, place_ns, max_step_ps, f"{tag}_place")
    result = spice.run(deck, folder, f"{tag}_place", stop_time=place_ns * 1e-9, nudge=vctrl)
    plan, _, aligned = align_reference(result.waveform(f"{tag}_place.txt"), "xs.ref", "xs.fb",
                                       level, offset, WARMUP_NS * 1e-9)

    # Wake the pump a whole number of periods later, once the corrector has recovered
    # from the start of the reference
    aligned += math.ceil((LEADIN_NS * 1e-9 - aligned) / REF_PERIOD) * REF_PERIOD
    pump_at_ns = aligned * 1e9 - 0.6
    stop_ns = aligned * 1e9 + cycles * REF_PERIOD * 1e9 + 0.5
    started = time.monotonic()
    deck = macro_deck(corner, band, gain, vctrl, nz, dcc, pump, regulator, plan,
                      pump_at_ns, stop_ns, max_step_ps, tag)
    result = spice.run(deck, folder, tag, stop_time=stop_ns * 1e-9, nudge=vctrl)
    figure(f"{tag}_run_s", time.monotonic() - started)
    return result.waveform(f"{tag}.txt"), pump_at_ns * 1e-9


def judge_cycles(corner, waves, pump_at):
    level = corner.vdd / 2
    t = waves["time"]
    ref = edges_of(waves, "xs.ref", level)
    fb = edges_of(waves, "xs.fb", level)
    clk0 = measure.crossings(t, waves["v(clk0)"], level, "rise")

    # N output cycles in every reference cycle after the pump wakes
    ref_rise = ref[0][ref[0] > pump_at]
    counts = [int(np.sum((clk0 >= a) & (clk0 < b))) for a, b in zip(ref_rise[:-1], ref_rise[1:])]
    count_ok = len(counts) >= TRANSISTOR_CYCLES - 1 and all(c == N_LOCK for c in counts)
    figure("cycles_counted", len(counts))
    figure("count_ok", int(count_ok))

    # Correction sign: fb lagging must raise vctrl over the first reference cycle
    times, offsets = comparisons(ref, fb)
    times, offsets = times[times > pump_at], offsets[times > pump_at]
    vctrl = waves["v(xs.vctrl)"]
    before = np.interp(pump_at, t, vctrl)
    after = np.interp(pump_at + REF_PERIOD, t, vctrl)
    sign_ok = (after - before) * offsets[0] > 0
    figure("first_offset_ps", offsets[0] * 1e12)
    figure("vctrl_step_mv", (after - before) * 1e3)
    figure("sign_ok", int(sign_ok))

    # Spurs from clk0 over whole reference periods
    window = (clk0 >= ref_rise[0]) & (clk0 < ref_rise[0] + (len(ref_rise) - 1) * REF_PERIOD)
    spur_250 = measure.spur_dbc(clk0[window], decks.F_REF)
    spur_500 = measure.spur_dbc(clk0[window], 2 * decks.F_REF)

    # Static phase error over the last five reference cycles
    rise_ref = ref[0][ref[0] > pump_at]
    fall_ref = ref[1][ref[1] > pump_at]
    error = measure.static_phase_error(rise_ref, fall_ref, fb[0][fb[0] > pump_at],
                                       fb[1][fb[1] > pump_at], last=5)
    signed = measure.signed_static_phase_error(rise_ref, fall_ref, fb[0][fb[0] > pump_at],
                                               fb[1][fb[1] > pump_at], last=5)

    # Power over whole reference cycles
    span = (t >= ref_rise[0]) & (t <= ref_rise[-1])
    current = -np.trapezoid(waves["i(Vsup)"][span], t[span]) / (t[span][-1] - t[span][0])
    power = current * corner.vdd
    return {
        "count_ok": count_ok, "sign_ok": sign_ok, "spur_250": spur_250, "spur_500": spur_500,
        "static": error, "signed": signed, "power": power,
    }


def time_slice(corner, folder, band, gain, vctrl, dcc, pump, loads, max_step_ps):
    """CPU time of 10 ns of the whole transistor deck, and the settling run it implies."""
    load = float(np.interp(vctrl, decks.SWEEP_VCTRL, loads))
    regulator = Regulator(corner, folder, corner.vdd, tag="slice").state(load)
    deck = macro_deck(corner, band, gain, vctrl, vctrl, dcc, pump, regulator,
                      (PLACE_FIRST_EDGE, True), 0.5, 10.0, max_step_ps, "slice")
    result = spice.run(deck, folder, "slice", stop_time=10e-9, nudge=vctrl)
    figure("slice_10ns_s", result.seconds)
    figure("projected_settling_min", result.seconds * SETTLE_NS / 10.0 / 60.0)


def full_run(corner, folder, fit, band, gain, vctrl, dcc, pump, loads, max_step_ps):
    """The whole settling run with every block on transistors."""
    start = trimmed_start(corner, folder, fit, band,
                          {"vctrl": vctrl, "nz": vctrl, "offset": 0.0}, loads)
    cycles = int(round(SETTLE_NS * 1e-9 / REF_PERIOD))
    waves, pump_at = transistor_run(corner, folder, band, gain, start, dcc, pump, INITIAL_ERROR,
                                    cycles, max_step_ps, "full")
    level = corner.vdd / 2
    ref = edges_of(waves, "xs.ref", level)
    fb = edges_of(waves, "xs.fb", level)
    times, offsets = comparisons(ref, fb)
    times, offsets = times[times > pump_at], offsets[times > pump_at]
    figure("full_first_offset_ps", offsets[0] * 1e12)
    start_index = measure.lock_index(offsets, LOCK_WINDOW, 2 * LOCK_CYCLES)
    held = start_index is not None and measure.holds_lock(offsets, LOCK_WINDOW, start_index)
    fb_rise = fb[0][fb[0] > times[-1] - 4 * LOCK_CYCLES * REF_PERIOD]
    frequency_error = abs(measure.period_and_frequency(fb_rise)[1] / decks.F_REF - 1)
    figure("full_lock_ns", (times[start_index] - pump_at) * 1e9 if start_index is not None else -1)
    figure("full_frequency_error_pct", frequency_error * 100)
    figure("full_locked", int(held and frequency_error < 1e-3))
    late = [edges[edges > times[-1] - 20 * REF_PERIOD] for edges in (*ref, *fb)]
    figure("full_static_phase_error_ps", measure.static_phase_error(*late, last=10) * 1e12)
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-only", action="store_true", help="stop after the model")
    parser.add_argument("--full", action="store_true",
                        help="settle from the 200 ps error with every block on transistors")
    parser.add_argument("--review-f2", action="store_true",
                        help="time a 10 ns slice and repeat the ten cycles at 1 ps steps")
    parser.add_argument("--step-ps", type=float, default=1.67)
    arguments = parser.parse_args()

    corner = spice.corner_from_environment()
    folder = corner.folder
    print(f"loop bench at {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C",
          flush=True)

    print("characterising the ring in every band", flush=True)
    loads = {}
    table = ring_table(corner, folder, currents=loads)
    fits = {band: ring_fit(frequencies) for band, frequencies in table.items()}
    print("characterising the pump", flush=True)
    currents = pump_table(corner, folder)
    for (band, gain), (up, dn) in sorted(currents.items()):
        print(f"  band {band} gain {gain}: up {up * 1e6:.2f} uA, dn {dn * 1e6:.2f} uA", flush=True)
    model_figures(corner, fits, currents)
    if arguments.model_only:
        return 0

    band = lock_band(fits)
    fit = fits[band]
    vctrl = lock_vctrl(fit)
    kvco = fit.deriv()(vctrl)
    per_code = [pump_current(currents, band, gain) for gain in range(8)]
    low, high = decks.LOCK_POINTS[25], decks.LOCK_POINTS[75]
    calibration = model.gain_code(per_code, (fit(high) - fit(low)) / (high - low), N_LOCK)
    gain = calibration.code
    figure("band", band)
    figure("gain_code", gain)
    figure("lock_vctrl_v", vctrl)
    figure("kvco_ghz_per_v", kvco / 1e9)

    print("settling the duty corrector", flush=True)
    dcc = settle_corrector(corner, folder)
    pump = pump_state(corner, folder, band, gain, vctrl)

    if arguments.full:
        return full_run(corner, folder, fit, band, gain, vctrl, dcc, pump, loads[band],
                        arguments.step_ps)
    if arguments.review_f2:
        time_slice(corner, folder, band, gain, vctrl, dcc, pump, loads[band], arguments.step_ps)

    print("settling run", flush=True)
    settle_locked, times, offsets, settled = settling_run(corner, folder, fit, band, gain,
                                                          vctrl, dcc, pump)
    figure("settle_locked", int(settle_locked))
    mismatch = step_mismatch(corner, fit, currents, band, gain, times, offsets)
    figure("step_mismatch_pct", mismatch)

    print("ten reference cycles on transistors", flush=True)
    start = trimmed_start(corner, folder, fit, band, settled, loads[band])
    waves, pump_at = transistor_run(corner, folder, band, gain, start, settled["dcc"], pump,
                                    settled["offset"] + HANDOVER_OFFSET, TRANSISTOR_CYCLES,
                                    arguments.step_ps, "cycles")
    cycles = judge_cycles(corner, waves, pump_at)
    figure("locked", int(settle_locked and cycles["count_ok"] and cycles["sign_ok"]))
    figure("spur_250_dbc", cycles["spur_250"])
    figure("spur_500_dbc", cycles["spur_500"])
    figure("static_phase_error_ps", cycles["static"] * 1e12)
    figure("signed_static_phase_error_ps", cycles["signed"] * 1e12)
    figure("power_mw", cycles["power"] * 1e3)

    if arguments.review_f2:
        waves, pump_at = transistor_run(corner, folder, band, gain, start, settled["dcc"], pump,
                                        settled["offset"] + HANDOVER_OFFSET, TRANSISTOR_CYCLES,
                                        1.0, "fine")
        fine = judge_cycles(corner, waves, pump_at)
        figure("fine_spur_250_dbc", fine["spur_250"])
        figure("fine_spur_500_dbc", fine["spur_500"])
        figure("spur_step_gap_db", max(abs(fine["spur_250"] - cycles["spur_250"]),
                                       abs(fine["spur_500"] - cycles["spur_500"])))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
