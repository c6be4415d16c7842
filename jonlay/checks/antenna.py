"""Antenna check: the kit's antenna deck run on every laid-out cell of a signoff configuration."""

import argparse
import json
import os
import shutil
import signal
import subprocess
import sys
import time
import tomllib
import xml.etree.ElementTree as ElementTree
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from jonlay import tech

# A run past this limit fails. Every drawn cell so far takes 3 to 8 s on one thread.
TIMEOUT_S = 600

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# every category that the kit's antenna deck writes, with or without items
CATEGORIES = (
    "Ant.a",
    "Ant.c",
    *(f"Ant.{rule}_{metal}" for metal in METALS for rule in "be"),
    *(f"Ant.{rule}_{via}" for via in VIAS for rule in "df"),
    "Ant.g",
    "Ant.h",
    "Ant.i",
)


class ConfigError(Exception):
    pass


class ReportError(Exception):
    pass


@dataclass
class Result:
    cell: str
    passed: bool
    errors: Counter = field(default_factory=Counter)
    reason: str = ""
    seconds: float = 0.0

    @property
    def line(self):
        if self.passed:
            return f"{self.cell}: PASS, no antenna error in {len(CATEGORIES)} rules ({self.seconds:.1f} s)"
        if self.errors:
            counts = ", ".join(f"{rule} {self.errors[rule]}" for rule in sorted(self.errors))
            extra = f"; {self.reason}" if self.reason else ""
            return f"{self.cell}: FAIL, antenna errors {counts}{extra} ({self.seconds:.1f} s)"
        return f"{self.cell}: FAIL, {self.reason}"


def drc_folder():
    return tech.klayout_folder() / "tech" / "drc"


def runner():
    return drc_folder() / "run_drc.py"


def rule(name):
    """An antenna limit by its name in the rule file that the deck reads (Ant_b, Ant_g, ...)."""
    # The deck also loads the PCell library's rule file, but this one overrides it on every key.
    path = drc_folder() / "rule_decks" / "sg13g2_tech_default.json"
    with open(path) as handle:
        rules = json.load(handle)["drc_rules"]
    if name not in rules:
        raise tech.KitError(f"rule {name} is not in the kit's DRC rule file")
    return float(rules[name])


def laid_out(config):
    """(cell, GDS path or None) for every cell of a signoff configuration, in its order. A cell whose
    layout is "" has none yet and comes with None. The included limits file lists no cells and is not read."""
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise ConfigError(f"{config}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{config}: not valid TOML ({error})") from None

    cells = []
    library = data.get("library", {})
    names = library.get("cells", []) if isinstance(library, dict) else None
    entries = data.get("cell", [])
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise ConfigError(f"{config}: [library] cells must be a list of names")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise ConfigError(f"{config}: cell must be an array of [[cell]] tables")
    if names:
        pattern = library.get("layout")
        if not isinstance(pattern, str) or "{cell}" not in pattern:
            raise ConfigError(f"{config}: [library] layout must be a pattern with {{cell}}, not {pattern!r}")
        cells += [(name, Path(pattern.replace("{cell}", name))) for name in names]

    for entry in entries:
        name = entry.get("name")
        if not name or not isinstance(name, str):
            raise ConfigError(f"{config}: a [[cell]] has no name")
        if "layout" not in entry:
            raise ConfigError(f"{config}: cell {name} gives no layout; write layout = \"\" for a cell without one")
        if not isinstance(entry["layout"], str):
            raise ConfigError(f"{config}: cell {name} has a layout that is not a path")
        cells.append((name, Path(entry["layout"]) if entry["layout"] else None))

    listed = Counter(name for name, _path in cells)
    twice = sorted(name for name, number in listed.items() if number > 1)
    if twice:
        raise ConfigError(f"{config}: listed more than once: {', '.join(twice)}")
    if not any(path for _name, path in cells):
        raise ConfigError(f"{config}: no cell has a layout")
    return cells


def count(path):
    """Items per category of a lyrdb report, for every category of the antenna deck."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"report {path} does not exist")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ReportError(f"report {path} cannot be parsed ({error})") from None
    if root.tag != "report-database":
        raise ReportError(f"report {path} is not a KLayout report database (root <{root.tag}>)")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise ReportError(f"report {path} has no categories or no items section")

    names = {(category.findtext("name") or "").strip() for category in categories.findall("category")}
    missing = [name for name in CATEGORIES if name not in names]
    if missing:
        raise ReportError(f"report {path} lacks the categories {', '.join(missing)}")

    counts = Counter({name: 0 for name in names})
    for item in items.findall("item"):
        # KLayout quotes a category name that contains a dot ('Ant.a')
        name = (item.findtext("category") or "").strip()
        if len(name) > 1 and name[0] == name[-1] == "'":
            name = name[1:-1]
        if name not in names:
            raise ReportError(f"report {path} has an item in the unknown category {name!r}")
        counts[name] += 1
    return counts


def _last_line(path, width=160):
    """The runner's last line of output, cut to width, and where the rest is."""
    try:
        lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    except OSError:
        lines = []
    last = lines[-1] if lines else "no output"
    if len(last) > width:
        last = last[:width] + " ..."
    return f"{last} (see {path})"


def run(cell, gds, folder, timeout=TIMEOUT_S, drc=None):
    """Run the antenna deck on one cell in a folder of its own, on one thread."""
    start = time.monotonic()
    drc = Path(drc) if drc is not None else runner()
    if not Path(gds).is_file():
        return Result(cell, False, reason=f"no GDS at {gds}")
    if not drc.is_file():
        return Result(cell, False, reason=f"the kit's DRC runner {drc} does not exist")

    # a stale report from an earlier run must never be read
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # The runner takes its thread count from --density_thr and hands it to every deck as $threads, which the
    # antenna deck would otherwise set to all cores. It needs no more than klayout.db, so our own Python
    # stands in when PYTHON_EXE is not set.
    python = os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, str(drc), f"--path={Path(gds).resolve()}", f"--topcell={cell}", "--antenna_only",
               "--density_thr=1", "--mp=1", f"--run_dir={folder.resolve()}"]
    output = folder / "runner.txt"
    with open(output, "w") as handle:
        # the runner starts KLayout through a shell, so a time-out must end the whole process group
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return Result(cell, False, reason=f"timed out after {timeout:g} s (run folder {folder})")
    seconds = time.monotonic() - start

    reports = sorted(folder.glob("*.lyrdb"))
    if len(reports) != 1:
        return Result(cell, False, reason=f"runner exited {code} and wrote {len(reports)} reports where one is "
                                          f"expected: {_last_line(output)}")
    try:
        counts = count(reports[0])
    except ReportError as error:
        return Result(cell, False, reason=f"runner exited {code}; {error}")
    errors = Counter({name: number for name, number in counts.items() if number})

    # the runner exits 1 when the report holds any error, and 0 when it holds none
    if code != (1 if errors else 0):
        return Result(cell, False, errors, f"runner exited {code}: {_last_line(output)}", seconds)
    return Result(cell, not errors, errors, "", seconds)


def _judged(job):
    cell, gds, folder, timeout = job
    if gds is None:
        return None
    # a crash in one cell is reported as its failure, and the other cells still run
    try:
        return run(cell, gds, folder, timeout)
    except Exception as error:
        return Result(cell, False, reason=f"check could not run ({type(error).__name__}: {error})")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the kit's antenna rules on every laid-out cell.")
    parser.add_argument("config", type=Path, metavar="CONFIG.toml")
    parser.add_argument("--out", type=Path, default=Path("build/antenna"), help="one run folder per cell in here")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="cells run at once, one thread each")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds per cell")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        cells = laid_out(args.config)
    except ConfigError as error:
        print(f"antenna check failed: {error}")
        return 1

    jobs = [(cell, gds, args.out / cell, args.timeout) for cell, gds in cells]
    results = []
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for (cell, _gds, _folder, _timeout), result in zip(jobs, pool.map(_judged, jobs)):
            print(result.line if result else f"{cell}: no layout, not run", flush=True)
            if result:
                results.append(result)

    failed = [result.cell for result in results if not result.passed]
    wall = time.monotonic() - start
    print(f"antenna: {len(results) - len(failed)} passed, {len(failed)} failed, "
          f"{len(cells) - len(results)} without layout, {wall:.1f} s")
    if failed:
        print(f"antenna check failed: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
