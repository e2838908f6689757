#!/usr/bin/env python3
"""SAHEL oscillator bench"""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sahel import blocks, decks, judge, measure, spice  # noqa: E402
from sahel.blocks import figure  # noqa: E402

SUPPLY_ENDS = (0.665, 0.735)
TEMPERATURE_ENDS = (-20.0, 105.0)

# Farthest lock points that a passing band search leaves, as a share of the
# band's frequency at the middle of the window
DRIFT_REACH = 0.10

# Sampler load step between two phases for the quadrature check
LOAD_STEP = 1.05
# The load step is run at the hot, low-supply end only, where it read largest at
# every corner (0.23, 0.30 and 0.18 degree at tt, ss and ff against 0.14 to 0.26
# elsewhere), to save 72 s of CPU in each of the other nine runs
LOAD_STEP_AT = (105.0, 0.665)


def other_end(value, ends):
    return ends[1] if abs(value - ends[0]) < abs(value - ends[1]) else ends[0]


def start_up(corner, folder, vreg):
    """Ring held in its equal-pair latch, then reset and released: it must oscillate."""
    deck = spice.header(corner, "ring start-up from the latch", divider=True)

    # Hold equal pairs, stages alternating, through the operating point
    levels = {0: 0.0, 1: 0.4, 2: 0.0, 3: 0.4}
    pairs = " ".join(f"v(n{k})={levels[k]} v(n{k + 4})={levels[k]}" for k in range(4))
    deck += "Vsup vdd 0 {vdd}\nVmid vmid 0 {vdd/2}\n"
    deck += "Vrst rst 0 PWL(0 0 1n 0 1.02n {vdd} 2n {vdd} 2.02n 0)\n"
    deck += f".ic {pairs}\n"
    deck += f"Vctrl vset 0 {spice.NUDGE}\nRctrl vset vctrl 1k\n"
    deck += decks.code_sources("band", 3)
    deck += "Vs0 s0 0 {vdd}\nVs1 s1 0 0\n"
    deck += f"Vreg vsrc 0 {vreg:.6f}\nRring vsrc vreg 0.5\n"
    deck += decks.ring_bias_ic("xring", vreg)
    deck += "Xring vctrl band0 band1 band2 rst n0 n1 n2 n3 n4 n5 n6 n7 vreg 0 ring\n"
    deck += decks.ring_loads()
    deck += "Xdiv dclk s0 s1 d57 vdd 0 div57\nXdiv2 d57 fb fbb vdd 0 div2\n"
    deck += decks.divider_ic("xdiv")
    stop_ns = 5.0
    deck += f".tran 2p {stop_ns}n 0 2p\n"
    deck += spice.control([], waves=["v(n0)", "v(n4)"], wave_file="start.txt")
    result = spice.run(deck, folder, "start", stop_time=stop_ns * 1e-9, nudge=0.325)
    edges = decks.n0_crossings(result.waveform("start.txt"))

    # Still before reset, oscillating after it
    held = int(np.count_nonzero(edges < 1e-9))
    late = edges[edges > 3e-9]
    started = late.size >= 3 and measure.period_and_frequency(late)[1] > 1e9
    return held, started


def phases(corner, folder, band, vctrl, vreg, name, loads=None):
    """Edges of the four phases at one vctrl, after the buffers' self-bias has settled."""
    deck, stop = decks.oscillator(corner, band, [vctrl], 12.0, corner.vdd, start_ns=2.0,
                                  wave_file=f"{name}.txt", title="systematic quadrature",
                                  extra_waves=[f"v({clock})" for clock in decks.CLOCKS],
                                  vreg=vreg, sampler_scales=loads)
    result = spice.run(deck, folder, name, stop_time=stop, nudge=vctrl, transient_op=True)
    waves = result.waveform(f"{name}.txt")

    # The output buffers' self-bias settles within about 3 ns of the ring's start. At
    # tt and 105 C the duty read 50.964% from 8 to 11 ns and 50.976% from 14 to 20 ns.
    late = waves["time"] > 8e-9
    waves = {key: values[late] for key, values in waves.items()}
    return decks.output_phases(waves, corner.vdd / 2)


def quadrature(corner, folder, band, vctrl, vreg):
    """Spacing and duty of the four phases at 3.0 GHz with no mismatch."""
    edges = phases(corner, folder, band, vctrl, vreg, "quadrature")
    error = measure.quadrature_error_deg([edges[c][0] for c in decks.CLOCKS])
    duties = [measure.duty_pct(*edges[c]) for c in decks.CLOCKS]
    return error, duties


def loaded_quadrature(corner, folder, band, vctrl, vreg):
    """Spacing error with the sampler of clk90 heavier by LOAD_STEP than the others."""
    loads = {"clk90": LOAD_STEP}
    edges = phases(corner, folder, band, vctrl, vreg, "quadrature_load", loads)
    return measure.quadrature_error_deg([edges[c][0] for c in decks.CLOCKS])


def moved_fit(corner, folder, band, supply, temp, label):
    table = blocks.ring_table(corner, folder, bands=[band], supply=supply, temp=temp,
                              tag=f"drift_{label}")
    return blocks.ring_fit(table[band])


def main():
    corner = spice.corner_from_environment()
    folder = corner.folder
    blocks.run_in_background()
    print(f"oscillator bench at {corner.name}: {corner.process}, {corner.vdd} V, "
          f"{corner.temp} C", flush=True)

    print("ring in every band", flush=True)
    loads = {}
    table = blocks.ring_table(corner, folder, currents=loads)
    fits = {band: blocks.ring_fit(frequencies) for band, frequencies in table.items()}

    # Range at 25% and 75% of the window, where the band search can place a lock point
    points = {(band, v): frequencies[i] for band, frequencies in table.items()
              for i, v in enumerate(decks.SWEEP_VCTRL)}
    fmin, fmax = measure.range_figures(points, decks.LOCK_POINTS[25], decks.LOCK_POINTS[75])
    figure("fmin_ghz", fmin / 1e9)
    figure("fmax_ghz", fmax / 1e9)

    # Overlap over the comparator window
    bands = [(table[band][0], table[band][-1]) for band in sorted(table)]
    figure("overlap_min_pct", measure.band_overlap_pct(bands))

    # Gain flatness over 25 to 75% of the window, worst band
    ratios = {band: blocks.gain_ratio(fit) for band, fit in fits.items()}
    for band, ratio in ratios.items():
        print(f"  band {band}: gain {fits[band].deriv()(decks.LOCK_POINTS[50]) / 1e9:.2f} GHz/V "
              f"at 50%, least over greatest {ratio:.3f}", flush=True)
    figure("gain_ratio_min", min(ratios.values()))
    figure("ring_current_max_ma", max(float(np.max(load)) for load in loads.values()) * 1e3)

    # Lock point at 3.0 GHz and the rail level for the remaining runs
    band = blocks.lock_band(fits)
    fit = fits[band]
    vctrl = blocks.lock_vctrl(fit)
    figure("lock_band", band)
    figure("lock_vctrl_v", vctrl)
    regulator = blocks.Regulator(corner, folder, corner.vdd, tag="lock_ldo")
    vreg = regulator.level(float(np.interp(vctrl, decks.SWEEP_VCTRL, loads[band])))

    # Drift runs, phases and start-up, side by side
    supply = other_end(corner.vdd, SUPPLY_ENDS)
    temp = other_end(corner.temp, TEMPERATURE_ENDS)
    moves = (("supply", supply, None), ("temp", corner.vdd, temp), ("both", supply, temp))
    calls = [(moved_fit, (corner, folder, band, s, t, label)) for label, s, t in moves]
    calls += [(quadrature, (corner, folder / "quadrature", band, vctrl, vreg)),
              (start_up, (corner, folder / "start", vreg))]
    load_step = (abs(corner.temp - LOAD_STEP_AT[0]) < 0.5
                 and abs(corner.vdd - LOAD_STEP_AT[1]) < 1e-3)
    if load_step:
        calls.append((loaded_quadrature, (corner, folder / "quadrature_load", band, vctrl, vreg)))
    results = blocks.side_by_side(calls)
    moved = dict(zip([label for label, _, _ in moves], results[:3]))
    (error, duties), (held, started) = results[3:5]
    loaded = results[5] if load_step else None

    # Drift of the 3.0 GHz band's farthest lock points over supply and temperature
    middle = decks.LOCK_POINTS[50]
    figure("drift_band", band)
    targets = {"low": fit(middle) * (1 - DRIFT_REACH), "high": fit(middle) * (1 + DRIFT_REACH)}
    for name, target in targets.items():
        point = blocks.vctrl_for(fit, target)
        if point is None:
            raise spice.SimulationError(f"the {name} lock point is outside the band's curve")
        figure(f"drift_{name}_point_v", point)
    needed = {f"nominal_{name}": blocks.vctrl_for(fit, target) for name, target in targets.items()}
    for label, moved_band in moved.items():
        figure(f"drift_{label}_pct", (moved_band(middle) / fit(middle) - 1) * 100)
        for name, target in targets.items():
            found = blocks.vctrl_for(moved_band, target)
            needed[f"{label}_{name}"] = found
            if found is None:
                print(f"  drift {label}: the {name} lock point leaves its band", flush=True)
            else:
                figure(f"drift_{label}_{name}_vctrl_v", found)
    margin = judge.drift_margin(needed, decks.WINDOW)
    if margin.least is not None and not margin.left:
        figure("drift_margin_mv", margin.least * 1e3)
    else:
        print("drift_margin_mv is not printed: lock points left their band: "
              + ", ".join(margin.left), flush=True)

    # Systematic quadrature and duty at the 3.0 GHz lock point, no mismatch
    figure("quad_error_sys_deg", error)
    for clock, duty in zip(decks.CLOCKS, duties):
        figure(f"duty_sys_{clock}_pct", duty)
    figure("duty_sys_min_pct", min(duties))
    figure("duty_sys_max_pct", max(duties))
    if load_step:
        figure("quad_error_load_step_deg", loaded)

    # Start-up from the equal-pair latch
    figure("start_edges_before_reset", held)
    figure("start_ok", int(started))
    figure("cpu_s", blocks.cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"oscillator bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
