"""Trip points of the vctrl comparators"""

import os
import pathlib
import re
import time

import numpy as np
import pytest

from sahel import comparators, mismatch, spice

VDD = 0.7
SWEEP = np.round(np.arange(0.37, 0.49 + 5e-5, 1e-4), 6)


def step(sweep, at, rising=True, width=2e-5, vdd=VDD):
    """A comparator output switching at a known input."""
    edge = vdd / 2 * (1 + np.tanh((sweep - at) / (2 * width)))
    return edge if rising else vdd - edge


def write_sweep(path, sweep, high, low):
    lines = [" v-sweep v(vc_hi) v(vc_lo)"]
    lines += [f" {x:.10e} {h:.10e} {l:.10e}" for x, h, l in zip(sweep, high, low)]
    path.write_text("\n".join(lines) + "\n")


# Known answers on synthetic sweeps

@pytest.mark.parametrize("at", [0.42347, 0.43000, 0.44161])
def test_rising_step_reads_its_voltage(at, report):
    found = comparators.trip_voltage(SWEEP, step(SWEEP, at), VDD, rising=True)
    report(f"  rising step at {at:.5f} V reads {found:.5f} V")
    assert found == pytest.approx(at, abs=2e-5)


def test_falling_step_reads_its_voltage():
    found = comparators.trip_voltage(SWEEP, step(SWEEP, 0.40123, rising=False), VDD, rising=False)
    assert found == pytest.approx(0.40123, abs=2e-5)


def test_sharp_step_reads_within_half_a_step():
    sharp = np.where(SWEEP > 0.43337, VDD, 0.0)
    found = comparators.trip_voltage(SWEEP, sharp, VDD, rising=True)
    assert abs(found - 0.43337) <= 5e-5 + 1e-9


def test_trip_scales_with_the_supply():
    # Half of 0.665 V is crossed where the step reaches that level, not at 0.35 V
    output = step(SWEEP, 0.43, width=2e-3, vdd=0.665)
    found = comparators.trip_voltage(SWEEP, output, 0.665, rising=True)
    assert found == pytest.approx(0.43, abs=1e-4)


def test_swapped_polarity_fails():
    with pytest.raises(comparators.TripError, match="starts at"):
        comparators.trip_voltage(SWEEP, step(SWEEP, 0.43, rising=False), VDD, rising=True)
    with pytest.raises(comparators.TripError, match="starts at"):
        comparators.trip_voltage(SWEEP, step(SWEEP, 0.43), VDD, rising=False)


def test_output_short_of_its_level_fails():
    weak = 0.8 * step(SWEEP, 0.43)
    with pytest.raises(comparators.TripError, match="ends at"):
        comparators.trip_voltage(SWEEP, weak, VDD, rising=True)


def test_output_that_never_switches_fails():
    with pytest.raises(comparators.TripError, match="ends at"):
        comparators.trip_voltage(SWEEP, np.zeros_like(SWEEP), VDD, rising=True)


def test_chattering_output_fails():
    output = step(SWEEP, 0.42) - step(SWEEP, 0.43) + step(SWEEP, 0.44)
    with pytest.raises(comparators.TripError, match="3 times"):
        comparators.trip_voltage(SWEEP, output, VDD, rising=True)


@pytest.mark.parametrize("damage", ["nan", "short", "reversed"])
def test_garbled_arrays_fail(damage):
    sweep, output = SWEEP.copy(), step(SWEEP, 0.43)
    if damage == "nan":
        output[100] = np.nan
    elif damage == "short":
        output = output[:-1]
    else:
        sweep = sweep[::-1]
    with pytest.raises(comparators.TripError):
        comparators.trip_voltage(sweep, output, VDD, rising=True)


# Reading the sweep files

def test_sweep_file_reads_back(tmp_path):
    path = tmp_path / "upper.txt"
    write_sweep(path, SWEEP, step(SWEEP, 0.4321), step(SWEEP, 0.2, rising=False))
    sweep, high, _ = comparators.read_sweep(path, 0.37, 0.49)
    assert comparators.trip_voltage(sweep, high, VDD, True) == pytest.approx(0.4321, abs=2e-5)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        comparators.read_sweep(tmp_path / "upper.txt", 0.37, 0.49)


def test_garbled_sweep_file_fails(tmp_path):
    path = tmp_path / "upper.txt"
    write_sweep(path, SWEEP, step(SWEEP, 0.43), step(SWEEP, 0.2, rising=False))
    path.write_text(path.read_text().replace("4.3000000000e-01", "4.3e-01x", 1))
    with pytest.raises(ValueError):
        comparators.read_sweep(path, 0.37, 0.49)


def test_sweep_file_without_an_output_fails(tmp_path):
    path = tmp_path / "upper.txt"
    text = "\n".join([" v-sweep v(vc_hi)"] + [f" {x:.6e} 0.0" for x in SWEEP]) + "\n"
    path.write_text(text)
    with pytest.raises(comparators.TripError, match="not the sweep and both outputs"):
        comparators.read_sweep(path, 0.37, 0.49)


def test_sweep_that_stopped_early_fails(tmp_path):
    path = tmp_path / "upper.txt"
    cut = SWEEP[:700]
    write_sweep(path, cut, step(cut, 0.40), step(cut, 0.2, rising=False))
    with pytest.raises(comparators.TripError, match="not 0.37000 to 0.49000"):
        comparators.read_sweep(path, 0.37, 0.49)


# Decks

def corner(folder, process="tt", vdd=VDD, temp=25.0):
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice"
    junctions = pathlib.Path(__file__).resolve().parents[1] / "circuits" / "junctions.inc"
    header = folder / "header.sp"
    header.write_text(f".include {models / f'7nm_{process.upper()}.pm'}\n"
                      f".option seed=1 reltol=1e-4\n.temp {temp}\n.param vdd={vdd}\n"
                      ".param res_scale=1.0 cap_scale=1.0 wire_scale=1.0\n"
                      f'.include "{junctions}"\n')
    netlist = folder / "cells.spice"
    netlist.write_text("* the comparators come from the deck's own copy\n")
    return spice.Corner(process, process, vdd, temp, header, netlist, folder, 1.0, 1.0, 1.0)


def test_deck_gives_every_device_an_offset(tmp_path):
    devices = [line for line in mismatch.subcircuit("vcomp") if line[:1] == "N"]
    deck = comparators.trip_deck(corner(tmp_path), 0.55, seed=3)
    offsets = re.findall(r"delvtrand=", deck)
    assert len(offsets) == len(devices)
    assert re.search(r"^Xvc vctrl vc_hi vc_lo vreg vdd 0 vcomp_xvc$", deck, re.M)


def test_nominal_deck_has_no_offset(tmp_path):
    deck = comparators.trip_deck(corner(tmp_path), 0.55)
    assert "delvtrand" not in deck
    assert re.search(r"^Xvc vctrl vc_hi vc_lo vreg vdd 0 vcomp_nominal$", deck, re.M)
    assert ".subckt vcomp_nominal vctrl vc_hi vc_lo vreg vdd vss" in deck


def test_vreg_out_of_range_fails(tmp_path):
    with pytest.raises(comparators.TripError, match="outside"):
        comparators.trip_deck(corner(tmp_path), 0.8)


# A real run at tt

def test_trip_points_at_tt(tmp_path, report):
    start = time.monotonic()
    nominal = comparators.trip_points(corner(tmp_path), tmp_path, 0.55)
    seeded = comparators.trip_points(corner(tmp_path), tmp_path, 0.55, seed=1)
    report(f"  tt trips {nominal['upper_v']:.5f} and {nominal['lower_v']:.5f} V, "
           f"seed 1 {seeded['upper_v']:.5f} and {seeded['lower_v']:.5f} V, "
           f"{time.monotonic() - start:.1f} s")
    assert nominal["upper_ideal_v"] == pytest.approx(0.43, abs=1e-9)
    assert nominal["lower_ideal_v"] == pytest.approx(0.22, abs=1e-9)
    assert nominal["upper_v"] == pytest.approx(0.43, abs=1e-3)
    assert nominal["lower_v"] == pytest.approx(0.22, abs=1e-3)

    # A seed moves both trips, by a few sigma at most
    for key in ("upper_v", "lower_v"):
        assert 1e-5 < abs(seeded[key] - nominal[key]) < 15e-3


def test_trip_points_follow_vreg(tmp_path):
    low = comparators.trip_points(corner(tmp_path), tmp_path, 0.5)
    assert low["upper_ideal_v"] == pytest.approx(0.5 * 0.43 / 0.55)
    assert low["upper_v"] == pytest.approx(low["upper_ideal_v"], abs=1e-3)
    assert low["lower_v"] == pytest.approx(0.2, abs=1e-3)


def test_missing_models_fail(tmp_path):
    broken = corner(tmp_path)
    broken.header.write_text(broken.header.read_text().replace("7nm_TT.pm", "7nm_none.pm"))
    with pytest.raises(spice.SimulationError):
        comparators.trip_points(broken, tmp_path, 0.55)
