"""Each block's shortest bench at the crossed corners, outside CI (make crossings).

The specification's corners pair the slow process with 105 C, 0.665 V and the
passives at +20%, and the fast process with -20 C, 0.735 V and -20%. The crossings
take each block's shortest bench to the other ends:

* ss_cold: ss transistors at -20 C (0.665 V, passives +20%)
* ff_hot: ff transistors at 105 C and 0.665 V (passives -20%)
* ss_passives_low: ss transistors with the passives at -20% (105 C, 0.665 V)
* ff_passives_high: ff transistors with the passives at +20% (-20 C, 0.735 V)

Each runs beside the same bench at its corner's own conditions, so that every
figure reads against its corner. signoff sim takes --at res_scale or cap_scale only
for a deck whose own text names it; where a deck's passives lie in its cells alone,
the passive case reruns, in ngspice, the deck that signoff wrote for the corner's
own run, with its two .param lines changed. A run stops working where signoff or ngspice
fails, where a bench's own check reads a failure (a zero *_ok or *_complete flag,
or a nonzero failure, miss or wrong count), or where a row that reads the bench
misses.
"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

from sahel import wires2x

ROOT = wires2x.ROOT

# Each block's shortest bench: the one whose deck holds the fewest other blocks
BLOCK_BENCHES = {
    "dcc": "tb_dcc", "pfd": "tb_pfd", "cp": "tb_cp", "lf": "tb_lf", "ldo": "tb_ldo",
    "ring": "tb_ring", "divbuf, div57, div2": "tb_div", "fbbuf": "tb_fbbuf", "obuf": "tb_obuf",
    "lockwin": "tb_lockwin", "vcomp": "tb_vcomp",
}

# Conditions of each case: corner, temperature, supply, passive scales
CORNER_OWN = {
    "ss": {"temp": 105, "vdd": 0.665, "res_scale": 1.2, "cap_scale": 1.2},
    "ff": {"temp": -20, "vdd": 0.735, "res_scale": 0.8, "cap_scale": 0.8},
}
CASES = {
    "ss": ("ss", CORNER_OWN["ss"]),
    "ss_cold": ("ss", {**CORNER_OWN["ss"], "temp": -20}),
    "ss_passives_low": ("ss", {**CORNER_OWN["ss"], "res_scale": 0.8, "cap_scale": 0.8}),
    "ff": ("ff", CORNER_OWN["ff"]),
    "ff_hot": ("ff", {**CORNER_OWN["ff"], "temp": 105, "vdd": 0.665}),
    "ff_passives_high": ("ff", {**CORNER_OWN["ff"], "res_scale": 1.2, "cap_scale": 1.2}),
}
# The lock window bench runs the code that the loop uses (benches/loop.py WINDOW_CODE)
BENCH_AT = {"tb_lockwin": {"code": 2}}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
NOT_A_NUMBER = re.compile(r"^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*[-+]?(nan|inf)", re.IGNORECASE)
FLAG_OK = re.compile(r"(_ok|_complete)$")
FLAG_COUNT = re.compile(r"(failures|failed_runs|wrong_ratios|misses)$")


class RunError(ValueError):
    """A run whose figures cannot be read."""


def read_figures(path):
    """Every "name = number" line of an ngspice log; the last value of a name wins."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"no log at {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        if NOT_A_NUMBER.match(line):
            raise RunError(f"{path}: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise RunError(f"{path}: {match.group(1)} is not finite")
            figures[match.group(1)] = value
    if not figures:
        raise RunError(f"{path}: no figures")
    return figures


def check_failures(figures):
    """The bench's own checks that read a failure, by name."""
    failed = []
    for name, value in figures.items():
        if FLAG_OK.search(name) and value != 1:
            failed.append(f"{name} = {value:g}")
        elif FLAG_COUNT.search(name) and value != 0:
            failed.append(f"{name} = {value:g}")
    return failed


def run_log(result):
    """The one ngspice log of a deck bench's run."""
    if result.get("log"):
        return result["log"]
    spec = result["folder"] / "build" / "signoff" / f"sahel.sim.{result['bench']}" / "spec"
    logs = sorted((spec / result["bench"]).glob("*/run.log"))
    if len(logs) != 1:
        raise RunError(f"{result['bench']}: {len(logs)} run logs under {spec}, one expected")
    return logs[0]


def own_row_check(bench, figures, rows=None):
    """The rows that read a bench, held to their limits by the crossings' own check.

    It stands in where signoff cannot run the case (an own-deck rerun); a row whose
    figure is missing counts as missed.
    """
    rows = wires2x.spec_rows(ROOT / wires2x.CONFIG) if rows is None else rows
    missed = []
    for row in rows:
        owner, _, name = row["figure"].partition(".")
        if owner != bench or row.get("stretch"):
            continue
        value = figures.get(name)
        if value is None:
            missed.append(f"row missed (own check): {row['name']} has no {name}")
        elif ("min" in row and value < row["min"]) or ("max" in row and value > row["max"]):
            missed.append(f"row missed (own check): {row['name']} {value:g}")
    return missed


def first_error(result):
    """The first line of a run's output that names an error, shortened, or nothing."""
    for name in ("sim.log", "run.log"):
        path = pathlib.Path(result["folder"]) / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                if "error" in line.lower():
                    return ": " + line.strip()[:160]
    return ""


def judge(result):
    """Adds the run's figures and its verdict to a result of wires2x.run_sim."""
    problems = []
    try:
        result["figures"] = read_figures(run_log(result))
        problems += check_failures(result["figures"])
    except RunError as error:
        result["figures"] = {}
        problems.append(str(error))
    missed = [f"row missed: {row['Row']} ({row['Worst']} {row['Unit']})"
              for row in result["rows"] if row["Status"] == "missed"]
    if result.get("how"):
        missed += own_row_check(result["bench"], result["figures"])
    if result["exit"] != 0 and not missed:
        problems.append(f"{'ngspice' if result.get('how') else 'signoff sim'} exit {result['exit']}"
                        f"{first_error(result)}")
    problems += missed
    result["verdict"] = "; ".join(problems) if problems else "works"
    return result


PASSIVES = ("res_scale", "cap_scale")


def deck_params(bench):
    """Parameters that a bench's deck names in braces."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    return set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", " ".join(re.findall(r"\{([^}]*)\}", text))))


def plan(bench, case):
    """The --at settings for signoff, and whether the case reruns the own deck instead."""
    corner, at = CASES[case]
    own = CORNER_OWN[corner]
    named = deck_params(bench)
    changed = {key for key in PASSIVES if at[key] != own[key]}
    rerun = bool(changed - named)
    settings = {key: value for key, value in at.items()
                if key in ("temp", "vdd") or (key in named and not rerun)}
    return corner, {**settings, **BENCH_AT.get(bench, {})}, rerun


def set_params(deck, values):
    """A deck's text with each '.param NAME=VALUE' line of the given names set anew."""
    lines, seen = [], set()
    for line in deck.splitlines():
        match = re.fullmatch(r"\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*\S+\s*", line)
        if match and match.group(1) in values:
            seen.add(match.group(1))
            line = f".param {match.group(1)}={values[match.group(1)]}"
        lines.append(line)
    missing = set(values) - seen
    if missing:
        raise RunError(f"the deck sets no {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def rerun_own_deck(own, bench, case, work):
    """The corner's own run of a bench, rerun in ngspice with the case's passives."""
    _, at = CASES[case]
    source = run_log(own).parent
    folder = work / f"{bench}-{case}"
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder)
    for stale in ("run.log", "run.log.cmd"):
        (folder / stale).unlink(missing_ok=True)
    deck = folder / "run.sp"
    deck.write_text(set_params(deck.read_text(), {key: at[key] for key in PASSIVES}))
    # signoff's runs take the models' OSDI and its options from the .spiceinit in
    # the configuration's spice folder, beside its spec folder
    init = source.parents[2] / "spice"
    if not (init / ".spiceinit").is_file():
        raise RunError(f"no .spiceinit in {init} for the rerun of {bench} at {case}")
    start = time.time()
    with open(folder / "run.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT,
                                   env={**os.environ, "SPICE_USERINIT_DIR": str(init)})
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    result = {"bench": bench, "corner": own["corner"], "at": dict(at), "rows": [],
              "folder": folder, "log": folder / "run.log",
              "cpu_s": usage.ru_utime + usage.ru_stime, "wall_s": time.time() - start,
              "exit": code, "problem": None, "how": "own deck rerun in ngspice"}
    print(f"  {bench}-{case}: own deck rerun, exit {code}, {result['cpu_s']:.0f} CPU-s",
          flush=True)
    return result


FINISHED = re.compile(r"^\s+(\w+)-(\w+): exit (-?\d+), \d+ rows, ([\d.]+) CPU-s, ([\d.]+) s")
RERUN = re.compile(r"^\s+(\w+)-(\w+): own deck rerun, exit (-?\d+), ([\d.]+) CPU-s")


def finished_runs(log_path, work):
    """The runs that an earlier sweep printed as finished, judged again from their
    folders."""
    results = {}
    for line in pathlib.Path(log_path).read_text().splitlines():
        rerun = RERUN.match(line)
        if rerun and rerun.group(2) in CASES:
            bench, case = rerun.group(1), rerun.group(2)
            folder = pathlib.Path(work) / f"{bench}-{case}"
            results[(bench, case)] = judge({
                "bench": bench, "corner": CASES[case][0], "at": dict(CASES[case][1]),
                "rows": [], "folder": folder, "log": folder / "run.log",
                "cpu_s": float(rerun.group(4)), "wall_s": 0.0, "exit": int(rerun.group(3)),
                "problem": None, "how": "own deck rerun in ngspice"})
            continue
        match = FINISHED.match(line)
        if not match or match.group(2) not in CASES:
            continue
        bench, case = match.group(1), match.group(2)
        folder = pathlib.Path(work) / f"{bench}-{case}"
        table = folder / "build" / "signoff" / f"sahel.sim.{bench}" / "spec" / "table.md"
        try:
            rows = wires2x.read_table(table)
        except wires2x.TableError:
            rows = []
        results[(bench, case)] = judge({
            "bench": bench, "corner": CASES[case][0], "at": plan(bench, case)[1], "rows": rows,
            "folder": folder, "cpu_s": float(match.group(4)), "wall_s": float(match.group(5)),
            "exit": int(match.group(3)), "problem": None})
    return results


def write_doc(path, results, benches, source, workers, unfinished=()):
    """The generated reStructuredText: each bench's figures case by case."""
    lines = [".. Generated by sahel/crossings.py (make crossings); do not edit by hand.", "",
             "Crossed corners", "===============", "",
             f"Each block's shortest bench with ``signoff sim signoff/sahel.toml BENCH --corner C "
             f"--at ...`` on the schematic netlists of commit {source}, {workers} runs at a "
             "time. The cases and the verdicts are those of ``sahel/crossings.py``.", ""]
    for bench in benches:
        runs = {case: results[(bench, case)] for case in CASES if (bench, case) in results}
        if not runs:
            continue
        block = [name for name, test in BLOCK_BENCHES.items() if test == bench][0]
        lines += [f"``{bench}`` ({block})", "-" * (len(bench) + len(block) + 7), ""]
        for case, result in runs.items():
            how = f", {result['how']}" if result.get("how") else ""
            lines.append(f"* {case}: {result['verdict']} ({result['cpu_s']:.0f} CPU-s{how})")
        names = sorted({name for result in runs.values() for name in result["figures"]})
        if names:
            lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
            lines += [f"     - {case}" for case in runs]
            for name in names:
                lines.append(f"   * - {name}")
                for result in runs.values():
                    value = result["figures"].get(name)
                    lines.append(f"     - {value:.5g}" if value is not None else "     - (none)")
        lines.append("")
    failing = [f"{bench} at {case}: {result['verdict']}"
               for (bench, case), result in results.items() if result["verdict"] != "works"]
    lines += [f"Runs that stop working or miss a row: {len(failing)}.", ""]
    lines += [f"* {item}" for item in failing]
    if unfinished:
        lines += ["", f"Not finished when this table was written: {len(unfinished)}.", ""]
        lines += [f"* {bench} at {case}" for bench, case in unfinished]
    lines += ["", f"CPU time in all: {sum(r['cpu_s'] for r in results.values()):.0f} CPU-s."]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def start_reruns(pool, futures, done, bench, corner, work):
    """Once a corner's own run is done, the passive cases that rerun its deck start."""
    for other in CASES:
        if CASES[other][0] != corner or other == corner or not plan(bench, other)[2]:
            continue
        if (bench, other) in done:
            continue
        if done[(bench, corner)]["figures"]:
            futures[pool.submit(rerun_own_deck, done[(bench, corner)], bench, other,
                                work)] = (bench, other)
        else:
            done[(bench, other)] = {"bench": bench, "corner": corner, "rows": [], "figures": {},
                                    "cpu_s": 0.0, "exit": None,
                                    "verdict": "not run: its corner's own run failed"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--benches", nargs="+", default=list(BLOCK_BENCHES.values()),
                        choices=list(BLOCK_BENCHES.values()))
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--out", default="doc/crossings.rst")
    parser.add_argument("--reuse", metavar="LOG", nargs="+",
                        help="take over the signoff runs that an earlier sweep's printed log "
                             "names as finished, from their folders under build/crossings")
    parser.add_argument("--commits", help="the commits of the runs taken over, where they "
                        "differ from the present one")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("the workers must be at least 1")
    source = args.commits or wires2x.commit()
    work = ROOT / "build" / "crossings"
    work.mkdir(parents=True, exist_ok=True)
    # The lock window bench is the longest, so it starts first
    benches = sorted(args.benches, key=lambda name: name != "tb_lockwin")
    pairs = [(bench, case) for bench in benches for case in CASES]
    print(f"crossings: {len(pairs)} runs of {', '.join(benches)}, commit {source}", flush=True)
    done = {}
    if args.reuse:
        for log in args.reuse:
            done.update({pair: result for pair, result in finished_runs(log, work).items()
                         if pair in pairs})
        print(f"crossings: {len(done)} finished runs taken over from {', '.join(args.reuse)}",
              flush=True)
    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
        futures = {}
        for bench, case in pairs:
            corner, at, rerun = plan(bench, case)
            if (bench, case) in done:
                if case in CORNER_OWN:
                    start_reruns(pool, futures, done, bench, case, work)
                continue
            if not rerun:
                futures[pool.submit(wires2x.run_sim, bench, corner, at, f"{bench}-{case}",
                                    work)] = (bench, case)
        while futures:
            finished, _ = concurrent.futures.wait(futures,
                                                  return_when=concurrent.futures.FIRST_COMPLETED)
            for future in finished:
                bench, case = futures.pop(future)
                try:
                    done[(bench, case)] = judge(future.result())
                except RunError as error:
                    done[(bench, case)] = {"bench": bench, "corner": CASES[case][0], "rows": [],
                                           "figures": {}, "cpu_s": 0.0, "exit": None,
                                           "verdict": f"not run: {error}"}
                if case in CORNER_OWN:
                    start_reruns(pool, futures, done, bench, case, work)
            write_doc(ROOT / args.out, {pair: done[pair] for pair in pairs if pair in done},
                      benches, source, args.workers, [pair for pair in pairs if pair not in done])
    write_doc(ROOT / args.out, {pair: done[pair] for pair in pairs}, benches, source,
              args.workers)
    failing = [pair for pair in pairs if done[pair]["verdict"] != "works"]
    print(f"crossings: {args.out}; {len(failing)} of {len(pairs)} runs stop working or miss a "
          "row", flush=True)
    return 1 if any(done[pair]["figures"] == {} for pair in pairs) else 0


if __name__ == "__main__":
    sys.exit(main())
