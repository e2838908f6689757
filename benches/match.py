#!/usr/bin/env python3
"""SAHEL mismatch bench"""

import os
import pathlib
import sys
import typing

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from sahel import blocks, comparators, decks, judge, measure, mismatch, spice  # noqa: E402
from sahel.blocks import figure  # noqa: E402
from sahel.judge import PLACE_FIRST_EDGE  # noqa: E402

SEEDS = tuple(range(1, 21))

# Ring deck: phases at the lock point, then the top of the window for the headroom
PHASE_NS = 11.0
READ_FROM_NS = 8.5
TOP_NS = 2.0
TOP_READ_NS = 0.5
RING_STEP_PS = 2.0

# Corrector deck, from its settled state without mismatch
DCC_RUN_NS = 440.0
# A 440 ns run takes about 70 CPU-s at 5 ps. A 2.5 ps run gave the same duty to 1e-4
# points, while 6, 7 and 8 ps moved single seeds by up to 0.02 to 0.04 points and 10 ps
# stopped on a too-small time step at ref_in, so the step stays at 5 ps.
DCC_STEP_PS = 5.0
DCC_READ_NS = 40.0
DCC_SETTLED_MV = 0.5
DCC_SETTLED_PCT = 0.01
# A seed that has not settled by the end of the first run goes on in runs of
# DCC_CONTINUE_NS from its own state. In the clean-clone CI of e6294fb 14 of the 60
# seeds went on, in 18 more runs of 440 ns,
# most with the duty moving 0.0101 to 0.04 points over the last 40 ns against the
# test's 0.01 and none more than 1.6 points. A run of 440 ns and twelve of 160 ns
# reach past the five runs of 440 ns that bounded a seed before.
DCC_CONTINUE_NS = 160.0
DCC_RUNS = 13

HEADER = "@n.xring.nheader[vdssat]"


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise spice.SimulationError(f"the deck holds {old!r} {text.count(old)} times, not once")
    return text.replace(old, new)


def ring_deck(corner, lock, rail, top, name):
    """Ring, buffers and samplers at the lock point, then stepped to the window's top.

    rail holds the regulator's levels at the lock point and at the top, and top the
    vctrl level of the top.
    """
    deck, _ = decks.oscillator(corner, lock.band, [lock.vctrl], PHASE_NS, corner.vdd,
                               start_ns=0.0, max_step_ps=RING_STEP_PS, title="ring under mismatch",
                               wave_file=f"{name}.txt", vreg=rail.lock,
                               extra_waves=[*(f"v({clock})" for clock in decks.CLOCKS),
                                            "v(xring.vhigh)", HEADER])

    # Step vctrl to the top of the window, and the rail to the regulator's level there
    stop_ns = PHASE_NS + TOP_NS
    ramp_ns = PHASE_NS + 0.02
    deck = replace_once(deck, f"PWL(0 {spice.NUDGE} {PHASE_NS}n {spice.NUDGE})",
                        f"PWL(0 {spice.NUDGE} {PHASE_NS}n {spice.NUDGE} {ramp_ns}n "
                        f"{top:.6f} {stop_ns}n {top:.6f})")
    deck = replace_once(deck, f"Vreg vsrc 0 {rail.lock:.6f}",
                        f"Vreg vsrc 0 PWL(0 {rail.lock:.6f} {PHASE_NS}n {rail.lock:.6f} "
                        f"{ramp_ns}n {rail.top:.6f})")
    deck = replace_once(deck, f" {PHASE_NS}n 0 {RING_STEP_PS}p\n", f" {stop_ns}n 0 {RING_STEP_PS}p\n")

    # Keep the header's saturation voltage with every node
    deck = replace_once(deck, ".control\n", f".save all {HEADER}\n.control\n")
    return deck, stop_ns * 1e-9


def ring_run(corner, folder, lock, rail, top, turn_off, seed, cells=mismatch.VARIED, tag=""):
    """Spacing, duty and frequency at the lock point and the headroom at the window's top.

    Each spacing is timed on the rising edges at VDD/2 and on the falling edges at
    turn_off, where the sampler's switch opens.
    """
    name = ("ring_nominal" if seed is None else f"ring_s{seed}") + tag
    deck, stop = ring_deck(corner, lock, rail, top, name)
    if seed is not None:
        deck, count = mismatch.vary(deck, seed, cells)
        print(f"  seed {seed}: {count} offsets in the ring deck", flush=True)
    result = spice.run(deck, folder / name, name, stop_time=stop, nudge=lock.vctrl,
                       transient_op=True)
    waves = result.waveform(f"{name}.txt")
    time = waves["time"]

    # Phases after the buffers' self-bias has settled
    kept = (time > READ_FROM_NS * 1e-9) & (time < PHASE_NS * 1e-9)
    part = {key: values[kept] for key, values in waves.items()}
    rising = decks.output_phases(part, corner.vdd / 2)
    falling = decks.output_phases(part, turn_off)
    figures = {}
    for edge, phases in (("rise", [rising[clock][0] for clock in decks.CLOCKS]),
                         ("fall", [falling[clock][1] for clock in decks.CLOCKS])):
        errors = measure.spacing_errors_deg(phases)
        for index, error in enumerate(errors):
            figures[f"spacing_{edge}_{index}_deg"] = error
        figures[f"quad_{edge}_deg"] = max(abs(error) for error in errors)
    figures["quad_error_deg"] = max(figures["quad_rise_deg"], figures["quad_fall_deg"])
    for clock in decks.CLOCKS:
        figures[f"duty_{clock}_pct"] = measure.duty_pct(*rising[clock])
    duties = [figures[f"duty_{clock}_pct"] for clock in decks.CLOCKS]
    figures["duty_min_pct"] = min(duties)
    figures["duty_max_pct"] = max(duties)
    figures["freq_ghz"] = measure.period_and_frequency(rising["clk0"][0])[1] / 1e9

    # Headroom and saturation voltage of the header at the window's top
    end = stop
    start = end - TOP_READ_NS * 1e-9
    headroom = waves["v(vreg)"] - waves["v(xring.vhigh)"]
    figures["headroom_mv"] = mismatch.mean_between(time, headroom, start, end) * 1e3
    figures["vdssat_mv"] = mismatch.mean_between(time, np.abs(waves[HEADER]), start, end) * 1e3
    return figures


# Devices of the detector that load ref, out of its 80
DETECTOR_INPUT = ("Nref_d1p", "Nref_d1n", "Nref_d2p", "Nref_d2n", "Cw_ref_d1", "Cw_ref_d2")


def detector_input():
    """The detector's first ref delay stage and the stage it drives, as the load on ref.

    The whole detector took about two thirds of the corrector deck's time. Only the first
    stage's gates sit on ref, and the second stage gives that stage its load.
    """
    lines = []
    for line in (ROOT / "circuits" / "pfd.sp").read_text().splitlines():
        words = line.split()
        if words and words[0] in DETECTOR_INPUT:
            lines.append(line)
    if len(lines) != len(DETECTOR_INPUT):
        raise spice.SimulationError(f"the detector holds {len(lines)} of its "
                                    f"{len(DETECTOR_INPUT)} input devices")
    return ".subckt pfd_input ref vdd vss\n" + "\n".join(lines) + "\n.ends pfd_input\n"


def corrector_deck(corner, state, name, stop_ns, probes):
    """Corrector on the 45% reference into the detector's input, from a state or enabled at 2 ns."""
    deck = spice.header(corner, "duty corrector under mismatch") + loop.tolerance()
    deck += detector_input()
    deck += "Vsup vdd 0 {vdd}\n"
    if state is None:
        deck += f"Ven en 0 PWL(0 0 {loop.DCC_ENABLE_NS}n 0 {loop.DCC_ENABLE_NS + 0.02}n {{vdd}})\n"
    else:
        deck += "Ven en 0 {vdd}\n"
    deck += loop.reference_source(corner, PLACE_FIRST_EDGE, True, stop=stop_ns * 1e-9)
    deck += "Xdcc ref_in en ref vint vdd 0 dcc\n"
    deck += "Xpfd ref vdd 0 pfd_input\n"
    if state is not None:
        deck += decks.state_ic(state, "xdcc", loop.corrector_ports())
    deck += f".tran {DCC_STEP_PS}p {stop_ns}n 0 {DCC_STEP_PS}p\n"
    deck += spice.control([], waves=probes, wave_file=f"{name}.txt")
    return deck


def settle_corrector(corner, folder):
    """The corrector's last cycles without mismatch, after it has settled from its enable."""
    name = "dcc_settle"
    probes = loop.dcc_probes()
    deck = corrector_deck(corner, None, name, loop.DCC_SETTLE_NS, list(probes.values()))
    result = spice.run(deck, folder / name, name, stop_time=loop.DCC_SETTLE_NS * 1e-9)
    waves = loop.read_waves(result, f"{name}.txt")
    end = loop.DCC_SETTLE_NS * 1e-9
    change_mv = judge.window_mean_change(waves["time"], waves["v(vint)"], end,
                                         DCC_READ_NS * 1e-9) * 1e3
    if abs(change_mv) > DCC_SETTLED_MV:
        raise spice.SimulationError(f"{name}: the integrator moved {change_mv:.3f} mV over its "
                                    f"last {DCC_READ_NS} ns")
    late = waves["time"] > end - DCC_READ_NS * 1e-9
    duty = mismatch.window_duty_pct(waves["time"], waves["v(ref)"], corner.vdd / 2,
                                    end - DCC_READ_NS * 1e-9, end)
    return {key: values[late] for key, values in waves.items()}, duty


def corrector_run(corner, folder, state, seed):
    """Residual duty error of the corrected reference, once it has settled.

    A seed that has not settled by the end of a run goes on in a new run from its
    own state at the matching phase of the reference, up to DCC_RUNS runs.
    """
    probes = list(loop.dcc_probes().values())
    base = "dcc_nominal" if seed is None else f"dcc_s{seed}"
    for run in range(1, DCC_RUNS + 1):
        name = base if run == 1 else f"{base}_{run}"
        stop_ns = DCC_RUN_NS if run == 1 else DCC_CONTINUE_NS
        deck = corrector_deck(corner, state, name, stop_ns, probes)
        if seed is not None:
            deck, count = mismatch.vary(deck, seed)
            print(f"  seed {seed}: {count} offsets in the corrector deck", flush=True)
        result = spice.run(deck, folder / name, name, stop_time=stop_ns * 1e-9)
        waves = loop.read_waves(result, f"{name}.txt")
        end = stop_ns * 1e-9
        span = DCC_READ_NS * 1e-9

        # Duty over the last span and the one before it
        duties = [mismatch.window_duty_pct(waves["time"], waves["v(ref)"], corner.vdd / 2,
                                           end - (index + 1) * span, end - index * span)
                  for index in (1, 0)]
        change_mv = judge.window_mean_change(waves["time"], waves["v(vint)"], end, span) * 1e3
        change_pct = duties[1] - duties[0]
        if abs(change_mv) <= DCC_SETTLED_MV and abs(change_pct) <= DCC_SETTLED_PCT:
            return {"ref_duty_pct": duties[1], "ref_duty_error_pct": abs(duties[1] - 50.0),
                    "vint_change_mv": change_mv, "ref_duty_change_pct": change_pct,
                    "dcc_runs": run}
        print(f"  {name}: the integrator moved {change_mv:.3f} mV and the duty "
              f"{change_pct:+.4f}% over the last {DCC_READ_NS} ns, at {duties[1]:.3f}%", flush=True)

        # Go on from the state at the end of this run
        late = waves["time"] > end - span
        state = loop.corrector_state({key: values[late] for key, values in waves.items()},
                                     (PLACE_FIRST_EDGE, True))
    raise spice.SimulationError(f"{base}: not settled after a run of {DCC_RUN_NS} ns and "
                                f"{DCC_RUNS - 1} of {DCC_CONTINUE_NS} ns")


# Offsets of the ring alone and of the buffers alone, for a seed that misses a row
SPLITS = {"ring": ("ring",), "buffers": ("obuf", "obuf_dummy", "divbuf", "divbuf_dummy")}


def split_runs(corner, folder, lock, rail, top, turn_off, seeds):
    """Spacing and duty of each seed with the ring's offsets alone and the buffers' alone."""
    calls = [(ring_run, (corner, folder, lock, rail, top, turn_off, seed, cells, f"_{part}"))
             for seed in seeds for part, cells in SPLITS.items()]
    results = iter(blocks.side_by_side(calls))
    for seed in seeds:
        for part in SPLITS:
            figures = next(results)
            print(f"  seed {seed}, {part} offsets only: quad_rise_deg "
                  f"{figures['quad_rise_deg']:.4g}, quad_fall_deg {figures['quad_fall_deg']:.4g}, "
                  f"duty {figures['duty_min_pct']:.4g} to {figures['duty_max_pct']:.4g}%, "
                  f"freq_ghz {figures['freq_ghz']:.4g}", flush=True)


# Regulator and comparators

class Rail(typing.NamedTuple):
    lock: float
    top: float


def regulator_and_comparators(corner, folder, lock, seed):
    """The regulator's levels and the vctrl comparators' trip points under one seed's offsets.

    The regulator's level at the lock point's ring load feeds the comparators' divider,
    and its level at the window top's load feeds the ring there.
    """
    tag = "nominal" if seed is None else f"s{seed}"
    regulator = blocks.Regulator(corner, folder, corner.vdd, tag=f"ldo_{tag}", seed=seed)
    lock_load = float(np.interp(lock.vctrl, decks.SWEEP_VCTRL, lock.loads))
    rail = Rail(regulator.level(lock_load), regulator.level(float(lock.loads[-1])))
    trips = comparators.trip_points(corner, folder, rail.lock, seed)
    return rail, trips


def comparator_figures(trips):
    """Trip points and their errors against the window's ends, in mV.

    The errors are taken against 0.43 and 0.22 V themselves, so the regulator's
    offset, which moves the comparators' divider, counts in them.
    """
    high, low = trips["upper_v"], trips["lower_v"]
    return {"trip_high_v": high, "trip_low_v": low,
            "trip_high_error_mv": (high - decks.WINDOW[1]) * 1e3,
            "trip_low_error_mv": (low - decks.WINDOW[0]) * 1e3}


def fitted_figures(per_seed, seeds):
    """Fitted mean and three sigma of each spacing, duty and trip point."""
    rising = [f"spacing_rise_{index}_deg" for index in range(4)]
    falling = [f"spacing_fall_{index}_deg" for index in range(4)]
    duties = [f"duty_{clock}_pct" for clock in decks.CLOCKS]
    for key in rising + falling + duties + ["trip_high_error_mv", "trip_low_error_mv",
                                            "vreg_mv"]:
        mean, sigma = mismatch.fitted(per_seed, seeds, key)
        print(f"  {key}: mean {mean:.4g}, sigma {sigma:.4g}", flush=True)
    figure("quad_rise_3sigma_deg", mismatch.three_sigma_abs(per_seed, seeds, rising))
    figure("quad_fall_3sigma_deg", mismatch.three_sigma_abs(per_seed, seeds, falling))
    figure("quad_3sigma_deg", mismatch.three_sigma_abs(per_seed, seeds, rising + falling))
    figure("duty_3sigma_min_pct", mismatch.three_sigma_low(per_seed, seeds, duties))
    figure("duty_3sigma_max_pct", mismatch.three_sigma_high(per_seed, seeds, duties))
    figure("trip_3sigma_mv", mismatch.three_sigma_abs(
        per_seed, seeds, ["trip_high_error_mv", "trip_low_error_mv"]))
    figure("vreg_sigma_mv", mismatch.fitted(per_seed, seeds, "vreg_mv")[1])


# Limits the tails are counted against
TAIL_LIMITS = {"quad_rise_deg": ("max", 2.5), "quad_fall_deg": ("max", 2.5),
               "duty_min_pct": ("min", 48.0), "duty_max_pct": ("max", 52.0),
               "trip_high_error_mv_size": ("max", 10.0), "trip_low_error_mv_size": ("max", 10.0),
               "headroom_margin_mv": ("min", 0.0)}


def tails(per_seed, seeds):
    """Percentiles of each seed's worst figure and the seeds past the limit."""
    for key, (side, limit) in TAIL_LIMITS.items():
        values = np.array([per_seed[seed][key] for seed in seeds])
        if not np.all(np.isfinite(values)):
            raise spice.SimulationError(f"{key} is not finite on every seed")
        worse = values < limit if side == "min" else values > limit
        levels = (50, 90, 99, 100) if side == "max" else (50, 10, 1, 0)
        points = ", ".join(f"p{level} {np.percentile(values, level):.4g}" for level in levels)
        print(f"  {key}: {points}; {np.count_nonzero(worse)} of {len(seeds)} seeds past "
              f"{limit}", flush=True)
        edges = np.histogram_bin_edges(values, bins=10)
        counts, _ = np.histogram(values, bins=edges)
        print(f"  {key} histogram: " + ", ".join(
            f"{low:.3g} to {high:.3g}: {count}"
            for low, high, count in zip(edges[:-1], edges[1:], counts)), flush=True)
        figure(f"{key}_past_limit", np.count_nonzero(worse))


def chosen_seeds(text, count_text=None):
    """One seed from SAHEL_SEED (make match SEED=n), seeds 1 to SAHEL_SEEDS (make
    match-many), or the fixed set when both are empty."""
    text = (text or "").strip()
    count_text = (count_text or "").strip()
    if text and count_text:
        raise spice.SimulationError("SAHEL_SEED and SAHEL_SEEDS are both set")
    if count_text:
        try:
            count = int(count_text)
        except ValueError:
            raise spice.SimulationError(f"SAHEL_SEEDS is not a count: {count_text!r}") from None
        if count < len(SEEDS):
            raise spice.SimulationError(f"SAHEL_SEEDS must be at least {len(SEEDS)}, got {count}")
        return tuple(range(1, count + 1))
    if not text:
        return SEEDS
    try:
        seed = int(text)
    except ValueError:
        raise spice.SimulationError(f"SAHEL_SEED is not a seed: {text!r}") from None
    if seed < 0:
        raise spice.SimulationError(f"SAHEL_SEED must not be negative, got {seed}")
    return (seed,)


def main():
    seeds = chosen_seeds(os.environ.get("SAHEL_SEED"), os.environ.get("SAHEL_SEEDS"))
    many = len(seeds) > len(SEEDS)
    corner = spice.corner_from_environment()
    folder = corner.folder
    blocks.run_in_background()
    print(f"mismatch bench at {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C, "
          f"seeds {', '.join(str(seed) for seed in seeds)}", flush=True)

    # Find the lock point and the level at which the samplers' switches open
    print("lock point at 3.0 GHz", flush=True)
    lock = blocks.lock_point(corner, folder)
    turn_off = decks.sampler_turn_off(corner, folder)
    figure("lock_band", lock.band)
    figure("lock_vctrl_v", lock.vctrl)
    figure("vreg_v", lock.vreg)
    figure("sampler_turn_off_v", turn_off)

    # Regulator and comparators of each seed, then the window top they set
    print("regulator and comparators of each seed and without mismatch", flush=True)
    runs = [None, *seeds]
    regulated = blocks.side_by_side([(regulator_and_comparators, (corner, folder, lock, seed))
                                     for seed in runs])
    rails = {seed: rail for seed, (rail, _) in zip(runs, regulated)}
    trips = {seed: comparator_figures(found) for seed, (_, found) in zip(runs, regulated)}
    top = max(figures["trip_high_v"] for figures in trips.values())
    figure("vreg_top_v", rails[None].top)
    figure("window_top_v", top)
    if os.environ.get("SAHEL_SPLIT"):
        print("ring deck with the ring's and the buffers' offsets apart", flush=True)
        split_runs(corner, folder, lock, Rail(lock.vreg, rails[None].top), top, turn_off, seeds)
        figure("cpu_s", blocks.cpu_seconds())
        return 0

    # Settle the corrector beside the ring decks, then run its decks from that state.
    # The ring's phases are taken at the lock point's rail, because the loop moves
    # vctrl to 3.0 GHz whatever the regulator's level; the top takes the seed's own.
    rings = [(ring_run, (corner, folder, lock, Rail(lock.vreg, rails[seed].top), top, turn_off,
                         seed)) for seed in runs]
    if many:
        # The many-seed run looks at the tails of the ring, buffers, regulator and
        # comparators; the corrector's 440 ns runs would cost more than all of them
        print("ring deck of each seed and without mismatch; the corrector is left out",
              flush=True)
        results = [None, *blocks.side_by_side(rings)]
        corrected = [{} for _ in runs]
    else:
        print("corrector's settled run, and the ring deck of each seed and without mismatch",
              flush=True)
        results = blocks.side_by_side([(settle_corrector, (corner, folder))] + rings)
        waves, settled_duty = results[0]
        figure("dcc_settled_duty_pct", settled_duty)
        state = loop.corrector_state(waves, (PLACE_FIRST_EDGE, True))
        print("corrector deck of each seed and without mismatch", flush=True)
        corrected = blocks.side_by_side([(corrector_run, (corner, folder, state, seed))
                                         for seed in runs])
    for seed, ring, corrector in zip(runs, results[1:], corrected):
        ring.update(corrector)
        ring.update(trips[seed])
        ring["vreg_mv"] = rails[seed].lock * 1e3
        ring["headroom_margin_mv"] = ring["headroom_mv"] - ring["vdssat_mv"]
    nominal = results[1]
    per_seed = dict(zip(seeds, results[2:]))
    for seed, figures in per_seed.items():
        print(f"  seed {seed}: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()),
              flush=True)

    # Worst over the seeds
    figure("quad_error_deg", mismatch.worst(per_seed, seeds, "quad_error_deg", max))
    figure("quad_rise_deg", mismatch.worst(per_seed, seeds, "quad_rise_deg", max))
    figure("quad_fall_deg", mismatch.worst(per_seed, seeds, "quad_fall_deg", max))
    figure("duty_min_pct", mismatch.worst(per_seed, seeds, "duty_min_pct", min))
    figure("duty_max_pct", mismatch.worst(per_seed, seeds, "duty_max_pct", max))
    if not many:
        figure("ref_duty_error_pct", mismatch.worst(per_seed, seeds, "ref_duty_error_pct", max))
    figure("headroom_min_mv", mismatch.worst(per_seed, seeds, "headroom_mv", min))
    figure("vdssat_max_mv", mismatch.worst(per_seed, seeds, "vdssat_mv", max))
    figure("headroom_margin_min_mv",
           mismatch.worst(per_seed, seeds, "headroom_margin_mv", min))
    figure("freq_min_ghz", mismatch.worst(per_seed, seeds, "freq_ghz", min))
    figure("freq_max_ghz", mismatch.worst(per_seed, seeds, "freq_ghz", max))
    figure("vreg_min_mv", mismatch.worst(per_seed, seeds, "vreg_mv", min))
    figure("vreg_max_mv", mismatch.worst(per_seed, seeds, "vreg_mv", max))
    for key in ("trip_high_error_mv", "trip_low_error_mv"):
        for seed in seeds:
            per_seed[seed][f"{key}_size"] = abs(per_seed[seed][key])
    figure("trip_error_mv", max(mismatch.worst(per_seed, seeds, f"{key}_size", max)
                                for key in ("trip_high_error_mv", "trip_low_error_mv")))
    for key in ("quad_error_deg", "duty_min_pct", "duty_max_pct", "headroom_margin_mv",
                "trip_high_error_mv_size", "trip_low_error_mv_size") \
            + (() if many else ("ref_duty_error_pct",)):
        worst = min if key in ("duty_min_pct", "headroom_margin_mv") else max
        seed = mismatch.worst_seed(per_seed, seeds, key, worst)
        print(f"  worst seed for {key}: {seed}", flush=True)

    # Fitted mean and three sigma of each spacing, duty and trip point
    if len(seeds) < 3:
        print("  no fit over fewer than three seeds", flush=True)
    else:
        fitted_figures(per_seed, seeds)

    # Same decks without mismatch
    figure("quad_error_sys_deg", nominal["quad_error_deg"])
    figure("quad_fall_sys_deg", nominal["quad_fall_deg"])
    figure("duty_sys_min_pct", nominal["duty_min_pct"])
    figure("duty_sys_max_pct", nominal["duty_max_pct"])
    if not many:
        figure("ref_duty_error_sys_pct", nominal["ref_duty_error_pct"])
    else:
        tails(per_seed, seeds)
    figure("headroom_sys_mv", nominal["headroom_mv"])
    figure("header_vdssat_mv", nominal["vdssat_mv"])
    figure("headroom_margin_sys_mv", nominal["headroom_margin_mv"])
    figure("freq_sys_ghz", nominal["freq_ghz"])
    figure("trip_high_sys_v", nominal["trip_high_v"])
    figure("trip_low_sys_v", nominal["trip_low_v"])
    figure("seeds", len(seeds))
    figure("cpu_s", blocks.cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError, KeyError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
