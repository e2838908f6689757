"""Junction area tests"""

import pathlib
import re
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
JUNCTIONS = "circuits/junctions.inc"
RULE = {
    "asej": "{N*fin_area}",
    "adej": "{N*fin_area}",
    "psej": "{N*fin_edge+end_edge}",
    "pdej": "{N*fin_edge+end_edge}",
}
MODEL = re.compile(r"^[np]mos_\w+$", re.IGNORECASE)
# Files that instantiate blocks only
NO_FINFETS = {"circuits/sahel.sp", "benches/tb_cp.sp", "benches/tb_ldo.sp"}
PYTHON_DEVICE = re.compile(r"(?<![\w{])N[\w{}]*(?:\s+\S+){4}\s+[np]mos_\w+.*", re.IGNORECASE)


class JunctionError(Exception):
    pass


def netlist_files():
    names = sorted((ROOT / "circuits").glob("*.sp")) + sorted((ROOT / "benches").glob("tb_*.sp"))
    return names + [ROOT / "benches" / "fb_clk_load.sp", ROOT / "sahel" / "decks.py",
                    ROOT / "benches" / "loop.py"]


def spice_lines(text):
    """Logical lines of a netlist, continuations joined and $ comments cut."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$", raw, maxsplit=1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def python_lines(text):
    """Device lines inside the deck strings of a Python source, braces undoubled."""
    lines = []
    for raw in text.splitlines():
        found = PYTHON_DEVICE.search(raw)
        if found:
            line = found.group(0).replace("{{", "{").replace("}}", "}")
            lines.append(re.split(r"\s\$|\\n|\"|'", line, maxsplit=1)[0].rstrip())
    return lines


def finfets(path, required=True):
    """(name, parameters) of every FinFET instance in a file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise JunctionError(f"{path}: no such file")
    text = path.read_text()
    lines = python_lines(text) if path.suffix == ".py" else spice_lines(text)
    devices = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0][:1] in "Nn":
            continue
        if not any(MODEL.match(word) for word in words[1:]):
            continue
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = value.replace(" ", "")
        devices.append((words[0], parameters))
    if required and not devices:
        raise JunctionError(f"{path}: no FinFET instance found")
    return devices


def junction_problems(path, required=True):
    """One line for each FinFET of a file that breaks the per-fin rule."""
    problems = []
    for name, parameters in finfets(path, required):
        fins = parameters.get("nfin", "")
        if not fins.isdigit() or int(fins) < 1:
            problems.append(f"{name}: nfin is {fins or 'missing'}")
            continue
        for key, form in RULE.items():
            expected = form.replace("N", fins)
            value = parameters.get(key)
            if value is None:
                problems.append(f"{name}: no {key}")
            elif value != expected:
                problems.append(f"{name}: {key}={value}, not {expected} for nfin={fins}")
    return problems


# Known answers

def test_good_line_passes(report):
    report("\nknown answer: good line")
    assert junction_problems(CASES / "junctions_good.sp") == []
    assert len(finfets(CASES / "junctions_good.sp")) == 3


def test_good_python_deck_passes(report):
    report("\nknown answer: good deck string with doubled braces")
    assert junction_problems(CASES / "junctions_good.py") == []
    assert len(finfets(CASES / "junctions_good.py")) == 2


def test_missing_junction_fails(report):
    problems = junction_problems(CASES / "junctions_missing.sp")
    report(f"\nknown answer: missing psej gives {problems}")
    assert problems == ["Nmissing: no psej"]


def test_wrong_fin_count_fails(report):
    problems = junction_problems(CASES / "junctions_wrong_count.sp")
    report(f"\nknown answer: wrong N gives {problems}")
    assert problems == [
        "Nwrong: adej={2*fin_area}, not {4*fin_area} for nfin=4",
        "Nwrong: pdej={2*fin_edge+end_edge}, not {4*fin_edge+end_edge} for nfin=4",
    ]


def test_wrong_fin_count_in_python_deck_fails(report):
    problems = junction_problems(CASES / "junctions_wrong_count.py")
    report(f"\nknown answer: wrong N in a deck string gives {problems}")
    assert problems == ["Nbad_{name}: asej={8*fin_area}, not {4*fin_area} for nfin=4"]


def test_garbled_line_fails(report):
    problems = junction_problems(CASES / "junctions_garbled.sp")
    report(f"\nknown answer: garbled line gives {problems}")
    assert problems == ["Ngarbled: nfin is missing"]


@pytest.mark.parametrize("name", ["junctions_empty.sp", "junctions_absent.sp"])
def test_empty_or_missing_file_fails(report, name):
    report(f"\nknown answer: {name} must not pass")
    with pytest.raises(JunctionError):
        junction_problems(CASES / name)


# Project netlists

@pytest.mark.parametrize("path", netlist_files(), ids=lambda path: str(path.relative_to(ROOT)))
def test_every_finfet_carries_junctions(report, path):
    name = str(path.relative_to(ROOT))
    required = name not in NO_FINFETS
    count = len(finfets(path, required))
    problems = junction_problems(path, required)
    report(f"\n{name}: {count} FinFETs, {len(problems)} problems")
    assert problems == []
    assert required or count == 0


def test_junction_rule_is_defined_and_included(report):
    text = (ROOT / JUNCTIONS).read_text()
    defined = set()
    for line in spice_lines(text):
        if line.lower().startswith(".param"):
            defined.update(re.findall(r"(\w+)\s*=", line))
    with open(ROOT / "signoff" / "sahel.toml", "rb") as handle:
        config = tomllib.load(handle)
    included = config.get("spice", {}).get("include", [])
    report(f"\n{JUNCTIONS}: defines {sorted(defined)}, included by [spice]: {JUNCTIONS in included}")
    assert {"fin_area", "fin_edge", "end_edge"} <= defined
    assert JUNCTIONS in included
