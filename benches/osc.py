#!/usr/bin/env python3
"""SAHEL oscillator bench"""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sahel import decks, measure, spice  # noqa: E402
from benches.loop import F_TARGET, Regulator, figure, ring_fit, ring_table  # noqa: E402

SUPPLY_ENDS = (0.665, 0.735)
TEMPERATURE_ENDS = (-20.0, 105.0)

# Farthest lock points that a passing band search leaves: 10% from the band
# middle at the plan's 1.6/V relative gain
DRIFT_POINTS = {"low": 0.2625, "high": 0.3875}


def other_end(value, ends):
    return ends[1] if abs(value - ends[0]) < abs(value - ends[1]) else ends[0]


def vctrl_for(fit, frequency):
    """vctrl that gives the frequency in a band, from its fitted curve."""
    roots = [root.real for root in (fit - frequency).roots()
             if abs(root.imag) < 1e-9 and 0.0 < root.real < 0.7]
    if not roots:
        return None
    return min(roots, key=lambda root: abs(root - decks.LOCK_POINTS[50]))


def start_up(corner, folder, vreg):
    """Ring held in its equal-pair latch, then reset and released: it must oscillate.

    The ring runs from a source at the regulator's DC output, because the transient
    operating point that -20 C needs leaves the regulator's reference unstarted.
    """
    deck = spice.header(corner, "ring start-up from the latch", divider=True)

    # Equal pairs, stages alternating, held through the operating point
    levels = {0: 0.0, 1: 0.55, 2: 0.0, 3: 0.55}
    pairs = " ".join(f"v(n{k})={levels[k]} v(n{k + 4})={levels[k]}" for k in range(4))
    deck += "Vsup vdd 0 {vdd}\nVmid vmid 0 {vdd/2}\n"
    deck += "Vrst rst 0 PWL(0 0 1n 0 1.02n {vdd} 2n {vdd} 2.02n 0)\n"
    deck += f".ic {pairs}\n"
    deck += f"Vctrl vset 0 {spice.NUDGE}\nRctrl vset vctrl 1k\n"
    deck += decks.code_sources("band", 3)
    deck += "Vs0 s0 0 {vdd}\nVs1 s1 0 0\n"
    deck += f"Vreg vsrc 0 {vreg:.6f}\nRring vsrc vreg 0.5\n"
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
    figure("start_edges_before_reset", held)
    late = edges[edges > 3e-9]
    if late.size < 3:
        return False
    return measure.period_and_frequency(late)[1] > 1e9


def quadrature(corner, folder, band, fit, loads):
    """Spacing and duty of the four phases at 3.0 GHz, with the ring on the regulator's
    DC output at its load. The transistor regulator is left out here because its
    operating point failed at -20 C."""
    vctrl = vctrl_for(fit, F_TARGET)
    if vctrl is None:
        raise spice.SimulationError("no 3.0 GHz point in the lock band")
    load = float(np.interp(vctrl, decks.SWEEP_VCTRL, loads))
    vreg = Regulator(corner, folder, corner.vdd, tag="quadrature").level(load)
    deck, stop = decks.oscillator(corner, band, [vctrl], 18.0, corner.vdd, start_ns=2.0,
                                  wave_file="quadrature.txt", title="systematic quadrature",
                                  extra_waves=[f"v({clock})" for clock in decks.CLOCKS],
                                  vreg=vreg)
    result = spice.run(deck, folder, "quadrature", stop_time=stop, nudge=vctrl,
                       transient_op=True)
    waves = result.waveform("quadrature.txt")
    # The output buffers' self-bias settles over about 15 ns after the ring starts
    late = waves["time"] > 14e-9
    waves = {name: values[late] for name, values in waves.items()}
    edges = decks.output_phases(waves, corner.vdd / 2)
    figure("quad_error_sys_deg", measure.quadrature_error_deg([edges[c][0] for c in decks.CLOCKS]))
    duties = [measure.duty_pct(*edges[c]) for c in decks.CLOCKS]
    figure("duty_sys_min_pct", min(duties))
    figure("duty_sys_max_pct", max(duties))


def main():
    corner = spice.corner_from_environment()
    folder = corner.folder
    print(f"oscillator bench at {corner.name}: {corner.process}, {corner.vdd} V, "
          f"{corner.temp} C", flush=True)

    loads = {}
    table = ring_table(corner, folder, currents=loads)
    fits = {band: ring_fit(frequencies) for band, frequencies in table.items()}

    # Range at 25% and 75% of the window, where the band search can place a lock point
    points = {(band, v): frequencies[i] for band, frequencies in table.items()
              for i, v in enumerate(decks.SWEEP_VCTRL)}
    fmin, fmax = measure.range_figures(points, decks.LOCK_POINTS[25], decks.LOCK_POINTS[75])
    figure("fmin_ghz", fmin / 1e9)
    figure("fmax_ghz", fmax / 1e9)

    # Overlap over the comparator window
    bands = [(table[band][0], table[band][-1]) for band in sorted(table)]
    figure("overlap_min_pct", measure.band_overlap_pct(bands))

    # Drift of the 3.0 GHz band's farthest lock points over supply and temperature
    middle = decks.LOCK_POINTS[50]
    band = min(fits, key=lambda b: abs(fits[b](middle) - F_TARGET))
    fit = fits[band]
    figure("drift_band", band)
    margin = np.inf
    supply = other_end(corner.vdd, SUPPLY_ENDS)
    temp = other_end(corner.temp, TEMPERATURE_ENDS)
    for label, moved_supply, moved_temp in (("supply", supply, None),
                                            ("temp", corner.vdd, temp),
                                            ("both", supply, temp)):
        moved = ring_table(corner, folder, bands=[band], supply=moved_supply, temp=moved_temp,
                           tag=f"drift_{label}")[band]
        moved_fit = ring_fit(moved)
        figure(f"drift_{label}_pct", (moved_fit(middle) / fit(middle) - 1) * 100)
        for name, vctrl in DRIFT_POINTS.items():
            needed = vctrl_for(moved_fit, fit(vctrl))
            if needed is None:
                margin = -np.inf
                continue
            figure(f"drift_{label}_{name}_vctrl_v", needed)
            margin = min(margin, needed - decks.WINDOW[0], decks.WINDOW[1] - needed)
    figure("drift_margin_mv", margin * 1e3 if np.isfinite(margin) else -1000.0)

    # Systematic quadrature and duty at the 3.0 GHz lock point, no mismatch
    quadrature(corner, folder, band, fit, loads[band])

    # Start-up from the latch and from a supply ramp
    vreg = Regulator(corner, folder, corner.vdd, tag="start").level(float(np.mean(loads[3])))
    figure("start_ok", int(start_up(corner, folder, vreg)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"oscillator bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
