"""Batch ngspice runs for the bench tests"""

import shutil
import subprocess
import time

import pytest


def run_batch(deck, folder, name, spiceinit, timeout):
    """Write the deck and its start-up file into folder, run it, keep its log.

    Returns the log text, ngspice's exit code and the wall time.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / f"{name}.sp").write_text(deck)

    start = time.monotonic()
    process = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                             capture_output=True, text=True, timeout=timeout)
    seconds = time.monotonic() - start

    log = process.stdout + process.stderr
    (folder / f"{name}.log").write_text(log)
    return log, process.returncode, seconds


def standin_deck(bench, standin, placement, short, temp, vdd, edits=(), standin_edits=()):
    """A block bench with its cell replaced by a stand-in of known answers.

    bench and standin are paths; placement is the bench's line that places the
    cell, which must still be there; short and edits are (old, new) pairs applied
    to the bench, standin_edits to the stand-in, each of which must match once.
    The header supplies what signoff puts in its own, except the cells.
    """
    import os
    import pathlib
    title, body = bench.read_text().split("\n", 1)
    assert placement in body, f"{bench.name} no longer places its cell as {placement!r}"
    for old, new in (*short, *edits):
        assert body.count(old) == 1, f"{old!r} is not in {bench.name} exactly once"
        body = body.replace(old, new)
    text = standin.read_text()
    for old, new in standin_edits:
        assert text.count(old) == 1, f"{old!r} is not in {standin.name} exactly once"
        text = text.replace(old, new)
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice/7nm_TT.pm"
    header = (f".include {models}\n"
              ".option seed=1 reltol=1e-4\n"
              f".temp {temp:g}\n"
              f".param vdd={vdd:g} res_scale=1 cap_scale=1 wire_scale=1\n"
              ".param fin_area=459e-18 fin_edge=27n end_edge=34n\n")
    return f"{title}\n{header}{text}{body}"


def simulate(deck, folder, name):
    """Run a deck under the kit's OSDI models; returns its printed figures and its log."""
    from sahel import spice
    init = f"set num_threads=1\nset ng_nomodcheck\nosdi {spice.osdi_path()}\n"
    log, code, seconds = run_batch(deck, folder, name, init, timeout=300)
    figures = spice.parse_figures(log)
    print(f"  ngspice {name}: exit {code}, {len(figures)} figures, {seconds:.1f} s")
    return figures, log
