"""Every row's bench with doubled wire loads, outside CI (make wires2x).

On ASAP7 nothing analog is drawn, so wire_scale = 2 stands in for layout. Each
bench that a row of signoff/sahel.toml reads, and that simulates corners, runs with
``signoff sim ... --corner C --at wire_scale=2`` in a copy of the project's sources
of its own, so that the runs of one bench at several corners do not share a run
folder. signoff judges every row; this module only runs the benches and gathers
their tables (spec/table.md) into one generated table, with each run's CPU time.
"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/sahel.toml"
CORNERS = ("tt", "ss", "ff")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
# The loop bench's chain is the longest run, so it starts first
FIRST = ("loop",)


class TableError(ValueError):
    """A bench's table is missing or cannot be read."""


def config_parts(config_path):
    """A configuration's included files, then the configuration itself, each parsed."""
    config_path = pathlib.Path(config_path)
    data = tomllib.loads(config_path.read_text())
    include = data.get("include")
    names = [include] if isinstance(include, str) else include or []
    return [tomllib.loads((config_path.parents[1] / name).read_text()) for name in names] + [data]


def spec_rows(config_path):
    """Every [[spec]] row of a configuration and of the files it includes."""
    return [row for part in config_parts(config_path) for row in part.get("spec", [])]


def row_benches(config_path):
    """Benches that the configuration's rows read and that simulate corners, in order."""
    parts = config_parts(config_path)
    benches = {bench["name"]: bench for part in parts for bench in part.get("bench", [])}
    names = []
    for row in spec_rows(config_path):
        bench = row["figure"].split(".", 1)[0]
        if bench in benches and "no_corners" not in benches[bench] and bench not in names:
            names.append(bench)
    return sorted(names, key=lambda name: (name not in FIRST, names.index(name)))


def cells_of(line):
    """The cells of a Markdown table line; a pipe written as \\| stays in its cell."""
    inner = line.strip()
    inner = inner[1:] if inner.startswith("|") else inner
    inner = inner[:-1] if inner.endswith("|") and not inner.endswith("\\|") else inner
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", inner)]


def read_table(path):
    """Rows of a signoff table.md as dicts keyed by TABLE_HEADER."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"no table at {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path}: no rows")
    header = cells_of(lines[0])
    if header != TABLE_HEADER:
        raise TableError(f"{path}: unexpected header {header}")
    rows = []
    for line in lines[2:]:
        cells = cells_of(line)
        if not line.startswith("|") or len(cells) != len(TABLE_HEADER):
            raise TableError(f"{path}: cannot read the line {line!r}")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    return rows


def copy_sources(destination):
    """The project's files without build output or git, as a run folder of its own."""
    if destination.exists():
        shutil.rmtree(destination)
    shutil.copytree(ROOT, destination, symlinks=True,
                    ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))


def run_sim(bench, corner, at, name, work, log="  "):
    """One bench at one corner with --at settings, in its own copy of the sources.

    Returns the run's rows (empty where no row reads the bench), the copy's folder,
    its CPU time with its children's, its wall time, its exit status and any problem
    in reading its table.
    """
    folder = work / name
    copy_sources(folder)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for key, value in at.items():
        command += ["--at", f"{key}={value}"]
    start = time.time()
    with open(folder / "sim.log", "w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    wall = time.time() - start
    table = folder / "build" / "signoff" / f"sahel.sim.{bench}" / "spec" / "table.md"
    try:
        rows, problem = read_table(table), None
    except TableError as error:
        rows, problem = [], str(error)
    print(f"{log}{name}: exit {code}, {len(rows)} rows, {cpu:.0f} CPU-s, {wall:.0f} s"
          f"{'; ' + problem if problem else ''}", flush=True)
    return {"bench": bench, "corner": corner, "at": dict(at), "rows": rows, "folder": folder,
            "cpu_s": cpu, "wall_s": wall, "exit": code, "problem": problem}


def run_pair(bench, corner, scale, work, log):
    """One bench at one corner with the wire loads scaled."""
    return run_sim(bench, corner, {"wire_scale": scale}, f"{bench}-{corner}", work, log)


RUN_LINE = re.compile(r"^\s+(\w+) at (\w+): exit (-?\d+), \d+ rows, ([\d.]+) CPU-s, ([\d.]+) s")
HEAD_LINE = re.compile(r"^wires2x: \d+ runs of .* wire_scale = ([\d.]+), commit (.+)$")


def collect(log_path, work):
    """The results of a sweep from its printed log and its run folders, without running.

    Returns the scale, the commit and the results in the order of the log.
    """
    text = pathlib.Path(log_path).read_text().splitlines()
    heads = [HEAD_LINE.match(line) for line in text if HEAD_LINE.match(line)]
    if len(heads) != 1:
        raise TableError(f"{log_path}: {len(heads)} sweep headers, one expected")
    results = []
    for line in text:
        match = RUN_LINE.match(line)
        if not match:
            continue
        bench, corner = match.group(1), match.group(2)
        table = (pathlib.Path(work) / f"{bench}-{corner}" / "build" / "signoff"
                 / f"sahel.sim.{bench}" / "spec" / "table.md")
        try:
            rows, problem = read_table(table), None
        except TableError as error:
            rows, problem = [], str(error)
        results.append({"bench": bench, "corner": corner, "rows": rows,
                        "cpu_s": float(match.group(4)), "wall_s": float(match.group(5)),
                        "exit": int(match.group(3)), "problem": problem})
    if not results:
        raise TableError(f"{log_path}: no finished runs")
    return float(heads[0].group(1)), heads[0].group(2), results


def commit():
    """The commit of the sources, and whether the tree had changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def write_table(path, results, scale, source, workers, unfinished=()):
    """The generated reStructuredText table of every run, met or not."""
    lines = [
        ".. Generated by sahel/wires2x.py (make wires2x); do not edit by hand.",
        "",
        f"Rows with wire_scale = {scale:g}",
        "=" * len(f"Rows with wire_scale = {scale:g}"),
        "",
        f"Each bench run with ``signoff sim {CONFIG} BENCH --corner C --at "
        f"wire_scale={scale:g}`` on the schematic netlists of commit {source}, "
        f"{workers} runs at a time; signoff judged every row. CPU time is each "
        "run's own and its children's.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Corner",
        "     - Row",
        "     - Limit",
        "     - Worst",
        "     - Where",
        "     - Status",
    ]
    for result in results:
        if result["problem"]:
            lines += [f"   * - {result['bench']}", f"     - {result['corner']}",
                      "     - (no table)", "     -", "     -", "     -",
                      f"     - not run: {result['problem']}"]
        for row in result["rows"]:
            lines += [f"   * - {result['bench']}", f"     - {result['corner']}",
                      f"     - {row['Row']}", f"     - {row['Limit']}",
                      f"     - {row['Worst']} {row['Unit']}", f"     - {row['Where']}",
                      f"     - {row['Status']}"]
    lines += ["", "CPU time of each run:", ""]
    for result in results:
        lines.append(f"* {result['bench']} at {result['corner']}: {result['cpu_s']:.0f} CPU-s, "
                     f"{result['wall_s'] / 60:.1f} minutes, exit {result['exit']}")
    missed = [f"{result['bench']} at {result['corner']}: {row['Row']} ({row['Worst']} "
              f"{row['Unit']}, {row['Limit']})"
              for result in results for row in result["rows"] if row["Status"] == "missed"]
    stretch = [f"{result['bench']} at {result['corner']}: {row['Row']} ({row['Worst']} "
               f"{row['Unit']}, {row['Limit']})"
               for result in results for row in result["rows"]
               if row["Status"] == "missed (stretch)"]
    lines += ["", f"Missed: {len(missed)}.", ""] + [f"* {item}" for item in missed]
    lines += ["", f"Stretch rows missed, which gate nothing: {len(stretch)}.", ""]
    lines += [f"* {item}" for item in stretch]
    if unfinished:
        lines += ["", f"Not finished when this table was written: {len(unfinished)}.", ""]
        lines += [f"* {bench} at {corner}" for bench, corner in unfinished]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--benches", nargs="+", help="default: every bench a row reads")
    parser.add_argument("--scale", type=float, default=2.0)
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--out", default="doc/wires2x.rst")
    parser.add_argument("--collect", metavar="LOG",
                        help="write the table from a finished sweep's printed log and its run "
                             "folders under build/wires2x, without running")
    args = parser.parse_args(argv)
    if args.scale <= 0 or args.workers < 1:
        parser.error("the scale must be positive and the workers at least 1")
    if args.collect:
        scale, source, results = collect(args.collect, ROOT / "build" / "wires2x")
        write_table(ROOT / args.out, results, scale, source, args.workers)
        print(f"wires2x: table of {len(results)} runs in {args.out}")
        return 0
    benches = row_benches(ROOT / CONFIG)
    if args.benches:
        unknown = sorted(set(args.benches) - set(benches))
        if unknown:
            parser.error(f"no row reads {', '.join(unknown)}; the benches are {', '.join(benches)}")
        benches = [name for name in benches if name in args.benches]
    source = commit()
    work = ROOT / "build" / "wires2x"
    work.mkdir(parents=True, exist_ok=True)
    pairs = [(bench, corner) for bench in benches for corner in args.corners]
    print(f"wires2x: {len(pairs)} runs of {', '.join(benches)} at {', '.join(args.corners)}, "
          f"wire_scale = {args.scale:g}, commit {source}", flush=True)
    # The table is written again as each run ends, so that a stopped sweep leaves
    # what it finished, with the rest listed as not finished
    done = {}
    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
        futures = {pool.submit(run_pair, bench, corner, args.scale, work, "  "): (bench, corner)
                   for bench, corner in pairs}
        for future in concurrent.futures.as_completed(futures):
            done[futures[future]] = future.result()
            write_table(ROOT / args.out, [done[pair] for pair in pairs if pair in done],
                        args.scale, source, args.workers,
                        [pair for pair in pairs if pair not in done])
    results = [done[pair] for pair in pairs]
    failed = [f"{r['bench']} at {r['corner']}" for r in results if r["problem"]]
    print(f"wires2x: table in {args.out}; {sum(r['cpu_s'] for r in results):.0f} CPU-s in all",
          flush=True)
    if failed:
        print(f"wires2x: no table from {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
