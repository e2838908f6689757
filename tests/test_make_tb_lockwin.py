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
    assert [edge for _, edge, _, _ in rows] == ["rise", "fall"] * (len(rows) // 2)
    fixed = {(edge, lag, error) for _, edge, lag, error in rows if isinstance(error, int)}
    assert len(fixed) == 2 * 2 * 3 == len([row for row in rows if isinstance(row[3], int)])
    searched = [(edge, lag) for _, edge, lag, error in rows if isinstance(error, str)]
    assert len(searched) == 4 and len(set(searched)) == 4


def feedback_edges(text, window):
    """Times of the feedback edges at the deck's initial errors, in ps."""
    line = next(line for line in text.splitlines() if line.startswith(".param e0="))
    params = dict(re.findall(r"(e\d+)=\{(\w+)\}", line))
    assert set(params.values()) == {"window"}
    times = []
    for expression in re.findall(r"\{\((\d+)([+-])(\w+)-10\)\*1p\}", text):
        moment, sign, error = expression
        value = float(window) if error in params else float(error)
        times.append(float(moment) + (value if sign == "+" else -value))
    return times


def test_edges_lag_and_lead_by_the_error():
    text = maker.deck()
    times = feedback_edges(text, 80)
    print(f"{len(times)} feedback edges")
    rows = maker.comparisons()
    assert len(times) == len(rows)
    for (index, _, lag, error), moment in zip(rows, times):
        size = 80 if isinstance(error, str) else error
        reference = (maker.FIRST + maker.SPACING * index) * 1e3
        assert moment - reference == pytest.approx(size if lag else -size)


def test_code_sets_the_window_and_its_bits():
    print("the deck's window and code bits, evaluated for each code")
    text = maker.deck()
    assert f".param code={maker.DEFAULT_CODE}" in text
    line = next(line for line in text.splitlines() if line.startswith(".param window="))
    terms = dict(re.findall(r"(\w+)=\{([^}]*)\}", line))
    for code, window in enumerate(maker.WINDOWS):
        scope = {"code": code, "pwr": pow, "floor": lambda x: int(x // 1)}
        assert eval(terms["window"], scope) == window
        assert eval(terms["w0bit"], scope) == code % 2
        assert eval(terms["w1bit"], scope) == code // 2
    assert "Vw0 w0s 0 {vdd*w0bit}" in text and "Vw1 w1s 0 {vdd*w1bit}" in text


def test_broken_order_is_refused(monkeypatch):
    monkeypatch.setattr(maker, "SEARCH", (("fall", True), ("rise", True), ("rise", False), ("fall", False)))
    with pytest.raises(ValueError):
        maker.comparisons()


def test_searches_keep_one_picosecond_steps():
    print("time steps of the runs and the final bisection cell")
    runs = [line.split() for line in maker.deck().splitlines() if line.lstrip().startswith("tran ")]
    assert len(runs) == 3
    assert runs[0][4] == runs[2][4] == "1p"
    assert 2 * maker.BRACKET / 2 ** maker.STEPS <= 0.25
