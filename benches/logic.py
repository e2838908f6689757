#!/usr/bin/env python3
"""SAHEL logic bench"""

import concurrent.futures
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sahel import blocks, cosim, logic_cases, logic_sim, plant  # noqa: E402


def run_folder():
    text = os.environ.get("SIGNOFF_DIR")
    if not text:
        raise cosim.LogicError("not run by signoff: SIGNOFF_DIR unset")
    return pathlib.Path(text)


def describe(result):
    failed = [(label, detail) for label, passed, detail in result.checks if not passed]
    if result.error:
        return "error: " + result.error.strip().splitlines()[-1]
    if failed:
        return "miss: " + "; ".join(f"{label} ({detail})" if detail else label
                                    for label, detail in failed)
    return "pass" + (f" ({'; '.join(result.notes)})" if result.notes else "")


def write_checks(path, result):
    """Every check of a case with its detail, in the case's run folder."""
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"{'pass' if passed else 'MISS'}  {label}" + (f": {detail}" if detail else "")
             for label, passed, detail in result.checks]
    lines += [f"note  {note}" for note in result.notes]
    if result.error:
        lines.append(f"error {result.error}")
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)

    # Read every corner's plant before anything runs
    parameters = {corner: plant.load(corner) for corner in logic_cases.CORNERS}
    for corner, p in parameters.items():
        print(f"plant {corner}: {p.source['generator']}, commit {p.source['commit']}",
              flush=True)

    print("compiling the testbench and the RTL", flush=True)
    vvp = cosim.compile_bench(folder / "build")

    # Run every case at every corner, side by side, one folder each
    jobs = [(name, corner) for name in logic_cases.CASES for corner in logic_cases.CORNERS]
    print(f"running {len(jobs)} cases on {blocks.workers()} workers", flush=True)
    results = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=blocks.workers()) as pool:
        futures = {pool.submit(logic_cases.run_case, name, corner, vvp,
                               folder / corner / name): (name, corner)
                   for name, corner in jobs}
        for future in concurrent.futures.as_completed(futures):
            name, corner = futures[future]
            result = future.result()
            results.append(result)
            write_checks(folder / corner / name / "checks.txt", result)
            print(f"  {name} at {corner}: {result.failures} failed checks, {result.cycles} "
                  f"cycles, {result.cpu:.1f} s", flush=True)

    # Reset test of the logic alone
    print("reset test", flush=True)
    reset_error = ""
    try:
        reset_unknown = logic_sim.run_reset_test(
            folder / "reset", report=lambda text: print(f"  reset test: {text}", flush=True))
    except logic_sim.LogicSimError as error:
        reset_error = str(error)
        reset_unknown = None

    # Report each case, then the figures
    order = {(name, corner): index for index, (name, corner) in enumerate(jobs)}
    results.sort(key=lambda result: order[(result.name, result.corner)])
    for result in results:
        print(f"case {result.name} {result.corner}: {describe(result)}", flush=True)
    failures = sum(result.failures for result in results)
    errors = [result for result in results if result.error]
    unknown = sum(result.unknown for result in results)
    if reset_unknown is not None:
        unknown += reset_unknown
    print(f"failures = {failures}", flush=True)
    if reset_unknown is not None:
        print(f"unknown_outputs = {unknown}", flush=True)
    print(f"cpu_s = {blocks.cpu_seconds():.1f}", flush=True)
    if reset_error:
        print(f"logic bench failed: reset test: {reset_error}", file=sys.stderr, flush=True)
    for result in errors:
        print(f"logic bench failed: {result.name} at {result.corner}: {result.error}",
              file=sys.stderr, flush=True)
    if reset_error or errors or any(result.unknown for result in results):
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (cosim.LogicError, plant.PlantError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
