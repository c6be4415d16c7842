"""Batch ngspice runs against the kit's models, and the values they print."""

import math
import os
import queue
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jonlay import tech

# ngspice's own complaints; a figure named like end_error and the warnings of a singular matrix that
# gmin stepping then gets past are not among them
ERROR_LINE = re.compile(r"(?i)^\s*error\b|\berror:|fatal|could not find|not found|no such command|is not available|"
                        r"aborted|timestep too small")
GMIN_WARNING = re.compile(r"(?i)^\s*warning: (singular matrix|spfactor\.c, \d+, pivot for step)")
TAIL_LINES = 20

_VALUE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)(?:\s+\w+=\s*\S+)*\s*$")


class SpiceError(RuntimeError):
    pass


def is_error(line):
    return bool(ERROR_LINE.search(line)) and not GMIN_WARNING.match(line)


def _tail(text):
    return "\n".join(text.rstrip().splitlines()[-TAIL_LINES:])


def run(deck, folder, name="run"):
    """Run deck in folder with the kit's .spiceinit and return what ngspice printed."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")

    kit = tech.kit_root(tech.KIT)
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"the kit has no {spiceinit}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)

    environment = dict(os.environ, PDK=tech.KIT, PDK_ROOT=str(kit.parent))
    try:
        result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise SpiceError(f"ngspice did not start: {error}") from error
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)

    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {folder / name}.sp:\n{_tail(output)}")
    for line in output.splitlines():
        if is_error(line):
            raise SpiceError(f"ngspice reported {line.strip()!r} on {folder / name}.sp:\n{_tail(output)}")
    return result.stdout


def values(text):
    """The 'name = number' lines of ngspice output (print, meas) as a dict of floats."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = _VALUE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SpiceError(f"line {number} of ngspice output gives {match.group(1)} no number: "
                             f"{line.strip()!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"line {number} of ngspice output gives {match.group(1)} = {match.group(2)}")
        found[match.group(1)] = value
    return found


def run_all(function, items, out, jobs=None):
    """function(item, folder) for every item on a pool of workers, each with a run folder of its own under
    out/runs; the results come back in the items' order."""
    jobs = jobs or os.cpu_count() or 1
    folders = queue.SimpleQueue()
    for index in range(jobs):
        folders.put(Path(out) / "runs" / f"worker{index}")

    def task(item):
        folder = folders.get()
        try:
            return function(item, folder)
        finally:
            folders.put(folder)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task, item) for item in items]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise
