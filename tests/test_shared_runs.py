"""Shared runs: the text that decides a run, the hand-over between processes, and
the moved header that makes a drift run read as the other end's own run"""

import json
import pathlib
import subprocess
import sys
import threading
import time

import pytest

from sahel import decks, shared_runs, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]

RC_DECK = """{title}
* {comment}
.include {include}
Vin in 0 PWL(0 0 1n {level})
R1 in out 1k
C1 out 0 {cap}
.tran 10p 3n 0 10p
.control
set wr_singlescale
set wr_vecnames
run
let sim_end = time[length(time)-1]
echo "sim_end_s = $&sim_end"
meas tran vout find v(out) at=3n
wrdata {name}.txt v(out)
.endc
.end
"""


def rc_deck(folder, name, title="rc", comment="one", level=1.0, cap="1p"):
    include = folder / "part.inc"
    include.write_text("* a part\nRload out 0 10k\n")
    return RC_DECK.format(title=title, comment=comment, include=include, level=level, cap=cap,
                          name=name)


def startup(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


@pytest.fixture
def version(monkeypatch):
    monkeypatch.setattr(shared_runs, "tool_version", lambda: "ngspice-test")


# The text that decides a run

def test_title_comments_names_and_folders_do_not_count(tmp_path, version):
    one, two = startup(tmp_path / "a" / "run_one"), startup(tmp_path / "b" / "run_two")
    first = shared_runs.key(rc_deck(one, "run_one", "first", "x"), one, "run_one")
    second = shared_runs.key(rc_deck(two, "run_two", "second", "y"), two, "run_two")
    assert first == second


@pytest.mark.parametrize("change", [{"level": 0.9}, {"cap": "1.01p"}])
def test_a_changed_value_counts(tmp_path, version, change):
    one, two = startup(tmp_path / "one"), startup(tmp_path / "two")
    base = shared_runs.key(rc_deck(one, "run"), one, "run")
    changed = shared_runs.key(rc_deck(two, "run", **change), two, "run")
    assert base != changed


def test_an_included_file_counts_by_its_text(tmp_path, version):
    one, two = startup(tmp_path / "one"), startup(tmp_path / "two")
    deck = rc_deck(one, "run")
    before = shared_runs.key(deck, one, "run")
    (one / "part.inc").write_text("* a part\nRload out 0 11k\n")
    assert shared_runs.key(deck, one, "run") != before
    deck_two = rc_deck(two, "run")
    (two / "part.inc").write_text("* another comment\nRload out 0 11k\n")
    assert shared_runs.key(deck_two, two, "run") == shared_runs.key(deck, one, "run")


def test_the_startup_file_counts(tmp_path, version):
    one, two = startup(tmp_path / "one"), startup(tmp_path / "two")
    (two / ".spiceinit").write_text("set num_threads=2\n")
    assert (shared_runs.key(rc_deck(one, "run"), one, "run")
            != shared_runs.key(rc_deck(two, "run"), two, "run"))


def test_a_co_simulated_deck_is_not_shared(tmp_path, version):
    one = startup(tmp_path / "one")
    deck = rc_deck(one, "run") + "Alogic [a] [b] cosim\n.model cosim d_cosim(simulation=\"x\")\n"
    assert shared_runs.key(deck, one, "run") is None


def test_a_missing_include_fails_the_key_and_leaves_the_run_alone(tmp_path, version,
                                                                  monkeypatch):
    one = startup(tmp_path / "one")
    deck = rc_deck(one, "run").replace(str(one / "part.inc"), str(one / "gone.inc"))
    with pytest.raises(shared_runs.ShareError, match="missing include"):
        shared_runs.key(deck, one, "run")
    monkeypatch.setenv("SAHEL_SHARE_DIR", str(tmp_path / "shared"))
    assert shared_runs.Share.for_run(deck, one, "run") is None


def test_no_share_folder_no_share(tmp_path, version, monkeypatch):
    monkeypatch.delenv("SAHEL_SHARE_DIR", raising=False)
    one = startup(tmp_path / "one")
    assert shared_runs.Share.for_run(rc_deck(one, "run"), one, "run") is None


# The hand-over

def shares(tmp_path, monkeypatch):
    monkeypatch.setenv("SAHEL_SHARE_DIR", str(tmp_path / "shared"))
    one, two = startup(tmp_path / "one"), startup(tmp_path / "two")
    first = shared_runs.Share.for_run(rc_deck(one, "first"), one, "first")
    second = shared_runs.Share.for_run(rc_deck(two, "second"), two, "second")
    return first, second, one, two


def test_the_second_run_waits_and_copies_under_its_own_names(tmp_path, version, monkeypatch):
    first, second, one, two = shares(tmp_path, monkeypatch)
    monkeypatch.setattr(shared_runs, "POLL_S", 0.01)
    assert first.claim()
    assert not second.claim()
    started = time.time()
    (one / "first.txt").write_text("time v(out)\n0 0\n1 1\n")
    answer = {}
    waiting = threading.Thread(target=lambda: answer.update(result=second.wait()))
    waiting.start()
    time.sleep(0.1)
    assert waiting.is_alive()
    first.store(started, "sim_end_s = 3e-09\n", 0)
    waiting.join(timeout=10)
    assert answer["result"] == ("sim_end_s = 3e-09\n", 0)
    assert (two / "second.txt").read_text() == (one / "first.txt").read_text()
    assert not (two / "first.txt").exists()
    assert second.source == f"first in {one}"


def test_a_failed_first_run_sends_the_others_to_run_it(tmp_path, version, monkeypatch):
    first, second, _, _ = shares(tmp_path, monkeypatch)
    assert first.claim() and not second.claim()
    first.fail()
    assert second.wait() == (None, None)


def test_a_gone_first_run_sends_the_others_to_run_it(tmp_path, version, monkeypatch):
    first, second, _, _ = shares(tmp_path, monkeypatch)
    assert first.claim() and not second.claim()
    gone = subprocess.Popen([sys.executable, "-c", "pass"])
    gone.wait()
    owner = json.loads((first.entry / "owner.json").read_text())
    owner["pid"] = gone.pid
    (first.entry / "owner.json").write_text(json.dumps(owner))
    assert second.wait() == (None, None)


def test_an_exit_code_is_handed_over(tmp_path, version, monkeypatch):
    first, second, _, _ = shares(tmp_path, monkeypatch)
    assert first.claim() and not second.claim()
    first.store(time.time(), "Error: something\n", 1)
    assert second.wait() == ("Error: something\n", 1)


# Moved headers

SIGNOFF_HEADER = """* tt temp={temp:g} vdd={vdd:g}
.include {models}
.option seed=1 reltol=1e-4
.temp {temp:g}
.param vdd={vdd:g}
.param res_scale=1.0
.param cap_scale=1.0
.param wire_scale=1.0
"""


def end_corner(tmp_path, temp, vdd):
    """A corner at one end, with a header as signoff writes it."""
    folder = tmp_path / f"tt_temp_{temp:g}_vdd_{vdd:g}"
    folder.mkdir()
    models = tmp_path / "models.pm"
    models.write_text("* models\n")
    header = folder / "header.spice"
    header.write_text(SIGNOFF_HEADER.format(temp=temp, vdd=vdd, models=models))
    netlist = folder / "cells.spice"
    netlist.write_text(f"* The cells of bench osc\n.include \"{ROOT / 'circuits' / 'ring.sp'}\"\n")
    return spice.Corner("tt", "tt", vdd, temp, header, netlist, folder, 1.0, 1.0, 1.0)


def test_moved_header_moves_temperature_and_supply_only(tmp_path):
    corner = end_corner(tmp_path, -20.0, 0.665)
    path = spice.moved_header(corner, 105.0, 0.735)
    text = path.read_text()
    assert ".temp 105\n" in text and ".temp -20" not in text
    assert ".param vdd=0.735\n" in text and "vdd=0.665\n.param" not in text
    assert text.count(".param res_scale=1.0") == 1
    assert path.parent == corner.folder


def test_moved_header_refuses_a_header_without_one_line_to_move(tmp_path):
    corner = end_corner(tmp_path, -20.0, 0.665)
    corner.header.write_text(corner.header.read_text().replace(".temp -20\n", ""))
    assert spice.moved_header(corner, 105.0, None) is None
    deck = spice.header(corner, "title", temp=105.0)
    assert deck.rstrip().endswith(".temp 105.0")


def test_header_at_the_corner_is_the_corner_header(tmp_path):
    corner = end_corner(tmp_path, -20.0, 0.665)
    deck = spice.header(corner, "title", temp=-20.0, supply=0.665)
    assert f".include {corner.header}\n" in deck


def drift_and_own(tmp_path, moved_temp):
    """The band 3 deck of the cold end moved to (moved_temp, 0.665 V), and the hot
    end's own band 3 deck, with their keys."""
    cold, hot = end_corner(tmp_path, -20.0, 0.665), end_corner(tmp_path, 105.0, 0.665)
    keys = []
    for corner, temp, name in ((cold, moved_temp, "drift_temp_b3"), (hot, None, "ring_b3")):
        deck, _ = decks.oscillator(corner, 3, decks.SWEEP_VCTRL, 2.5, 0.665, temp=temp,
                                   wave_file=f"{name}.txt", title="ring band 3", vreg=0.55)
        folder = startup(corner.folder / name)
        keys.append(shared_runs.key(deck, folder, name))
    return keys


def test_drift_run_reads_as_the_other_ends_own_run(tmp_path, version):
    drift, own = drift_and_own(tmp_path, 105.0)
    assert drift == own


def test_drift_run_to_another_temperature_differs(tmp_path, version):
    drift, own = drift_and_own(tmp_path, 104.0)
    assert drift != own


# Two runs of ngspice, one simulation

def test_ngspice_runs_once_for_two_alike_decks(tmp_path, monkeypatch):
    monkeypatch.setenv("SAHEL_SHARE_DIR", str(tmp_path / "shared"))
    monkeypatch.delenv("SAHEL_SLOTS", raising=False)
    one, two = tmp_path / "one", tmp_path / "two"
    for folder in (one, two):
        folder.mkdir()
    first = spice.run(rc_deck(one, "first", "a"), one, "first", stop_time=3e-9)
    second = spice.run(rc_deck(two, "second", "b"), two, "second", stop_time=3e-9)
    assert first.figures["vout"] == second.figures["vout"]
    assert 0.5 < first.figures["vout"] < 1.0
    assert second.seconds == 0.0
    assert spice.read_wrdata(two / "second.txt")["v(out)"][-1] == pytest.approx(
        first.figures["vout"], rel=1e-6)
    third = spice.run(rc_deck(two, "third", "c", level=0.5), two, "third", stop_time=3e-9)
    assert third.figures["vout"] == pytest.approx(first.figures["vout"] / 2, rel=1e-6)
    assert third.seconds > 0.0


# Cells that no line uses

def test_a_cell_that_no_line_uses_does_not_count(tmp_path, version):
    one, two = startup(tmp_path / "one"), startup(tmp_path / "two")
    cell = ".subckt spare a b\nRs a b 1k\n.ends spare\n"
    used = ".subckt load a\nRl a 0 10k\n.ends load\n"
    deck_one = rc_deck(one, "run") + used + cell + "Xl out load\n"
    deck_two = rc_deck(two, "run") + used + "Xl out load\n"
    assert shared_runs.key(deck_one, one, "run") == shared_runs.key(deck_two, two, "run")


def test_a_used_cell_counts_and_so_does_what_it_uses(tmp_path, version):
    one, two = startup(tmp_path / "one"), startup(tmp_path / "two")
    inner = ".subckt inner a\nRi a 0 {}\n.ends inner\n"
    outer = ".subckt outer a\nXi a inner\n.ends outer\n"
    deck_one = rc_deck(one, "run") + inner.format("1k") + outer + "Xo out outer\n"
    deck_two = rc_deck(two, "run") + inner.format("2k") + outer + "Xo out outer\n"
    assert shared_runs.key(deck_one, one, "run") != shared_runs.key(deck_two, two, "run")


def test_unused_cells_go_until_none_is_left():
    lines = [".subckt a x", "Xb x b", ".ends a", ".subckt b x", "R x 0 1", ".ends b",
             ".subckt c x", "R x 0 2", ".ends c", "Xc n c"]
    assert shared_runs.unused_cells_dropped(lines) == lines[6:]


def test_nested_cells_are_kept_whole():
    lines = [".subckt a x", ".subckt b y", "R y 0 1", ".ends b", ".ends a", "R n 0 1"]
    assert shared_runs.unused_cells_dropped(lines) == lines
