#!/usr/bin/env python3
"""SAHEL loop bench"""

import argparse
import concurrent.futures
import math
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sahel import (blocks, cosim, dcosim, decks, judge, logic_cases, loop_noise,  # noqa: E402
                   measure, model, noise, plant, slots, spice)
from sahel.blocks import F_TARGET, N_LOCK, figure  # noqa: E402
from sahel.judge import PLACE_FIRST_EDGE, REF_DUTY, REF_PERIOD, REF_RAMP  # noqa: E402

INITIAL_ERROR = 200e-12
LOCK_WINDOW = 80e-12
LOCK_CYCLES = 32
# The lock detector raises its flag about 150 ns after the pump wakes at every corner,
# so 300 ns leaves about 130 ns (33 reference cycles, more than the 32 that raise it)
# over which it must hold. The run was 600 ns, then 400 ns, and took about 2060 CPU-s
# a corner at 400 ns and 2 ps steps on the machine of the CI of e6294fb, the largest
# single run of the sign-off.
SETTLE_NS = 300.0

# The settling run's largest time step. Its edges are held to the local truncation
# error either way, so the larger step only lengthens the quiet stretches between
# comparisons.
SETTLE_STEP_PS = 3.0

# The corrector is enabled after 2 ns, as the sequencer does, so its integrator starts
# from vref. 300 ns served at tt and ff but left it moving 1.2 mV in 40 ns at ss.
DCC_ENABLE_NS = 2.0
DCC_SETTLE_NS = 500.0
DCC_SETTLED_MV = 0.5

# The corrector settles at 5 ps steps and runs only its last 80 ns, the two spans of
# the settle check, at the transistor runs' step from the coarse run's state. At every
# corner the nets it hands over matched those of one 500 ns run at 1.67 ps to 0.02 mV,
# and its duty to 0.001%, for 300 CPU-s (200 and 100) in place of 600 at tt.
DCC_COARSE_STEP_PS = 5.0
DCC_FINE_NS = 80.0

TRANSISTOR_CYCLES = 10
STEP_CYCLES = 14
# The step comes at the start of the judged cycles, and the two runs' difference
# before it is read over the last two cycles of the pre-roll
BEFORE_STEP = 0
BALANCE_CYCLES = 2

# The transistor runs start with ref and fb aligned, a few ps from the loop's own
# offset, so the pump wakes six cycles ahead of the judged ones to let it move there.
# What is left shows in the wake offsets and the count of settled cycles.
PREROLL_CYCLES = 6
PHASE_STEP = 40e-12
# The corrector's output must hold its duty to 0.05% from the pump's wake to the end
# of the judged cycles
REF_DUTY_HOLD = 0.05
# Spur floors are read where no reference harmonic falls, over an even number of
# reference cycles so that both frequencies fit whole periods
SPUR_FLOOR_AT = (1.5 * decks.F_REF, 2.5 * decks.F_REF)
CORRECTION_PERIODS = 4
STATIC_LIMIT = 25e-12
# The macro's fb_clk reaches the logic at the end of its route, where the clock root's
# gates sit, and must swing 90% of the supply there or more
FB_CLK_ROOT = "fb_root"
FB_CLK_SWING = 0.9
TRIM_TOLERANCE = 2e-4
# The transistor regulator and ring at 1.67 ps steps needed 2.7 mV (tt), 8.0 mV (ss)
# and 0.7 mV (ff) less vctrl than the band table (clean-clone CI of 806e852), so the
# two points span them with room at both ends. Over 14 mV the straight line between
# them is off the curve by about 3e-5 at most (ff: four points 6 mV apart bent by
# 0.2 MHz from line to line), against the 2e-4 tolerance. At 2.5 ps steps ss needed
# 7.1 mV less (make loop CORNER=ss at ede02b8).
TRIM_PAIR = (-0.012, 0.002)
WARMUP_NS = 8.0
LEADIN_NS = 16.0
# The open-loop frequency handed to the loop is read over the last cycles before the wake
OPEN_LOOP_CYCLES = 2

# Relative tolerance of the loop's transient runs; --reltol sets it for a comparison
RELTOL = 1e-4

# Largest time step of the transistor runs (trim, placing, judged cycles, phase step)
# and of the corrector's last stretch; --step-ps sets it for a comparison. At 2.5 ps
# in place of 1.67 (make loop CORNER=ss, at ede02b8 with 2.5 ps against e19824a at
# 1.67 ps) the static phase error read 0.58 against 0.50 ps, the spurs -84.4 and
# -98.2 against -89.8 and -103.1 dBc, the model agreement 4.05 against 4.21%, the
# power 1.110 against 1.109 mW and the trimmed vctrl 0.30186 against 0.30178 V,
# and the judged-cycle and step runs took 1245 and 1295 s against 1469 and 1511
# with more runs beside them.
TRANSISTOR_STEP_PS = 2.5


# Model

def model_figures(corner, fits, currents):
    loops = []
    misses = 0
    print("model: band, lock point, K_vco, gain code, bandwidth, peaking", flush=True)
    for band, fit in fits.items():
        for percent, vctrl in decks.LOCK_POINTS.items():
            loop, calibration = blocks.calibrated_loop(corner, fit, currents, band, vctrl)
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


# Noise

PHASE_NOISE_TABLE = "phase_noise.txt"
PHASE_NOISE_GRID = np.logspace(4, 9, 101)


def noise_modules():
    """The ring's and the edges' noise sources, which the estimate cannot go without."""
    try:
        from sahel.edge_noise import edge_noise
        from sahel.ring_noise import ring_noise
    except ModuleNotFoundError as error:
        raise spice.SimulationError(f"the noise model needs {error.name}") from None
    return ring_noise, edge_noise


def jitter_figures(corner, folder, fits, currents, loads, modules):
    """Integrated jitter and phase noise at the 3.0 GHz lock point, from device noise.

    Returns the ring's rail sensitivity and the rail level there, for the cold start.
    """
    ring_noise, edge_noise = modules

    # Find the lock point as the logic does
    band = blocks.lock_band(fits)
    fit = fits[band]
    vctrl = blocks.lock_vctrl(fit)
    loop, calibration = blocks.calibrated_loop(corner, fit, currents, band, vctrl)
    load = float(np.interp(vctrl, decks.SWEEP_VCTRL, loads[band]))
    vreg = blocks.Regulator(corner, folder, corner.vdd, tag="noise_ldo").level(load)
    point = blocks.LockPoint(band, vctrl, vreg, fit, np.asarray(loads[band]))
    print(f"noise at 3.0 GHz: band {band}, vctrl {vctrl:.4f} V, gain code {calibration.code}, "
          f"vreg {vreg:.4f} V at {load * 1e3:.3f} mA; pump, detector, regulator and rail "
          f"runs side by side with the ring and edge sources", flush=True)

    figure("noise_kvco_ghz_per_v", loop.kvco / 1e9)
    figure("noise_icp_ua", loop.icp * 1e6)
    figure("noise_bw_mhz", model.bandwidth_hz(loop) / 1e6)

    # Run every independent simulation side by side
    work = folder / "noise"
    step = loop_noise.RAIL_STEP
    rail_runs = [(loop_noise.ring_point, (corner, work, band, vctrl, vreg + sign * step,
                                          f"rail{tag}_{side}", tap))
                 for tag, tap in (("", None), ("_held", vreg))
                 for side, sign in (("low", -1), ("high", 1))]
    results = blocks.side_by_side([
        (loop_noise.pump_noise, (corner, work, calibration.code, vctrl)),
        (loop_noise.reset_pulse, (corner, work, calibration.code, vctrl)),
        (loop_noise.regulator_noise, (corner, work, load)),
        *rail_runs,
        (ring_noise, (corner, folder, point)),
        (edge_noise, (corner, folder, point))])
    pump, fraction, regulator, low, high, held_low, held_high, ring_sources, edge_sources = results

    # Detector and pump
    figure("reset_pulse_ps", fraction / (2 * decks.F_REF) * 1e12)
    figure("pump_on_fraction", fraction)
    for label, at in (("100khz", 1e5), ("1mhz", 1e6), ("100mhz", 1e8)):
        density = np.interp(at, pump.frequencies, pump.on)
        figure(f"pump_noise_{label}_pa", math.sqrt(density) * 1e12)
    pump_source = noise.pump_source(pump.frequencies, pump.on, pump.off, fraction, loop.icp,
                                    decks.F_REF)

    # Regulator on the ring's rail
    k_reg = loop_noise.rail_sensitivity(low, high)
    k_held = loop_noise.rail_sensitivity(held_low, held_high)
    pole = loop_noise.tap_pole_hz(corner)
    figure("rail_low_ghz", low.frequency / 1e9)
    figure("rail_high_ghz", high.frequency / 1e9)
    figure("kreg_ghz_per_v", k_reg / 1e9)
    figure("kreg_held_tap_ghz_per_v", k_held / 1e9)
    figure("ring_tap_pole_khz", pole / 1e3)
    for label, at in (("1mhz", 1e6), ("10mhz", 1e7)):
        density = np.interp(at, regulator.frequencies, regulator.psd)
        figure(f"regulator_noise_{label}_nv", math.sqrt(density) * 1e9)
    rail_source = noise.rail_source(regulator.frequencies, regulator.psd, k_reg, k_held, pole,
                                    F_TARGET)

    # Integrate every source through the loop
    sources = [pump_source, noise.resistor_source(loop, corner.temp, F_TARGET), rail_source,
               *ring_sources, *edge_sources]
    print("jitter estimate, 100 kHz to 125 MHz: device noise through the model, flicker "
          "from the BSIM-CMG defaults", flush=True)
    result = noise.jitter(loop, sources)
    for name, sigma in result.by_source.items():
        figure(f"jitter_{name}_ps", sigma * 1e12)
    figure("jitter_ps", result.total * 1e12)

    # Phase noise by source, and the table for the plots
    levels = noise.phase_noise_dbc(loop, sources, PHASE_NOISE_GRID, F_TARGET)
    spot = noise.phase_noise_dbc(loop, sources, np.array([1e6, 1e7]), F_TARGET)["total"]
    figure("pn_1mhz_dbc", spot[0])
    figure("pn_10mhz_dbc", spot[1])
    names = list(levels)
    np.savetxt(folder / PHASE_NOISE_TABLE,
               np.column_stack([PHASE_NOISE_GRID] + [levels[name] for name in names]),
               fmt="%.6g", header="frequency_hz " + " ".join(names))
    print(f"  phase noise by source in {folder / PHASE_NOISE_TABLE}", flush=True)

    # Power of the regulator, ring and buffers for the figure of merit
    supply = (low.supply_current + high.supply_current) / 2
    rail = (low.rail_current + high.rail_current) / 2
    power = corner.vdd * (supply + rail + regulator.quiescent)
    figure("noise_power_mw", power * 1e3)
    figure("jitter_fom_db", noise.figure_of_merit_db(result.total, power))
    return k_reg, vreg


def cold_start_figures(corner, folder, fits, currents, k_reg, vreg):
    """Lock time from reset at N = 12 with the register defaults: the logic in Icarus
    around the plant built from this run's fits, pump currents and rail sensitivity.
    """
    print("cold start: regulator start-up, then the logic around the plant", flush=True)
    start = blocks.regulator_start(corner, folder / "cold_ldo")
    figure("start_tau_slow_us", start.tau_slow * 1e6)
    figure("start_wake_share", start.wake)
    source = {"generator": "python3 benches/loop.py --model-only", "corner": corner.name,
              "commit": "model run"}
    parameters = plant.Parameters.from_dict(plant.parameters(
        fits, currents, blocks.passives(corner), k_reg, vreg, start, source))
    vvp = cosim.compile_bench(folder / "cold")
    lock_ns, run = logic_cases.cold_start_ns(vvp, parameters, folder / "cold")
    figure("cold_band", run.outputs.band)
    figure("cold_gain_code", run.outputs.gain)
    figure("lock_time_ns", lock_ns)


# Reference

def reference_edges(first_edge, rising, stop, step_at=None, step=0.0, duty=REF_DUTY):
    """Edge times and directions of the reference, shifted by step from step_at on."""
    edges = []
    start = first_edge if rising else first_edge - duty * REF_PERIOD
    cycle = 0
    while True:
        base = start + cycle * REF_PERIOD
        for moment, up in ((base, True), (base + duty * REF_PERIOD, False)):
            if moment < first_edge - 1e-15:
                continue
            if step_at is not None and moment >= step_at:
                moment += step
            if moment > stop:
                return edges
            edges.append((moment, up))
        cycle += 1


def reference_source(corner, first_edge, rising=True, stop=1e-6, step_at=None, step=0.0,
                     duty=REF_DUTY):
    """250 MHz reference with 20 ps edges, through 100 Ohm.

    The first edge comes at first_edge and rises or falls as asked, and every edge
    from step_at on comes later by step. A first edge up to one ramp before zero is
    already under way at zero, and the source starts on its ramp.
    """
    level = 0.0 if rising else corner.vdd
    points = [(0.0, level)]
    for moment, up in reference_edges(first_edge, rising, stop, step_at, step, duty):
        new = corner.vdd if up else 0.0
        if moment + REF_RAMP <= 0:
            raise ValueError(f"a reference edge at {moment:.4e} s ends before the run starts")

        # Start on the ramp of an edge under way at zero
        if moment > 0:
            points.append((moment, level))
        else:
            points[0] = (0.0, level + (new - level) * -moment / REF_RAMP)
        points.append((moment + REF_RAMP, new))
        level = new
    text = " ".join(f"{moment:.6e} {value:.6g}" for moment, value in points)
    return f"Vref refsrc 0 PWL({text})\nRref refsrc ref_in 100\n"


def tolerance():
    return f".options reltol={RELTOL:g}\n"


def starts_high(reference):
    """Whether a reference plan (first edge, rising, preset) starts at VDD."""
    return not reference[1]


def detector_ic(reference, pfd="xpfd"):
    """.ic of the detector's latches and its ref delay line at the reference's starting level.

    The whole transistor deck found no operating point at tt, with any nudge of vctrl,
    until the delay line was seeded. Each level is the one the circuit settles to, so
    the seeds move the operating point nowhere. A latch preset by the plan stands for
    one earlier edge of its input.
    """
    high = starts_high(reference)
    preset = reference[2] if len(reference) > 2 else None
    level = {True: "{vdd}", False: "0"}
    nodes = {f"{pfd}.ref_q": preset == "ref", f"{pfd}.fb_q": preset == "fb"}
    for stage in range(1, 6):
        nodes[f"{pfd}.ref_d{stage}"] = high if stage % 2 == 0 else not high
    return ".ic " + " ".join(f"v({net})={level[value]}" for net, value in nodes.items()) + "\n"


# Taps of the lock window's delay line, and the ones whose stage drives a dummy load
LOCKWIN_TAPS = 15
LOCKWIN_DUMMIES = (2, 4, 5, 6, 8, 9, 10, 11, 12, 13, 14)


def lockwin_ic(reference, path="xlw"):
    """.ic of the lock window's driven nets, with a detector pulse held or with none.

    With a pulse (a preset detector latch) the NOR's output is low and every stage
    after it has settled; without one the line is idle and the sampler's clock is
    low. The output stage holds 'late' low, as after a cycle inside the window.
    The whole transistor deck at tt found no operating point with KLU or Sparse
    1.3 at any nudge of vctrl until these seeds were added, and then its transient
    fallback left the duty corrector stuck. Each level is the one the block
    settles to, so the seeds move the operating point nowhere. The window code's
    own decode is static and left to the solver.
    """
    pulse = (reference[2] if len(reference) > 2 else None) is not None
    chain = {"sn": not pulse, "sl": pulse, "sd": pulse, "rb": not pulse, "r1": pulse,
             "r2": not pulse, "r3": pulse, "r4": not pulse, "r4_l": pulse, "rx": pulse,
             "rq": not pulse, "rq_l1": pulse, "rq_l2": pulse, "rq_d": not pulse,
             "rq_dd": pulse, "o1": pulse, "o2": not pulse, "o3": pulse}
    for tap in range(1, LOCKWIN_TAPS + 1):
        chain[f"a{tap}"] = not pulse
        chain[f"t{tap}"] = pulse
    for tap in LOCKWIN_DUMMIES:
        chain[f"d{tap}"] = not pulse
    # Sampling clock high while a pulse is held past the chosen tap; the master
    # follows the data only while the clock is low, and the slave holds 'late' low
    chain.update({"ck": pulse, "ckb": not pulse, "ckd": pulse,
                  "m": False, "mb": True, "mf": False, "sl_q": True, "qn": False, "sf": True})
    level = {True: "{vdd}", False: "0"}
    return ".ic " + " ".join(f"v({path}.{net})={level[value]}"
                             for net, value in chain.items()) + "\n"


def read_waves(result, name):
    """A run's waveform file, with a repeated time point dropped.

    ngspice can write the last time point twice, which the crossing search refuses
    (the settling run at ss). A time that goes back is still an error.
    """
    waves = result.waveform(name)
    step = np.diff(waves["time"])
    if np.any(step < 0):
        raise measure.MeasureError(f"time goes back in {name}")
    kept = np.concatenate([[True], step > 0])
    return {signal: values[kept] for signal, values in waves.items()}


def edges_of(waves, name, level):
    signal = waves[f"v({name})"]
    return (measure.crossings(waves["time"], signal, level, "rise"),
            measure.crossings(waves["time"], signal, level, "fall"))


# Duty corrector preset

# Ports the corrector drives, and the nets they join in the settling deck
CORRECTOR_OUTPUTS = {"ref": "ref", "vint": "vint"}


def dcc_probes():
    """Waveform names of every net of the duty corrector that its own devices drive.

    Every one is preset from the settled run (corrector_state), because an
    integrator preset on its capacitor alone starts from an operating point that
    is not its own and slews away at once.
    """
    _, inner = decks.block_nodes("dcc")
    probes = {node: f"v(xdcc.{node})" for node in inner}
    probes.update({port: f"v({net})" for port, net in CORRECTOR_OUTPUTS.items()})
    return probes


def corrector_ports(prefix=""):
    """Where each driven port of the corrector goes in a deck whose macro sits at prefix."""
    return {port: f"{prefix}{net}" for port, net in CORRECTOR_OUTPUTS.items()}


def corrector_settling_deck(corner, state, stop_ns, max_step_ps, wave_file):
    """Corrector on the 45% reference into the detector, enabled at DCC_ENABLE_NS or
    started from a state."""
    deck = spice.header(corner, "duty corrector settling") + tolerance()
    deck += "Vsup vdd 0 {vdd}\n"
    if state is None:
        deck += f"Ven en 0 PWL(0 0 {DCC_ENABLE_NS}n 0 {DCC_ENABLE_NS + 0.02}n {{vdd}})\n"
    else:
        deck += "Ven en 0 {vdd}\n"
    deck += reference_source(corner, PLACE_FIRST_EDGE, stop=stop_ns * 1e-9)
    deck += "Xdcc ref_in en ref vint vdd 0 dcc\n"
    deck += "Xpfd ref fbq up upb dn dnb vdd 0 pfd\nVfbq fbq 0 0\n"
    deck += ".ic v(xpfd.ref_q)=0 v(xpfd.fb_q)=0\n"
    if state is not None:
        deck += decks.state_ic(state, "xdcc", corrector_ports())
    deck += f".tran {max_step_ps}p {stop_ns}n 0 {max_step_ps}p\n"
    deck += spice.control([], waves=list(dcc_probes().values()), wave_file=wave_file)
    return deck


def settle_corrector(corner, folder, max_step_ps):
    """The duty corrector's last cycles after DCC_SETTLE_NS on the 45% reference.

    It drives the detector, as in the whole deck. It settles at DCC_COARSE_STEP_PS
    and then runs its last DCC_FINE_NS at the time step of the transistor runs, from
    the coarse run's state. Returns the waves of its nets over the last 40 ns, the
    duty of its output there and the integrator's mean level.
    """
    # Settle at the coarse step
    coarse_ns = DCC_SETTLE_NS - DCC_FINE_NS
    deck = corrector_settling_deck(corner, None, coarse_ns, DCC_COARSE_STEP_PS, "coarse.txt")
    result = spice.run(deck, folder, "dcc_coarse", stop_time=coarse_ns * 1e-9)
    waves = read_waves(result, "coarse.txt")
    late = waves["time"] > (coarse_ns - 40) * 1e-9
    state = corrector_state({name: values[late] for name, values in waves.items()},
                            (PLACE_FIRST_EDGE, True))

    # Go on at the transistor runs' step
    deck = corrector_settling_deck(corner, state, DCC_FINE_NS, max_step_ps, "dcc.txt")
    result = spice.run(deck, folder, "dcc_settle", stop_time=DCC_FINE_NS * 1e-9)
    waves = read_waves(result, "dcc.txt")

    # Average over the last ten reference cycles
    late = waves["time"] > (DCC_FINE_NS - 40) * 1e-9
    rise, fall = edges_of({"time": waves["time"][late], "v(ref)": waves["v(ref)"][late]},
                          "ref", corner.vdd / 2)
    duty = measure.duty_pct(rise, fall)

    # The integrator must hold its level over the last two 40 ns spans
    change = judge.window_mean_change(waves["time"], waves["v(vint)"], DCC_FINE_NS * 1e-9,
                                      40e-9)
    figure("dcc_vint_change_mv", change * 1e3)
    if abs(change) > DCC_SETTLED_MV * 1e-3:
        raise spice.SimulationError(f"the corrector's integrator moved {change * 1e3:.2f} mV "
                                    f"over its last 40 ns")
    return ({name: values[late] for name, values in waves.items()}, duty,
            float(np.mean(waves["v(vint)"][late])))


def corrector_state(settled, reference, duty=REF_DUTY):
    """Every driven net of the settled corrector at the phase of the reference at which
    a run with this reference plan starts.

    The run plays the settled run's reference from its first edge's phase on, and
    the level it holds before that edge lasts no longer than the same level of the
    settled run (judge.align_reference). The corrector is therefore taken from its
    settled run that long before an edge of the same kind, and from then on it sees
    the same input as there, so its every net follows its settled waveform and the
    duty of ref holds from the first cycle, whatever the divider ratio or the
    reference duty. Means in place of these values had started the whole deck's
    corrected reference at 52.2% duty, down to 48.4% three cycles later and back
    over 60 ns (ff, -20 C), and a level held longer than in the settled run left it
    at 51.2%, settling with about 20 ns through the judged cycles (tt).
    """
    first_edge, rising = reference[0], reference[1]
    held = (1 - duty) * REF_PERIOD if rising else duty * REF_PERIOD
    if not -REF_RAMP < first_edge <= held:
        raise measure.MeasureError(f"the reference's first edge at {first_edge:.4e} s leaves a "
                                   f"level the settled corrector never held that long")
    edges = [moment for moment, up in
             reference_edges(PLACE_FIRST_EDGE, True, DCC_SETTLE_NS * 1e-9, duty=duty)
             if up == rising]
    signals = {node: settled[probe] for node, probe in dcc_probes().items()}
    _, state = judge.state_at_phase(settled["time"], signals, edges, first_edge,
                                    settled["time"][0])
    return state


# Settling run: corrector, detector, pump and filter on transistors

BEHAVIOURAL = """* oscillator and dividers, fitted to the oscillator bench at this corner
.subckt vcodiv vctrl fb vdd vss
Bdev vss dev I = ({poly} - {f0:.9e}) * 1e-9
Cdev dev vss 1n
Bfb fbraw vss V = {{vdd}} * (0.5 + 0.5 * tanh(60 * sin(2 * pi * ({f0:.9e} * time + v(dev)) / {n})))
Nbn fbb fbraw vss vss nmos_lvt l=20n nfin=2 asej={{2*fin_area}} adej={{2*fin_area}} psej={{2*fin_edge+end_edge}} pdej={{2*fin_edge+end_edge}}
Nbp fbb fbraw vdd vdd pmos_lvt l=20n nfin=2 asej={{2*fin_area}} adej={{2*fin_area}} psej={{2*fin_edge+end_edge}} pdej={{2*fin_edge+end_edge}}
Non fb fbb vss vss nmos_lvt l=20n nfin=4 asej={{4*fin_area}} adej={{4*fin_area}} psej={{4*fin_edge+end_edge}} pdej={{4*fin_edge+end_edge}}
Nop fb fbb vdd vdd pmos_lvt l=20n nfin=4 asej={{4*fin_area}} adej={{4*fin_area}} psej={{4*fin_edge+end_edge}} pdej={{4*fin_edge+end_edge}}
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


def pump_source(pump_at_ns):
    """Pump enable, off throughout or rising at pump_at_ns."""
    if pump_at_ns is None:
        return "0"
    return f"PWL(0 0 {pump_at_ns:.4f}n 0 {pump_at_ns + 0.02:.4f}n {{vdd}})"


# The divided phase starts 0.75 output cycles in, so that fb sits high at the
# operating point and first falls at 1.75 ns, after the reference has started. A
# mid-rail or low fb there stopped the operating point of the settling deck from
# converging.
DEV0 = 0.75


# Lock window code of the settling run, 80 ps (the register's reset value)
WINDOW_CODE = 2
# The lock detector's reset is held over two reference edges. In simulation a reset
# that is low from time zero makes no edge, so its flops take it on a clock edge.
LOGIC_RESET_NS = 9.0


def window_sources(code=WINDOW_CODE):
    win0, win1 = decks.bits(code, 2)
    return f"Vwin0 win0 0 {'{vdd}' if win0 else 0}\nVwin1 win1 0 {'{vdd}' if win1 else 0}\n"


def lock_logic(window_code=WINDOW_CODE):
    """Lock window code, the logic's reset and the lock window block.

    The window block is transistors, and the lock detector that reads it is the
    control logic's own module, run by Icarus through d_cosim and enabled with the
    pump, as the sequencer does when the preset opens. The vctrl comparators take
    their thresholds from vreg, which this run's behavioural oscillator does not
    have, so they are in the transistor runs only.
    """
    lines = window_sources(window_code)
    lines += (f"Vrstn rst_n 0 PWL(0 0 {LOGIC_RESET_NS}n 0 {LOGIC_RESET_NS + 0.02:.2f}n "
              "{vdd})\n")
    lines += "Xlw up dn win0 win1 late vdd 0 lockwin\n"
    return lines


def settling_deck(corner, fit, band, gain, vctrl, dcc, pump, reference, stop_ns,
                  pump_at_ns=None, max_step_ps=2.0, name="settle", detector=""):
    deck = spice.header(corner, "loop settling run") + tolerance()
    deck += behavioural_block(fit)
    deck += reference_source(corner, reference[0], reference[1], stop=stop_ns * 1e-9)
    deck += "Vsup vdd 0 {vdd}\n"
    deck += "Vdccen dcc_en 0 {vdd}\nVpreset preset 0 0\nVp25 p25 0 0\nVp75 p75 0 0\n"
    deck += decks.code_sources("gain", gain)
    deck += f".ic v(vctrl)={spice.NUDGE} v(xlf.nz)={vctrl:.6f} v(xvco.dev)={DEV0}\n"
    deck += decks.state_ic(dcc.state(reference), "xdcc", corrector_ports())
    deck += decks.state_ic(pump, "xcp", {})
    deck += f"Vpump pump_en 0 {pump_source(pump_at_ns)}\n"
    deck += "Xdcc ref_in dcc_en ref vint vdd 0 dcc\n"
    deck += "Xpfd ref fb up upb dn dnb vdd 0 pfd\n"
    deck += detector_ic(reference)
    deck += "Xcp up upb dn dnb vctrl pump_en gain0 gain1 gain2 vdd 0 cp\n"
    deck += "Xlf vctrl preset p25 p75 vdd 0 lf\n"
    deck += "Xvco vctrl fb vdd 0 vcodiv\n"
    deck += lock_logic() + lockwin_ic(reference) + detector
    deck += f".tran {max_step_ps}p {stop_ns}n 0 {max_step_ps}p\n"
    deck += spice.control([], waves=["v(ref)", "v(fb)", "v(vctrl)", "v(xlf.nz)",
                                     "v(xvco.dev)", "v(late)", "v(lock)",
                                     *dcc_probes().values()],
                          wave_file=f"{name}.txt")
    return deck


def settling_run(corner, folder, fit, band, gain, vctrl, dcc, pump):
    """Start 200 ps behind, settle for SETTLE_NS, and read the lock detector."""
    level = corner.vdd / 2
    detector = dcosim.lock_detector(folder, corner.vdd, enable="pump_en")

    # Put a ref edge 200 ps ahead of an fb edge, by a short open-loop run
    deck = settling_deck(corner, fit, band, gain, vctrl, dcc, pump, (PLACE_FIRST_EDGE, True),
                         14.0, name="place", detector=detector)
    result = spice.run(deck, folder, "place", stop_time=14e-9, nudge=vctrl)
    plan, _, aligned = judge.align_reference(read_waves(result, "place.txt"), "ref", "fb", level,
                                             INITIAL_ERROR, 3e-9)

    # Wake the pump just before the first counted comparison
    pump_at = aligned - 0.6e-9
    deck = settling_deck(corner, fit, band, gain, vctrl, dcc, pump, plan, SETTLE_NS,
                         pump_at_ns=pump_at * 1e9, max_step_ps=SETTLE_STEP_PS, name="settle",
                         detector=detector)
    started = time.monotonic()
    result = spice.run(deck, folder, "settle", stop_time=SETTLE_NS * 1e-9, nudge=vctrl)
    seconds = time.monotonic() - started
    waves = read_waves(result, "settle.txt")
    times, offsets = judge.comparisons(edges_of(waves, "ref", level), edges_of(waves, "fb", level))
    times, offsets = times[times > pump_at], offsets[times > pump_at]

    # Lock as the lock detector declares it, raised and then held to the end
    flag = measure.lock_flag(waves["time"], waves["v(lock)"], level)

    # The same rule judged from the edges, for comparison: 32 reference cycles with
    # both comparisons inside the window, then held
    start = measure.lock_index(offsets, LOCK_WINDOW, 2 * LOCK_CYCLES)
    held = start is not None and measure.holds_lock(offsets, LOCK_WINDOW, start)
    fb_rise = edges_of(waves, "fb", level)[0]
    late = fb_rise[fb_rise > (SETTLE_NS - 4 * LOCK_CYCLES) * 1e-9]
    frequency_error = abs(measure.period_and_frequency(late)[1] / decks.F_REF - 1)
    final = {"offset": float(np.mean(offsets[-16:]))}
    return {
        "locked": flag.held,
        "lock_ns": (flag.rise - pump_at) * 1e9,
        "edge_locked": bool(held and frequency_error < 1e-3),
        "edge_lock_ns": (times[start] - pump_at) * 1e9 if start is not None else None,
        "frequency_error": frequency_error, "first_offset": float(offsets[0]),
        "times": times, "offsets": offsets, "final": final, "seconds": seconds,
    }


def step_mismatch(loop, times, offsets, step, baseline=0.0):
    """Largest gap between a step response and the model's, in % of the step.

    The step (in offset, positive when fb lags) reaches the detector at the first
    comparison. The model is taken at the instant of every rising and falling
    comparison, and both are averaged over each reference cycle in the same way,
    the measured one less the settled baseline, so that the two are read like for like.
    """
    times = measure._times(times, "comparison times", least=4)
    predicted = model.phase_error_step(loop, times - times[0], step)
    cycle_times, means = judge.cycle_means(times, offsets)
    _, predicted_means = judge.cycle_means(times, predicted)
    elapsed = cycle_times - times[0]
    return measure.step_mismatch_pct(elapsed, means - baseline, elapsed, predicted_means, step)


# Transistor run: every block on transistors

def trim_run(corner, folder, band, vctrl, regulator, name):
    """Open-loop regulator and ring at one vctrl: clk0 frequency over the judged span."""
    judged_from = LEADIN_NS + PREROLL_CYCLES * REF_PERIOD * 1e9
    stop_ns = judged_from + TRANSISTOR_CYCLES * REF_PERIOD * 1e9 + 1.0
    deck, stop = decks.oscillator(corner, band, [vctrl], stop_ns - blocks.RING_START_NS,
                                  corner.vdd, start_ns=blocks.RING_START_NS,
                                  max_step_ps=TRANSISTOR_STEP_PS,
                                  wave_file=f"{name}.txt", title="open-loop trim",
                                  regulator=regulator, reltol=RELTOL)
    result = spice.run(deck, folder / name, name, stop_time=stop, nudge=vctrl)
    vctrl += result.figures[f"{name}_nudge_uv"] * 1e-6
    edges = decks.n0_crossings(result.waveform(f"{name}.txt"))
    judged = edges[(edges > judged_from * 1e-9) &
                   (edges < (judged_from + TRANSISTOR_CYCLES * REF_PERIOD * 1e9) * 1e-9)]
    return vctrl, measure.period_and_frequency(judged)[1]


def trim_vctrl(corner, folder, band, vctrl, regulator, fit):
    """Open-loop regulator and ring: vctrl for 3.0 GHz within 0.02%, or fail.

    Two points around the fitted lock point run side by side. Where they bracket
    3.0 GHz, the straight line through them gives vctrl, and the band's fitted
    curvature bounds the line's error (judge.trim_from_pair); otherwise, or where
    the bound is over half the tolerance, check runs and secant steps follow. The
    frequency is taken over the span of the ten judged cycles, after the same
    lead-in and pre-roll as the closed-loop run. Returns vctrl and the largest
    error it leaves: the bound, or a check run's measured error.
    """
    points = [vctrl + offset for offset in TRIM_PAIR]
    history = blocks.side_by_side([(trim_run, (corner, folder, band, v, regulator, f"trim{i}"))
                                   for i, v in enumerate(points)])
    history.sort()
    for vctrl, frequency in history:
        print(f"  trim: vctrl {vctrl:.5f} V gives {frequency / 1e9:.5f} GHz", flush=True)
    bend = fit.deriv(2)
    curvature = max(abs(float(bend(v))) for v, _ in history)
    found = judge.trim_from_pair(history, F_TARGET, curvature)
    figure("trim_curvature_ghz_per_v2", curvature / 1e9)
    figure("trim_line_bound_pct", found.bound * 100)
    if found.inside and found.bound < TRIM_TOLERANCE / 2:
        return found.vctrl, found.bound
    vctrl, slope = found.vctrl, found.slope
    first = len(TRIM_PAIR)
    for attempt in range(first, first + 3):
        vctrl, frequency = trim_run(corner, folder, band, vctrl, regulator, f"trim{attempt}")
        error = frequency / F_TARGET - 1
        print(f"  trim {attempt}: vctrl {vctrl:.5f} V gives {frequency / 1e9:.5f} GHz "
              f"({error * 100:+.4f}%)", flush=True)
        history.append((vctrl, frequency))
        if abs(error) < TRIM_TOLERANCE:
            return vctrl, error
        vctrl = judge.next_trim_vctrl(history, F_TARGET, slope)
    raise spice.SimulationError("open-loop trim did not reach 3.0 GHz within 0.02%")


def macro_deck(corner, band, gain, vctrl, nz, dcc, pump, regulator, reference, pump_at_ns,
               stop_ns, max_step_ps, name, step_at=None, step=PHASE_STEP, logic=""):
    deck = spice.header(corner, "loop on transistors", divider=True) + tolerance()
    deck += f".include {ROOT / 'circuits' / 'sahel.sp'}\n"
    deck += reference_source(corner, reference[0], reference[1], stop=stop_ns * 1e-9,
                             step_at=step_at, step=step)
    deck += "Vsup vdd 0 {vdd}\nVmid vmid 0 {vdd/2}\n"
    deck += "Vdccen dcc_en 0 {vdd}\nVpreset preset 0 0\nVp25 p25 0 0\nVp75 p75 0 0\n"
    deck += "Vfast fast 0 0\nVrst ring_rst 0 PWL(0 {vdd} 50p {vdd} 70p 0)\n"
    deck += f"Vpump pump_en 0 {pump_source(pump_at_ns)}\n"
    s0, s1 = decks.DIVIDER_SELECT[N_LOCK]
    deck += f"Vns0 nsel0 0 {{{'vdd' if s0 else 0}}}\nVns1 nsel1 0 {{{'vdd' if s1 else 0}}}\n"
    deck += decks.code_sources("band", band) + decks.code_sources("gain", gain)
    deck += window_sources()
    deck += ("Xs ref_in clk0 clk90 clk180 clk270 nsel0 nsel1 band0 band1 band2 gain0 gain1 "
             "gain2 dcc_en pump_en preset p25 p75 fast ring_rst win0 win1 late vc_hi vc_lo "
             "fb_clk vdd 0 sahel\n")
    for clock in decks.CLOCKS:
        deck += decks.SAMPLER.format(name=clock, node=clock)
    deck += f".include {ROOT / 'benches' / 'fb_clk_load.sp'}\n"
    deck += f"Xfbload fb_clk {FB_CLK_ROOT} vdd 0 fb_clk_load\n"
    deck += decks.divider_ic("xs.xdiv57")
    deck += detector_ic(reference, "xs.xpfd")
    deck += lockwin_ic(reference, "xs.xlw")
    deck += (f".ic v(xs.vctrl)={spice.NUDGE} v(xs.xlf.nz)={nz:.6f} "
             f"v(xs.vreg)={regulator['vreg']:.6f} {decks.ldo_ic(regulator, 'xs.xldo.')}\n")
    deck += decks.ring_bias_ic("xs.xring", regulator["vreg"])
    deck += decks.ring_reset_ic("xs.", regulator["vreg"])
    deck += decks.state_ic(dcc.state(reference), "xs.xdcc", corrector_ports("xs."))
    deck += decks.state_ic(pump, "xs.xcp", {})
    deck += logic
    deck += f".tran {max_step_ps}p {stop_ns}n 0 {max_step_ps}p\n"
    probes = ["v(xs.ref)", "v(xs.fb)", "v(clk0)", "v(xs.vctrl)", "v(xs.xlf.nz)", "v(xs.vreg)",
              "i(Vsup)", "v(ref_in)", f"v({FB_CLK_ROOT})"]
    if logic:
        probes += ["v(late)", "v(lock)"]
    deck += spice.control([], waves=probes, wave_file=f"{name}.txt")
    return deck


def trimmed_start(corner, folder, fit, band, loads):
    """Trimmed vctrl, with the filter's zero node at the same level, and the regulator state."""
    vctrl_fit = blocks.lock_vctrl(fit)
    load = float(np.interp(vctrl_fit, decks.SWEEP_VCTRL, loads))
    regulator = blocks.Regulator(corner, folder, corner.vdd, tag="trim_ldo").state(load)
    figure("ring_load_ma", load * 1e3)
    vctrl, error = trim_vctrl(corner, folder, band, vctrl_fit, regulator, fit)
    figure("trim_vctrl_v", vctrl)
    figure("trim_fit_error_mv", (vctrl - vctrl_fit) * 1e3)
    figure("trim_error_pct", error * 100)
    return vctrl, vctrl, regulator


def place_reference(corner, folder, band, gain, start, dcc, pump, offset, max_step_ps):
    """Reference plan with a ref edge 'offset' ahead of an fb rise found with the pump off.

    Returns the plan and the time of that ref edge, moved a whole number of periods
    past the lead-in.
    """
    vctrl, nz, regulator = start
    place_ns = WARMUP_NS + 4.5
    deck = macro_deck(corner, band, gain, vctrl, nz, dcc, pump, regulator,
                      (PLACE_FIRST_EDGE, True), None, place_ns, max_step_ps, "place")
    result = spice.run(deck, folder / "place", "place", stop_time=place_ns * 1e-9, nudge=vctrl)
    plan, _, aligned = judge.align_reference(read_waves(result, "place.txt"), "xs.ref", "xs.fb",
                                             corner.vdd / 2, offset, WARMUP_NS * 1e-9)

    # Wake the pump a whole number of periods later, once the corrector has recovered
    # from the start of the reference
    aligned += math.ceil((LEADIN_NS * 1e-9 - aligned) / REF_PERIOD) * REF_PERIOD
    return plan, aligned


def transistor_runs(corner, folder, band, gain, start, dcc, pump, offset, runs):
    """Every block on transistors, from a trimmed start with fb 'offset' behind ref.

    One placing run, at the first run's time step, finds where fb rises with the
    pump off. Each of the runs (tag, judged cycles, cycles before a PHASE_STEP or
    None, largest step in ps) then starts from the same state and plan, and they
    run side by side. The pump wakes PREROLL_CYCLES before the judged cycles.
    Returns, for each run, the waves and the times of the pump's wake, of the
    start of the judged cycles and of the step.
    """
    vctrl, nz, regulator = start
    plan, aligned = place_reference(corner, folder, band, gain, start, dcc, pump, offset,
                                    runs[0][3])
    pump_at = aligned - 0.6e-9
    judge_at = aligned + (PREROLL_CYCLES - 0.25) * REF_PERIOD

    def one(tag, cycles, before_step, max_step_ps):
        step_at = None
        if before_step is not None:
            step_at = judge_at + before_step * REF_PERIOD
        stop_ns = (aligned + (PREROLL_CYCLES + cycles) * REF_PERIOD) * 1e9 + 0.5
        started = time.monotonic()
        deck = macro_deck(corner, band, gain, vctrl, nz, dcc, pump, regulator, plan,
                          pump_at * 1e9, stop_ns, max_step_ps, tag, step_at)
        result = spice.run(deck, folder / tag, tag, stop_time=stop_ns * 1e-9, nudge=vctrl)
        figure(f"{tag}_run_s", time.monotonic() - started)
        return read_waves(result, f"{tag}.txt"), pump_at, judge_at, step_at

    return blocks.side_by_side([(one, run) for run in runs])


def time_slice(corner, folder, band, gain, vctrl, dcc, pump, loads, max_step_ps):
    """CPU time of 10 ns of the whole transistor deck, and the settling run it implies."""
    load = float(np.interp(vctrl, decks.SWEEP_VCTRL, loads))
    regulator = blocks.Regulator(corner, folder, corner.vdd, tag="slice_ldo").state(load)
    deck = macro_deck(corner, band, gain, vctrl, vctrl, dcc, pump, regulator,
                      (PLACE_FIRST_EDGE, True), 0.5, 10.0, max_step_ps, "slice")
    before = blocks.cpu_seconds()
    result = spice.run(deck, folder / "slice", "slice", stop_time=10e-9, nudge=vctrl)
    cpu = blocks.cpu_seconds() - before
    figure("slice_10ns_s", result.seconds)
    figure("slice_10ns_cpu_s", cpu)
    figure("projected_settling_min", cpu * SETTLE_NS / 10.0 / 60.0)


def full_run(corner, folder, fit, band, gain, vctrl, dcc, pump, loads, max_step_ps):
    """The whole settling run from 200 ps with every block on transistors.

    The run is placed with ref and fb aligned, as the transistor runs are, and the
    reference then steps INITIAL_ERROR earlier just before the pump wakes. Placed
    at the error itself, the grid's first reference edge came after the divider's
    first two fb edges, which left no detector preset idle at the anchor at tt.
    """
    start = trimmed_start(corner, folder / "trim", fit, band, loads)
    vctrl, nz, regulator = start
    level = corner.vdd / 2
    plan, aligned = place_reference(corner, folder, band, gain, start, dcc, pump, 0.0,
                                    max_step_ps)
    step_at, step = judge.lead_step(aligned, INITIAL_ERROR)
    pump_at = aligned + step - 0.6e-9
    stop_ns = pump_at * 1e9 + SETTLE_NS
    figure("full_pump_at_ns", pump_at * 1e9)

    # Lock detector in Icarus, reset over the lead-in and enabled with the pump
    logic = (f"Vrstn rst_n 0 PWL(0 0 {LOGIC_RESET_NS}n 0 {LOGIC_RESET_NS + 0.02:.2f}n "
             "{vdd})\n")
    logic += dcosim.lock_detector(folder / "full", corner.vdd, fb=FB_CLK_ROOT, enable="pump_en")
    deck = macro_deck(corner, band, gain, vctrl, nz, dcc, pump, regulator, plan, pump_at * 1e9,
                      stop_ns, max_step_ps, "full", step_at, step=step, logic=logic)

    # Run with no time limit, because the run is about 400 ns of the whole deck
    before = blocks.cpu_seconds()
    result = spice.run(deck, folder / "full", "full", stop_time=stop_ns * 1e-9, nudge=vctrl,
                       timeout=None)
    figure("full_run_s", result.seconds)
    figure("full_run_cpu_s", blocks.cpu_seconds() - before)
    waves = read_waves(result, "full.txt")
    t = waves["time"]
    ref = edges_of(waves, "xs.ref", level)
    fb = edges_of(waves, "xs.fb", level)
    times, offsets = judge.comparisons(ref, fb)
    times, offsets = times[times > pump_at], offsets[times > pump_at]
    figure("full_first_offset_ps", offsets[0] * 1e12)

    # Lock as the lock detector declares it, raised and then held to the end
    flag = measure.lock_flag(t, waves["v(lock)"], level)
    figure("full_lock_flag", int(flag.held))
    figure("full_lock_ns", (flag.rise - pump_at) * 1e9)

    # The same rule judged from the edges
    start_index = measure.lock_index(offsets, LOCK_WINDOW, 2 * LOCK_CYCLES)
    held = start_index is not None and measure.holds_lock(offsets, LOCK_WINDOW, start_index)
    fb_rise = fb[0][fb[0] > times[-1] - 4 * LOCK_CYCLES * REF_PERIOD]
    frequency_error = abs(measure.period_and_frequency(fb_rise)[1] / decks.F_REF - 1)
    figure("full_edge_lock_ns", (times[start_index] - pump_at) * 1e9 if start_index is not None
           else math.nan)
    figure("full_frequency_error_pct", frequency_error * 100)
    figure("full_edge_locked", int(held and frequency_error < 1e-3))
    figure("full_locked", int(flag.held and held and frequency_error < 1e-3))

    # Static phase error over the settled cycles among the last twenty
    late = times > times[-1] - 20 * REF_PERIOD
    settled = judge.settled_cycles(times[late], offsets[late], REF_PERIOD)
    figure("full_settled_cycles", settled.starts.size)
    figure("full_settled_ok", int(settled.enough))
    figure("full_static_phase_error_ps", abs(float(np.mean(settled.means))) * 1e12)
    figure("full_signed_static_phase_error_ps", float(np.mean(settled.means)) * 1e12)
    figure("full_final_offset_ps", float(np.mean(offsets[-16:])) * 1e12)

    # Duty of the corrector's output from the wake to the end, across the step
    duty_change, _ = judge.duty_change(*ref, pump_at, t[-1], REF_PERIOD)
    figure("full_ref_duty_change_pct", duty_change)
    figure("full_vctrl_end_v", float(waves["v(xs.vctrl)"][-1]))
    figure("cpu_s", blocks.cpu_seconds())
    return 0


def main():
    global RELTOL, TRANSISTOR_STEP_PS
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-only", action="store_true", help="stop after the model")
    parser.add_argument("--full", action="store_true",
                        help="settle from the 200 ps error with every block on transistors")
    parser.add_argument("--slice", action="store_true",
                        help="time 10 ns of the whole transistor deck")
    parser.add_argument("--step-ps", type=float, default=TRANSISTOR_STEP_PS,
                        help="largest time step of the transistor runs")
    parser.add_argument("--reltol", type=float, default=RELTOL,
                        help="relative tolerance of the corrector, settling, trim and "
                             "transistor runs")
    arguments = parser.parse_args()
    RELTOL = arguments.reltol
    TRANSISTOR_STEP_PS = arguments.step_ps

    corner = spice.corner_from_environment()
    folder = corner.folder
    modules = None
    if arguments.model_only:
        blocks.run_in_background()

        # Fail before the ring table when a source module is missing
        modules = noise_modules()
    else:
        # The chain of runs sets the wall time of sign-off, so it takes slots first
        slots.set_priority()
    print(f"loop bench at {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C",
          flush=True)

    print("characterising the ring, the pump and the duty corrector side by side", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as background:
        # The corrector settles for 500 ns while the ring and pump are characterised and
        # the regulator and ring are trimmed, which need nothing from it
        corrector = None
        if not arguments.model_only:
            corrector = background.submit(settle_corrector, corner, folder / "dcc",
                                          arguments.step_ps)
        loads = {}
        if arguments.model_only:
            # The model covers every band
            table, currents = blocks.side_by_side([
                (blocks.ring_table, (corner, folder, range(8), None, None, "ring", loads)),
                (blocks.pump_table, (corner, folder))])
        else:
            # The loop needs the band that the band search picks, swept over the window
            band, currents = blocks.side_by_side([
                (blocks.band_search, (corner, folder)), (blocks.pump_table, (corner, folder))])
            table = blocks.ring_table(corner, folder, [band], None, None, "ring", loads)
        fits = {band: blocks.ring_fit(frequencies) for band, frequencies in table.items()}
        for gain, (up, dn) in sorted(currents.items()):
            print(f"  gain {gain}: up {up * 1e6:.2f} uA, dn {dn * 1e6:.2f} uA", flush=True)
        if arguments.model_only:
            model_figures(corner, fits, currents)
            k_reg, vreg = jitter_figures(corner, folder, fits, currents, loads, modules)
            cold_start_figures(corner, folder, fits, currents, k_reg, vreg)
            figure("cpu_s", blocks.cpu_seconds())
            return 0
        return run_loop(corner, folder, fits, currents, loads, Corrector(corrector), arguments)


class Corrector:
    """The duty corrector's settled run, from a run that may still be going."""

    def __init__(self, future):
        self.future = future

    def state(self, reference):
        """Every net of the corrector for a run with this reference plan."""
        settled, _, _ = self.future.result()
        return corrector_state(settled, reference)

    def print_figures(self):
        _, duty, vint = self.future.result()
        figure("dcc_duty_pct", duty)
        figure("dcc_vint_v", vint)


def run_loop(corner, folder, fits, currents, loads, dcc, arguments):
    max_step_ps = arguments.step_ps
    [band] = fits
    fit = fits[band]
    vctrl = blocks.lock_vctrl(fit)
    kvco = float(fit.deriv()(vctrl))
    per_code = [blocks.pump_current(currents, gain) for gain in range(8)]
    low, high = decks.LOCK_POINTS[25], decks.LOCK_POINTS[75]
    calibration = model.gain_code(per_code, (fit(high) - fit(low)) / (high - low), N_LOCK)
    gain = calibration.code
    icp = per_code[gain]
    figure("band", band)
    figure("gain_code", gain)
    figure("lock_vctrl_v", vctrl)
    figure("kvco_ghz_per_v", kvco / 1e9)
    figure("icp_ua", icp * 1e6)
    pump = blocks.pump_state(corner, folder, gain, vctrl)
    if arguments.full:
        status = full_run(corner, folder, fit, band, gain, vctrl, dcc, pump, loads[band],
                          max_step_ps)
        dcc.print_figures()
        return status
    if arguments.slice:
        time_slice(corner, folder, band, gain, vctrl, dcc, pump, loads[band], max_step_ps)
        dcc.print_figures()
        figure("cpu_s", blocks.cpu_seconds())
        return 0

    # The transistor runs align ref and fb and wake the pump six cycles later, so they
    # need nothing from the settling run and start beside it. Both run at one time
    # step, because the stepped run is read against the unstepped one comparison by
    # comparison. The unstepped run lasts as long as the stepped one: the ten judged
    # cycles are its first, and the rest is the base that the stepped run is taken from.
    print("settling run, and the open-loop trim and transistor runs, side by side", flush=True)
    length = max(TRANSISTOR_CYCLES, BEFORE_STEP + STEP_CYCLES)
    runs = [("cycles", length, None, max_step_ps),
            ("step", length, BEFORE_STEP, max_step_ps)]
    settled, transistor = blocks.side_by_side([
        (settling_run, (corner, folder / "settle", fit, band, gain, vctrl, dcc, pump)),
        (trimmed_runs, (corner, folder, fit, band, gain, dcc, pump, loads[band], runs))])
    final = settled["final"]
    dcc.print_figures()
    figure("settle_run_s", settled["seconds"])
    figure("settle_first_offset_ps", settled["first_offset"] * 1e12)
    figure("settle_lock_ns", settled["lock_ns"])
    figure("settle_edge_lock_ns",
           settled["edge_lock_ns"] if settled["edge_lock_ns"] is not None else math.nan)
    figure("settle_frequency_error_pct", settled["frequency_error"] * 100)
    figure("settle_final_offset_ps", final["offset"] * 1e12)
    figure("settle_edge_locked", int(settled["edge_locked"]))
    figure("settle_locked", int(settled["locked"]))
    r, c1, c2 = blocks.passives(corner)
    loop = model.Loop(icp=icp, kvco=kvco, n=N_LOCK, r=r, c1=c1, c2=c2)
    figure("settle_step_mismatch_pct",
           step_mismatch(loop, settled["times"], settled["offsets"], INITIAL_ERROR))

    print("judging the ten transistor cycles and the phase step", flush=True)
    (waves, pump_at, judge_at, _), (step_waves, _, _, step_at) = transistor
    judged_end = judge_at + (TRANSISTOR_CYCLES + 0.25) * REF_PERIOD + 0.5e-9
    cycles = judge_cycles(corner, until(waves, judged_end), pump_at, judge_at)
    step = judge_step(corner, step_waves, waves, step_at, icp, loop)
    figure("locked", int(settled["locked"] and cycles and step))
    figure("cpu_s", blocks.cpu_seconds())
    return 0


def trimmed_runs(corner, folder, fit, band, gain, dcc, pump, loads, runs):
    """Open-loop trim, then the transistor runs from it at a zero offset."""
    start = trimmed_start(corner, folder / "trim", fit, band, loads)
    print("ten reference cycles, and a phase step, on transistors side by side", flush=True)
    return transistor_runs(corner, folder, band, gain, start, dcc, pump, 0.0, runs)


def until(waves, end):
    """The waves up to time 'end', or an error where they stop before it."""
    t = waves["time"]
    if t[-1] < end:
        raise measure.MeasureError(f"the run ends at {t[-1]:.4e} s, before {end:.4e} s")
    kept = t <= end
    return {name: values[kept] for name, values in waves.items()}


def judge_cycles(corner, waves, pump_at, judge_at):
    """Checks and figures of the ten judged cycles; True when every check passed."""
    level = corner.vdd / 2
    t = waves["time"]
    ref = edges_of(waves, "xs.ref", level)
    fb = edges_of(waves, "xs.fb", level)
    clk0 = measure.crossings(t, waves["v(clk0)"], level, "rise")
    end = t[-1]

    # Duty of the corrector's output from the wake to the end of the judged cycles
    duty_change, duty_cycles = judge.duty_change(*ref, pump_at, end, REF_PERIOD)
    figure("ref_duty_change_pct", duty_change)
    figure("ref_duty_cycles", duty_cycles)
    duty_held = abs(duty_change) <= REF_DUTY_HOLD
    figure("ref_duty_ok", int(duty_held))

    # Offsets of the first comparisons after the wake
    for name, ref_edges, fb_edges in (("rise", ref[0], fb[0]), ("fall", ref[1], fb[1])):
        offsets, at = measure.signed_offsets(ref_edges, fb_edges)
        figure(f"wake_offset_{name}_ps", offsets[at > pump_at][0] * 1e12)

    # Open-loop frequency handed to the loop, over the last cycles before the wake
    handed = judge.handed_over(clk0, pump_at, OPEN_LOOP_CYCLES, REF_PERIOD, F_TARGET,
                               TRIM_TOLERANCE)
    figure("open_loop_frequency_error_pct", handed.figure * 100)
    figure("open_loop_ok", int(handed.passed))

    # Output cycles in every period of the transistor divider's fb
    count = judge.cycles_per_feedback(clk0, fb[0], judge_at, N_LOCK, TRANSISTOR_CYCLES - 1)
    figure("fb_periods_counted", count.counts.size)
    figure("clk0_per_fb_min", int(np.min(count.counts)))
    figure("clk0_per_fb_max", int(np.max(count.counts)))
    figure("count_ok", int(count.passed))

    # Feedback clock at the logic's clock root: one edge after each fb rise, at full swing
    root_rise = measure.crossings(t, waves[f"v({FB_CLK_ROOT})"], level, "rise")
    follows = judge.clock_follows(fb[0], root_rise, judge_at, end, REF_PERIOD / 4,
                                  TRANSISTOR_CYCLES - 1)
    span = t >= judge_at
    swing = np.ptp(waves[f"v({FB_CLK_ROOT})"][span]) / corner.vdd
    if follows.delays.size:
        figure("fb_clk_delay_ps", float(np.max(follows.delays)) * 1e12)
    figure("fb_clk_edges", follows.delays.size)
    figure("fb_clk_swing_pct", swing * 100)
    figure("fb_clk_ok", int(follows.passed and swing >= FB_CLK_SWING))

    # Offsets of the judged cycles: drift and final offset
    times, offsets = judge.comparisons(ref, fb)
    judged = times > judge_at
    drift = judge.offset_drift(times[judged], offsets[judged], REF_PERIOD)
    figure("offset_drift_ps_per_cycle", drift.figure * 1e12)
    figure("drift_ok", int(drift.passed))
    last = judge.final_offset(times[judged], offsets[judged], REF_PERIOD, STATIC_LIMIT)
    figure("final_offset_ps", last.figure * 1e12)
    figure("final_ok", int(last.passed))

    # Static phase error over the settled cycles at the end
    settled = judge.settled_cycles(times[judged], offsets[judged], REF_PERIOD)
    figure("settled_cycles", settled.starts.size)
    figure("settled_ok", int(settled.enough))
    signed = float(np.mean(settled.means))
    figure("static_phase_error_ps", abs(signed) * 1e12)
    figure("signed_static_phase_error_ps", signed * 1e12)

    # Spurs from clk0 over an even number of settled reference cycles, at least two
    whole = max(2, settled.starts.size - settled.starts.size % 2)
    ref_rise = ref[0][ref[0] > judge_at]
    first = ref_rise[-1 - whole]
    window = (clk0 >= first) & (clk0 < first + whole * REF_PERIOD)
    figure("spur_cycles", whole)
    for harmonic in (1, 2):
        spur = measure.spur_above_floor(clk0[window], harmonic * decks.F_REF, SPUR_FLOOR_AT)
        tag = f"spur_{harmonic * 250}"
        figure(f"{tag}_dbc", spur.figure)
        figure(f"{tag}_level_dbc", spur.level)
        figure(f"{tag}_floor_dbc", spur.floor)
        figure(f"{tag}_below_floor", int(spur.below_floor))

    # Power over the judged reference cycles
    span = (t >= ref_rise[0]) & (t <= ref_rise[-1])
    current = -np.trapezoid(waves["i(Vsup)"][span], t[span]) / (t[span][-1] - t[span][0])
    figure("power_mw", current * corner.vdd * 1e3)
    vreg = waves["v(xs.vreg)"]
    figure("vreg_judged_change_mv", (vreg[-1] - np.interp(judge_at, t, vreg)) * 1e3)
    return (count.passed and drift.passed and last.passed and duty_held and settled.enough
            and handed.passed and end > ref_rise[-1])


def judge_step(corner, waves, base_waves, step_at, icp, loop):
    """First correction and model agreement after the phase step; True when the correction passed.

    The stepped run and the unstepped (base) run start from one state, so the step's
    own response is the stepped run's offsets and filter voltages less the base run's.
    The base run's own settling after the hand-over, which at ff still moved the
    offsets by 9 ps over the 14 cycles after the step, drops out.
    """
    level = corner.vdd / 2
    t = waves["time"]
    times, offsets = judge.comparisons(edges_of(waves, "xs.ref", level),
                                       edges_of(waves, "xs.fb", level))
    base_times, base_offsets = judge.comparisons(edges_of(base_waves, "xs.ref", level),
                                                 edges_of(base_waves, "xs.fb", level))
    kept = ((times > step_at - BALANCE_CYCLES * REF_PERIOD) &
            (times < base_times[-1] - REF_PERIOD / 4))
    times, difference = judge.superposed(times[kept], offsets[kept], base_times, base_offsets,
                                         REF_PERIOD / 8)
    before = times < step_at
    figure("step_baseline_ps", float(np.mean(offsets[kept][before])) * 1e12)

    # The two runs differ before the step only by the error of their time steps
    balance = float(np.mean(difference[before]))
    figure("step_base_difference_ps", balance * 1e12)
    base_t = base_waves["time"]
    vctrl = waves["v(xs.vctrl)"] - np.interp(t, base_t, base_waves["v(xs.vctrl)"])
    nz = waves["v(xs.xlf.nz)"] - np.interp(t, base_t, base_waves["v(xs.xlf.nz)"])
    correction = judge.first_correction(t, vctrl, nz, times, difference, step_at, REF_PERIOD,
                                        icp, loop.c1, loop.c2, balance=balance,
                                        periods=CORRECTION_PERIODS)
    figure("first_correction_uv", correction.measured * 1e6)
    figure("first_correction_expected_uv", correction.expected * 1e6)
    figure("first_correction_ratio", correction.ratio)
    figure("sign_ok", int(correction.sign_ok))
    figure("correction_ok", int(correction.passed))
    after = times > step_at
    mismatch = step_mismatch(loop, times[after], difference[after], -PHASE_STEP, balance)
    figure("step_first_difference_ps", (difference[after][0] - balance) * 1e12)
    figure("step_response_ns", (times[after][-1] - times[after][0]) * 1e9)
    figure("step_mismatch_pct", mismatch)
    return correction.passed


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError, cosim.LogicError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
