"""Regulator operating points: offsets, seeding and parsing"""

import pathlib
import re

import pytest

from sahel import decks, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNER = spice.Corner("tt", "tt", 0.7, 25, ROOT / "header.sp", ROOT / "circuits" / "ldo.sp",
                      ROOT / "build", 1.0, 1.0, 1.0)
CURRENTS = (0.1e-3, 0.5e-3)
OFFSET = re.compile(r"delvtrand=([-+0-9.eE]+)")


def log_of(levels):
    """An operating-point log with one state per vreg level."""
    lines = []
    for index, level in enumerate(levels):
        lines += [f"state {index}", f"vreg = {level:.6e}", f"xldo.vr = {0.31 + index * 1e-3:.6e}",
                  "xldo.gp = 4.5e-01", "vsup#branch = -4.0e-04"]
    return "\n".join(lines) + "\n"


class Runs:
    """Stand-in for spice.run that keeps each deck and answers from a list."""

    def __init__(self, answers):
        self.answers, self.decks = list(answers), []

    def __call__(self, deck, folder, name, **options):
        self.decks.append(deck)
        answer = self.answers.pop(0)
        if isinstance(answer, Exception):
            raise answer
        return spice.Result(figures={}, log=answer, seconds=0.0, folder=pathlib.Path(folder))


@pytest.fixture
def runs(monkeypatch):
    def install(answers):
        stand_in = Runs(answers)
        monkeypatch.setattr(spice, "run", stand_in)
        return stand_in
    return install


def test_states_parse_in_order(runs, tmp_path, report):
    # Read two states back with their own levels, in order
    stand_in = runs([log_of([0.5512, 0.5497])])
    states = decks.ldo_states(CORNER, tmp_path, CURRENTS, 0.7)
    report(f"  vreg {states[0]['vreg']:.4f} then {states[1]['vreg']:.4f} V")
    assert [state["vreg"] for state in states] == [0.5512, 0.5497]
    assert states[1]["vr"] == pytest.approx(0.311)
    assert "vsup#branch" not in states[0]
    assert "delvtrand" not in stand_in.decks[0]


def test_missing_state_fails(runs, tmp_path):
    # Stop on a log that printed fewer states than currents
    runs([log_of([0.5512])])
    with pytest.raises(spice.SimulationError):
        decks.ldo_states(CORNER, tmp_path, CURRENTS, 0.7)


def test_seed_places_offsets(runs, tmp_path, report):
    # Give every device of the regulator its own offset, the same for the same seed
    stand_in = runs([log_of([0.55, 0.55])] * 3)
    for seed in (4, 4, 5):
        decks.ldo_states(CORNER, tmp_path, CURRENTS, 0.7, seed=seed)
    first, again, other = ([float(value) for value in OFFSET.findall(deck)]
                           for deck in stand_in.decks)
    devices = sum(1 for line in (ROOT / "circuits" / "ldo.sp").read_text().splitlines()
                  if line.split() and line.split()[0][0] in "Nn")
    report(f"  {len(first)} offsets for {devices} devices")
    assert len(first) == devices
    assert first == again
    assert first != other
    assert "Xldo vreg fast vdd 0 ldo_xldo" in stand_in.decks[0]


def test_failed_point_is_seeded(runs, monkeypatch, tmp_path):
    # Run the deck again with .nodeset from the start-up transient after a failure
    seen = {}

    def start_state(deck, folder, name, supply, current):
        seen.update(supply=supply, current=current, name=name)
        return {"xldo.vr": 0.3111, "vreg": 0.5502}

    monkeypatch.setattr(decks, "ldo_start_state", start_state)
    stand_in = runs([spice.OperatingPointError("no operating point"), log_of([0.55, 0.549])])
    states = decks.ldo_states(CORNER, tmp_path, CURRENTS, 0.7)
    assert len(states) == 2
    assert seen == {"supply": 0.7, "current": CURRENTS[0], "name": "ldo_states_seed"}
    assert ".nodeset" not in stand_in.decks[0]
    assert ".nodeset v(xldo.vr)=0.311100 v(vreg)=0.550200" in stand_in.decks[1]


def test_other_failure_is_not_seeded(runs, tmp_path):
    # Pass on a failure that is not a missing operating point
    runs([spice.SimulationError("ngspice exit 1")])
    with pytest.raises(spice.SimulationError, match="exit 1"):
        decks.ldo_states(CORNER, tmp_path, CURRENTS, 0.7)


def write_waves(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_last_point_reads_final_row(tmp_path):
    # Take the regulator's nodes from the last row only
    path = tmp_path / "seed.txt"
    write_waves(path, ["time", "vdd", "xldo.vr", "time", "vreg"],
                [[0, 0, 0, 0, 0], [1e-6, 0.7, 0.3111, 1e-6, 0.5502]])
    assert decks.ldo_last_point(path) == {"xldo.vr": 0.3111, "vreg": 0.5502}


@pytest.mark.parametrize("names, rows", [
    (["time", "xldo.vr", "vreg"], [[0, 0, 0]]),
    (["time", "xldo.vr"], [[0, 0], [1e-6, 0.31]]),
    (["time", "xldo.vr", "vreg"], [[0, 0, 0], [1e-6, 0.31]]),
])
def test_last_point_rejects_bad_files(tmp_path, names, rows):
    # Stop on one row, a missing vreg column and a short last row
    path = tmp_path / "seed.txt"
    write_waves(path, names, rows)
    with pytest.raises(spice.SimulationError):
        decks.ldo_last_point(path)


def test_start_deck_ramps_the_supply(monkeypatch, tmp_path):
    # Replace the supply, fast and load lines and hold fast high through the ramp
    kept = {}

    def run(deck, folder, name, stop_time=None, **options):
        kept.update(deck=deck, stop=stop_time)
        write_waves(pathlib.Path(folder) / f"{name}.txt", ["time", "xldo.vr", "vreg"],
                    [[0, 0, 0], [1e-6, 0.3111, 0.5502]])
        return spice.Result(figures={}, log="", seconds=0.0, folder=pathlib.Path(folder))

    monkeypatch.setattr(spice, "run", run)
    deck = ("title\nVsup vdd 0 0.7\nVfast fast 0 0\nXldo vreg fast vdd 0 ldo\n"
            "Iload vreg 0 0.0001\n@SEEDS@.control\nop\n.endc\n.end\n")
    state = decks.ldo_start_state(deck, tmp_path, "seed", 0.7, 0.1e-3)
    assert state["vreg"] == 0.5502
    assert "Vsup vdd 0 pwl(0 0 10n 0.7)" in kept["deck"]
    assert "Vfast fast 0 pwl(0 0 10n 0.7)" in kept["deck"]
    assert "Rload vreg 0 5500" in kept["deck"]
    assert "Iload" not in kept["deck"] and "\nop\n" not in kept["deck"]
    assert kept["stop"] == pytest.approx(1e-6)
