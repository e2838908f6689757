"""Lock-window deck generator checks"""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import make_tb_lockwin as maker  # noqa: E402


def test_committed_deck_is_current():
    print("tb_lockwin.sp against its generator")
    assert maker.DECK.read_text() == maker.deck()


def test_comparisons_alternate_and_cover_every_case():
    rows = maker.comparisons()
    print(f"{len(rows)} comparisons")
    assert [edge for _, _, edge, _, _ in rows] == ["rise", "fall"] * (len(rows) // 2)
    fixed = {(code, edge, lag, error) for _, code, edge, lag, error in rows if isinstance(error, int)}
    assert len(fixed) == 4 * 2 * 2 * 3
    searched = [(code, edge, lag) for _, code, edge, lag, error in rows if isinstance(error, str)]
    assert len(searched) == 16 and len(set(searched)) == 16


def feedback_edges(text):
    """Times of the feedback edges at the deck's initial errors, in ps."""
    line = next(line for line in text.splitlines() if line.startswith(".param e0="))
    params = dict(re.findall(r"(e\d+)=(\d+)", line))
    times = []
    for expression in re.findall(r"\{\((\d+)([+-])(\w+)-10\)\*1p\}", text):
        moment, sign, error = expression
        value = float(params[error]) if error in params else float(error)
        times.append(float(moment) + (value if sign == "+" else -value))
    return times


def test_edges_lag_and_lead_by_the_error():
    text = maker.deck()
    times = feedback_edges(text)
    print(f"{len(times)} feedback edges")
    rows = maker.comparisons()
    assert len(times) == len(rows)
    for (index, code, _, lag, error), moment in zip(rows, times):
        size = maker.WINDOWS[code] if isinstance(error, str) else error
        reference = (maker.FIRST + maker.SPACING * index) * 1e3
        assert moment - reference == pytest.approx(size if lag else -size)


def test_broken_order_is_refused(monkeypatch):
    monkeypatch.setattr(maker, "SEARCH", (("fall", True), ("rise", True), ("rise", False), ("fall", False)))
    with pytest.raises(ValueError):
        maker.comparisons()
