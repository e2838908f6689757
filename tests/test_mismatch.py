"""Threshold offsets of the mismatch bench"""

import math
import pathlib
import re

import numpy as np
import pytest

from sahel import mismatch

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PAIR = {"pair": CASES / "mismatch_two.sp"}
OFFSET = re.compile(r"delvtrand=([-+0-9.eE]+)")


def offsets_of(text):
    return [float(value) for value in OFFSET.findall(text)]


def many_lines(nfin, count):
    return [".subckt many a b"] + [
        f"Nd{index} a b 0 0 nmos_lvt l=20n nfin={nfin} $ device {index}"
        for index in range(count)] + [".ends many"]


@pytest.mark.parametrize("nfin", [1, 64])
def test_sigma_over_many_devices(nfin, report):
    # Check the spread against 15 mV over the root of the fin count
    count = 4000
    lines = mismatch.offset_subcircuit(many_lines(nfin, count), "many", "many_x",
                                       mismatch.generator(3, "many/x"))
    values = np.array(offsets_of("\n".join(lines)))
    assert values.size == count
    expected = 15e-3 / math.sqrt(nfin)
    report(f"  {nfin} fins: sigma {np.std(values) * 1e3:.3f} mV against {expected * 1e3:.3f} mV")

    # 4000 samples hold the sigma within about 2.2% at one standard error
    assert np.std(values) == pytest.approx(expected, rel=0.07)
    assert abs(np.mean(values)) < 4 * expected / math.sqrt(count)


def test_sigma_rule():
    assert mismatch.sigma(1) == pytest.approx(15e-3)
    assert mismatch.sigma(4) == pytest.approx(7.5e-3)
    assert mismatch.sigma(64) == pytest.approx(1.875e-3)
    for bad in (0, -2, 1.5, True, "4"):
        with pytest.raises(mismatch.MismatchError):
            mismatch.sigma(bad)


def test_offset_goes_before_the_comment():
    line = "Nn out in vss vss nmos_lvt l=20n nfin=4 $ four fins"
    text = mismatch.offset_line(line, np.random.default_rng(1))
    body, _, comment = text.partition("$")
    assert len(offsets_of(body)) == 1
    assert comment.strip() == "four fins"


def test_every_device_line_of_a_deck_carries_one_offset():
    deck = (CASES / "mismatch_deck.sp").read_text()
    varied, count = mismatch.vary(deck, 7, cells=("pair",), sources=PAIR)
    assert count == 4
    devices = [line for line in varied.splitlines() if line[:1] in "Nn"]
    assert len(devices) == 4
    for line in devices:
        assert len(offsets_of(line.split("$")[0])) == 1

    # Each instance points at its own copy
    assert "Xa in mid vdd 0 pair_xa" in varied
    assert "Xb mid out vdd 0 pair_xb" in varied
    assert varied.count(".subckt pair_xa ") == 1
    assert varied.count(".subckt pair_xb ") == 1
    assert varied.count(".ends pair_xa") == 1


def test_committed_blocks_get_an_offset_on_every_finfet():
    for cell in mismatch.VARIED:
        lines = mismatch.subcircuit(cell)
        devices = [line for line in lines if line.split() and line.split()[0][0] in "Nn"]
        copy = mismatch.offset_subcircuit(lines, cell, f"{cell}_x", mismatch.generator(1, cell))
        assert sum(len(offsets_of(line.split("$")[0])) for line in copy) == len(devices)
        assert len(devices) > 0


def test_seeds_differ_and_repeat():
    deck = (CASES / "mismatch_deck.sp").read_text()
    first, _ = mismatch.vary(deck, 7, cells=("pair",), sources=PAIR)
    again, _ = mismatch.vary(deck, 7, cells=("pair",), sources=PAIR)
    other, _ = mismatch.vary(deck, 8, cells=("pair",), sources=PAIR)
    assert first == again
    assert offsets_of(first) != offsets_of(other)

    # The two instances of one seed differ too
    values = offsets_of(first)
    assert values[:2] != values[2:]


def test_offsets_do_not_depend_on_the_order_of_runs():
    deck = (CASES / "mismatch_deck.sp").read_text()
    mismatch.vary(deck, 3, cells=("pair",), sources=PAIR)
    late, _ = mismatch.vary(deck, 7, cells=("pair",), sources=PAIR)
    alone, _ = mismatch.vary(deck, 7, cells=("pair",), sources=PAIR)
    assert late == alone

    # An instance keeps its offsets when another is taken away
    single = deck.replace("Xb mid out vdd 0 pair\n", "")
    fewer, _ = mismatch.vary(single, 7, cells=("pair",), sources=PAIR)
    assert offsets_of(fewer) == offsets_of(late)[:2]


def test_device_without_nfin_raises():
    lines = mismatch.subcircuit("bad", CASES / "mismatch_no_nfin.sp")
    with pytest.raises(mismatch.MismatchError, match="nfin"):
        mismatch.offset_subcircuit(lines, "bad", "bad_x", mismatch.generator(1, "bad"))


def test_unreadable_lines_raise():
    rng = np.random.default_rng(1)
    for line in ("Nn out in vss vss nmos_lvt nfin=2 nfin=4",
                 "Nn out in vss vss nmos_lvt nfin=2 delvtrand=0.01",
                 "Rload out 0 1k"):
        with pytest.raises(mismatch.MismatchError):
            mismatch.offset_line(line, rng)
    with pytest.raises(mismatch.MismatchError, match="cannot read"):
        mismatch.offset_subcircuit([".subckt odd a", "Mold a a 0 0 nch", ".ends odd"], "odd",
                                   "odd_x", rng)
    with pytest.raises(mismatch.MismatchError, match="no complete subcircuit"):
        mismatch.subcircuit("missing", CASES / "mismatch_two.sp")
    with pytest.raises(mismatch.MismatchError, match="no instance"):
        mismatch.vary("title\nRload a 0 1k\n.end\n", 1, cells=("pair",), sources=PAIR)
    with pytest.raises(mismatch.MismatchError):
        mismatch.generator(-1, "pair/xa")


# Fitted spread over seeds

def normal_figures(key, mean, sigma, count=400, seed=5):
    values = np.random.default_rng(seed).normal(mean, sigma, count)
    return {index: {key: float(value)} for index, value in enumerate(values)}, list(range(count))


def test_three_sigma_known_answer():
    figures, seeds = normal_figures("e", 0.4, 0.5)
    assert mismatch.three_sigma_abs(figures, seeds, ["e"]) == pytest.approx(1.9, abs=0.1)
    assert mismatch.three_sigma_high(figures, seeds, ["e"]) == pytest.approx(1.9, abs=0.1)
    assert mismatch.three_sigma_low(figures, seeds, ["e"]) == pytest.approx(-1.1, abs=0.1)


def test_three_sigma_sign_of_the_mean():
    figures, seeds = normal_figures("e", -0.4, 0.5)
    assert mismatch.three_sigma_abs(figures, seeds, ["e"]) == pytest.approx(1.9, abs=0.1)
    assert mismatch.three_sigma_high(figures, seeds, ["e"]) == pytest.approx(1.1, abs=0.1)


def test_three_sigma_picks_the_worst_figure_either_order():
    wide, seeds = normal_figures("a", 50.0, 0.6)
    narrow, _ = normal_figures("b", 50.0, 0.2, seed=6)
    figures = {seed: {**wide[seed], **narrow[seed]} for seed in seeds}
    for keys in (["a", "b"], ["b", "a"]):
        assert mismatch.three_sigma_high(figures, seeds, keys) == pytest.approx(51.8, abs=0.1)
        assert mismatch.three_sigma_low(figures, seeds, keys) == pytest.approx(48.2, abs=0.1)


def test_three_sigma_of_three_values():
    figures = {1: {"e": 1.0}, 2: {"e": 2.0}, 3: {"e": 3.0}}
    assert mismatch.three_sigma_high(figures, [1, 2, 3], ["e"]) == pytest.approx(5.0)


@pytest.mark.parametrize("figures, seeds, keys", [
    ({1: {"e": 1.0}, 2: {"e": 2.0}}, [1, 2], ["e"]),
    ({1: {"e": 1.0}, 2: {"e": 2.0}, 3: {}}, [1, 2, 3], ["e"]),
    ({1: {"e": 1.0}, 2: {"e": 2.0}, 3: {"e": math.nan}}, [1, 2, 3], ["e"]),
    ({1: {"e": 1.0}, 2: {"e": 2.0}, 3: {"e": "3"}}, [1, 2, 3], ["e"]),
    ({1: {"e": 1.0}, 2: {"e": 2.0}, 3: {"e": 3.0}}, [1, 2, 3], []),
])
def test_three_sigma_rejects_bad_input(figures, seeds, keys):
    with pytest.raises(mismatch.MismatchError):
        mismatch.three_sigma_high(figures, seeds, keys)
