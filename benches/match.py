#!/usr/bin/env python3
"""SAHEL mismatch bench"""

import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from sahel import blocks, decks, judge, measure, mismatch, spice  # noqa: E402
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
DCC_STEP_PS = 5.0
DCC_READ_NS = 40.0
DCC_SETTLED_MV = 0.5
DCC_SETTLED_PCT = 0.01
DCC_RUNS = 5

HEADER = "@n.xring.nheader[vdssat]"


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise spice.SimulationError(f"the deck holds {old!r} {text.count(old)} times, not once")
    return text.replace(old, new)


def ring_deck(corner, lock, vreg_top, name):
    """Ring, buffers and samplers at the lock point, then stepped to the window's top."""
    deck, _ = decks.oscillator(corner, lock.band, [lock.vctrl], PHASE_NS, corner.vdd,
                               start_ns=0.0, max_step_ps=RING_STEP_PS, title="ring under mismatch",
                               wave_file=f"{name}.txt", vreg=lock.vreg,
                               extra_waves=[*(f"v({clock})" for clock in decks.CLOCKS),
                                            "v(xring.vhigh)", HEADER])

    # Step vctrl to the top of the window, and the rail to the regulator's level there
    stop_ns = PHASE_NS + TOP_NS
    ramp_ns = PHASE_NS + 0.02
    deck = replace_once(deck, f"PWL(0 {spice.NUDGE} {PHASE_NS}n {spice.NUDGE})",
                        f"PWL(0 {spice.NUDGE} {PHASE_NS}n {spice.NUDGE} {ramp_ns}n "
                        f"{decks.WINDOW[1]} {stop_ns}n {decks.WINDOW[1]})")
    deck = replace_once(deck, f"Vreg vsrc 0 {lock.vreg:.6f}",
                        f"Vreg vsrc 0 PWL(0 {lock.vreg:.6f} {PHASE_NS}n {lock.vreg:.6f} "
                        f"{ramp_ns}n {vreg_top:.6f})")
    deck = replace_once(deck, f" {PHASE_NS}n 0 {RING_STEP_PS}p\n", f" {stop_ns}n 0 {RING_STEP_PS}p\n")

    # Keep the header's saturation voltage with every node
    deck = replace_once(deck, ".control\n", f".save all {HEADER}\n.control\n")
    return deck, stop_ns * 1e-9


def ring_run(corner, folder, lock, vreg_top, seed, cells=mismatch.VARIED, tag=""):
    """Spacing, duty and frequency at the lock point and the headroom at the window's top."""
    name = ("ring_nominal" if seed is None else f"ring_s{seed}") + tag
    deck, stop = ring_deck(corner, lock, vreg_top, name)
    if seed is not None:
        deck, count = mismatch.vary(deck, seed, cells)
        print(f"  seed {seed}: {count} offsets in the ring deck", flush=True)
    result = spice.run(deck, folder / name, name, stop_time=stop, nudge=lock.vctrl,
                       transient_op=True)
    waves = result.waveform(f"{name}.txt")
    time = waves["time"]

    # Phases after the buffers' self-bias has settled
    kept = (time > READ_FROM_NS * 1e-9) & (time < PHASE_NS * 1e-9)
    edges = decks.output_phases({key: values[kept] for key, values in waves.items()},
                                corner.vdd / 2)
    figures = {"quad_error_deg": measure.quadrature_error_deg(
        [edges[clock][0] for clock in decks.CLOCKS])}
    duties = [measure.duty_pct(*edges[clock]) for clock in decks.CLOCKS]
    figures["duty_min_pct"] = min(duties)
    figures["duty_max_pct"] = max(duties)
    figures["freq_ghz"] = measure.period_and_frequency(edges["clk0"][0])[1] / 1e9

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
        deck = corrector_deck(corner, state, name, DCC_RUN_NS, probes)
        if seed is not None:
            deck, count = mismatch.vary(deck, seed)
            print(f"  seed {seed}: {count} offsets in the corrector deck", flush=True)
        result = spice.run(deck, folder / name, name, stop_time=DCC_RUN_NS * 1e-9)
        waves = loop.read_waves(result, f"{name}.txt")
        end = DCC_RUN_NS * 1e-9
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
    raise spice.SimulationError(f"{base}: not settled after {DCC_RUNS} runs of {DCC_RUN_NS} ns")


# Offsets of the ring alone and of the buffers alone, for a seed that misses a row
SPLITS = {"ring": ("ring",), "buffers": ("obuf", "obuf_dummy", "divbuf", "divbuf_dummy")}


def split_runs(corner, folder, lock, vreg_top, seeds):
    """Spacing and duty of each seed with the ring's offsets alone and the buffers' alone."""
    calls = [(ring_run, (corner, folder, lock, vreg_top, seed, cells, f"_{part}"))
             for seed in seeds for part, cells in SPLITS.items()]
    results = iter(blocks.side_by_side(calls))
    for seed in seeds:
        for part in SPLITS:
            figures = next(results)
            print(f"  seed {seed}, {part} offsets only: quad_error_deg "
                  f"{figures['quad_error_deg']:.4g}, duty {figures['duty_min_pct']:.4g} to "
                  f"{figures['duty_max_pct']:.4g}%, freq_ghz {figures['freq_ghz']:.4g}", flush=True)


def chosen_seeds(text):
    """One seed from SAHEL_SEED (make match SEED=n), or the fixed set when it is empty."""
    text = (text or "").strip()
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
    seeds = chosen_seeds(os.environ.get("SAHEL_SEED"))
    corner = spice.corner_from_environment()
    folder = corner.folder
    blocks.run_in_background()
    print(f"mismatch bench at {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C, "
          f"seeds {', '.join(str(seed) for seed in seeds)}", flush=True)

    # Find the lock point
    print("lock point at 3.0 GHz", flush=True)
    lock = blocks.lock_point(corner, folder)
    regulator = blocks.Regulator(corner, folder, corner.vdd, tag="top_ldo")
    vreg_top = regulator.level(float(lock.loads[-1]))
    figure("lock_band", lock.band)
    figure("lock_vctrl_v", lock.vctrl)
    figure("vreg_v", lock.vreg)
    figure("vreg_top_v", vreg_top)
    if os.environ.get("SAHEL_SPLIT"):
        print("ring deck with the ring's and the buffers' offsets apart", flush=True)
        split_runs(corner, folder, lock, vreg_top, seeds)
        figure("cpu_s", blocks.cpu_seconds())
        return 0

    # Settle the corrector beside the ring decks, then run its decks from that state
    print("corrector's settled run, and the ring deck of each seed and without mismatch",
          flush=True)
    runs = [None, *seeds]
    results = blocks.side_by_side(
        [(settle_corrector, (corner, folder))]
        + [(ring_run, (corner, folder, lock, vreg_top, seed)) for seed in runs])
    waves, settled_duty = results[0]
    figure("dcc_settled_duty_pct", settled_duty)
    state = loop.corrector_state(waves, (PLACE_FIRST_EDGE, True))
    print("corrector deck of each seed and without mismatch", flush=True)
    corrected = blocks.side_by_side([(corrector_run, (corner, folder, state, seed))
                                     for seed in runs])
    for ring, corrector in zip(results[1:], corrected):
        ring.update(corrector)
    nominal = results[1]
    per_seed = dict(zip(seeds, results[2:]))
    for figures in [nominal, *per_seed.values()]:
        figures["headroom_margin_mv"] = figures["headroom_mv"] - figures["vdssat_mv"]
    for seed, figures in per_seed.items():
        print(f"  seed {seed}: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()),
              flush=True)

    # Worst over the seeds
    figure("quad_error_deg", mismatch.worst(per_seed, seeds, "quad_error_deg", max))
    figure("duty_min_pct", mismatch.worst(per_seed, seeds, "duty_min_pct", min))
    figure("duty_max_pct", mismatch.worst(per_seed, seeds, "duty_max_pct", max))
    figure("ref_duty_error_pct", mismatch.worst(per_seed, seeds, "ref_duty_error_pct", max))
    figure("headroom_min_mv", mismatch.worst(per_seed, seeds, "headroom_mv", min))
    figure("vdssat_max_mv", mismatch.worst(per_seed, seeds, "vdssat_mv", max))
    figure("headroom_margin_min_mv",
           mismatch.worst(per_seed, seeds, "headroom_margin_mv", min))
    figure("freq_min_ghz", mismatch.worst(per_seed, seeds, "freq_ghz", min))
    figure("freq_max_ghz", mismatch.worst(per_seed, seeds, "freq_ghz", max))
    for key in ("quad_error_deg", "ref_duty_error_pct", "duty_min_pct", "duty_max_pct"):
        worst = max if key != "duty_min_pct" else min
        seed = mismatch.worst_seed(per_seed, seeds, key, worst)
        print(f"  worst seed for {key}: {seed}", flush=True)

    # Same decks without mismatch
    figure("quad_error_sys_deg", nominal["quad_error_deg"])
    figure("duty_sys_min_pct", nominal["duty_min_pct"])
    figure("duty_sys_max_pct", nominal["duty_max_pct"])
    figure("ref_duty_error_sys_pct", nominal["ref_duty_error_pct"])
    figure("headroom_sys_mv", nominal["headroom_mv"])
    figure("header_vdssat_mv", nominal["vdssat_mv"])
    figure("headroom_margin_sys_mv", nominal["headroom_margin_mv"])
    figure("freq_sys_ghz", nominal["freq_ghz"])
    figure("seeds", len(seeds))
    figure("cpu_s", blocks.cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError, KeyError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
