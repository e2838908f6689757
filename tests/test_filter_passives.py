"""Tests of the loop filter's values as the model reads them from the netlist"""

import pathlib
import types

import pytest

from sahel import blocks, decks

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.mark.parametrize("text, value", [("25p", 25e-12), ("4.0k", 4.0e3), ("1.4p", 1.4e-12),
                                         ("1meg", 1e6), ("2m", 2e-3), ("2.2", 2.2),
                                         ("1e-3", 1e-3), ("600K", 6e5)])
def test_spice_numbers_with_their_suffixes(text, value):
    assert decks.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "25pp", "25q", "", "p25", "4.0k*2"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError):
        decks.spice_number(text)


def test_the_product_filter_is_the_one_its_comments_state():
    r, c1, c2 = decks.filter_passives()
    assert (r, c1, c2) == pytest.approx((4.0e3, 25e-12, 1.4e-12), rel=1e-12)


def test_values_come_from_the_lf_cell_only():
    r, c1, c2 = decks.filter_passives(CASES / "lf_other_values.sp")
    assert (r, c1, c2) == pytest.approx((3.3e3, 10e-12, 2.2e-12), rel=1e-12)


@pytest.mark.parametrize("case, words", [("lf_no_c2.sp", "has no C2"),
                                         ("lf_garbled_value.sp", "not a SPICE number"),
                                         ("lf_wrong_scale.sp", "cap_scale"),
                                         ("no_such_file.sp", "No such file")])
def test_a_missing_or_garbled_filter_fails(case, words):
    with pytest.raises((ValueError, FileNotFoundError), match=words):
        decks.filter_passives(CASES / case)


def test_the_corner_scales_apply_to_their_own_elements():
    corner = types.SimpleNamespace(res_scale=1.2, cap_scale=0.8)
    r, c1, c2 = blocks.passives(corner)
    assert (r, c1, c2) == pytest.approx((4.8e3, 20e-12, 1.12e-12), rel=1e-12)
