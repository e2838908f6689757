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
