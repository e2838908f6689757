"""Comparator bench known answers"""

import pathlib

import pytest

from ngspice_batch import simulate, standin_deck

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tb_vcomp.sp"
STAND_IN = ROOT / "tests" / "cases" / "vcomp_standin.sp"
VDD = 0.7

# The stand-in needs no fine step
SHORT = (("tran 0.1n 22u 0 0.2n", "tran 1n 22u 0 10n"),)


def build_deck(edits=(), standin_edits=()):
    return standin_deck(BENCH, STAND_IN, "Xdut vctrl vc_hi vc_lo vreg vddc 0 vcomp", SHORT,
                        25, VDD, edits, standin_edits)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return simulate(build_deck(), tmp_path_factory.mktemp("tb_vcomp_standin"), "clean")


def test_trip_points(clean):
    figures, log = clean
    assert figures.get("measure_failures") == 0, log[-2000:]
    assert figures["hi_rise_v"] == pytest.approx(0.429, abs=3e-4)
    assert figures["hi_fall_v"] == pytest.approx(0.429, abs=3e-4)
    assert figures["lo_fall_v"] == pytest.approx(0.2255, abs=3e-4)
    assert figures["lo_rise_v"] == pytest.approx(0.2255, abs=3e-4)


def test_worst_error_takes_the_vreg_range(clean):
    # 0.41 of 0.5574 V is 0.2285 V, 8.5 mV above 0.22 V, the largest of all
    figures, log = clean
    assert figures["nominal_error_mv"] == pytest.approx(5.5, abs=0.3)
    assert figures["threshold_error_mv"] == pytest.approx(8.53, abs=0.3)


def test_currents(clean):
    figures, _ = clean
    assert figures["supply_ua"] == pytest.approx(1.0, rel=0.01)
    assert figures["vreg_load_ua"] == pytest.approx(0.5, rel=0.01)


def test_swapped_outputs_fail(tmp_path):
    swapped = (("Xdut vctrl vc_hi vc_lo vreg vddc 0 vcomp", "Xdut vctrl vc_lo vc_hi vreg vddc 0 vcomp"),)
    figures, log = simulate(build_deck(swapped), tmp_path, "swapped")
    assert figures.get("measure_failures", 0) > 0
    assert "threshold_error_mv" not in figures


def test_dead_comparator_fails(tmp_path):
    dead = (("Bhi vc_hi vss v = v(vdd) / (1 + exp(-(v(vctrl) - 0.78 * v(vreg)) / 1e-4))",
             "Bhi vc_hi vss v = 0"),)
    figures, log = simulate(build_deck(standin_edits=dead), tmp_path, "dead")
    assert figures.get("measure_failures", 0) > 0
    assert "threshold_error_mv" not in figures
