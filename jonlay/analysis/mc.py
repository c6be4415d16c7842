"""Mismatch study of the gate-bias generator: DNL and follower offset over seeded samples at tt."""

import argparse
import datetime
import math
import os
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from jonlay.sizing import benchrun, kit, spice

ROOT = Path(__file__).resolve().parents[2]
DECKS = {"dc": ROOT / "benches" / "dc.sp", "offset": ROOT / "benches" / "offset.sp"}
CORNER = "tt"
CODES = (1, 8, 15)
FIGURES = {"dc": ("dnl_max",), "offset": tuple(f"vos_{code}" for code in CODES) + ("vos_abs",)}
ROW_NAMES = ("dnl_mc", "offset_mc")
CONFIDENCE = 0.95
JOBS = 4
GENERATOR = "python -m jonlay.analysis.mc"


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    limit: float
    samples: int

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    @property
    def value_name(self):
        return self.figure.partition(".")[2]


@dataclass(frozen=True)
class Pick:
    value: float
    seed: int
    code: int | None = None


@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    sigma: float
    sigma_bound: float


@dataclass(frozen=True)
class Verdict:
    row: Row
    failing: tuple
    failing_in_row: tuple

    @property
    def held(self):
        return not self.failing


# rows of the locked specification

def rows(path=kit.LIMITS, names=ROW_NAMES):
    with open(path, "rb") as handle:
        entries = {entry.get("name"): entry for entry in tomllib.load(handle).get("spec", [])}
    found = []
    for name in names:
        entry = entries.get(name)
        if entry is None:
            raise StudyError(f"{path} has no row {name}")
        missing = [key for key in ("figure", "unit", "max", "samples") if key not in entry]
        if missing:
            raise StudyError(f"{path}: row {name} has no {', '.join(missing)}")
        found.append(Row(name, entry["figure"], entry["unit"], float(entry["max"]), int(entry["samples"])))
    return found


# samples

def figures(bench, seed, found, names):
    """The named figures of one sample as floats; a missing, garbled or non-finite one stops the study."""
    picked = {}
    for name in names:
        if name not in found:
            raise StudyError(f"{bench} seed {seed} printed no {name}")
        value = found[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{bench} seed {seed} gives {name} = {value!r}, not a finite number")
        picked[name] = float(value)
    return picked


def run_sample(bench, seed, netlist_text, folder):
    try:
        found = benchrun.run_bench(DECKS[bench], netlist_text, CORNER, {}, folder, seed)
    except (benchrun.BenchError, spice.SpiceError) as error:
        raise StudyError(f"{bench} seed {seed}: {error}") from error
    return figures(bench, seed, found, FIGURES[bench])


def run_study(netlist_text, samples, out, jobs=JOBS):
    """Both benches for seeds 1 to samples on one pool, merged into one dict of figures a seed."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise StudyError(f"samples {samples!r} is not a whole number from 2")

    # Each run goes through run_bench rather than run_samples so that a failed run names its seed.
    runs = [(bench, seed) for bench in DECKS for seed in range(1, samples + 1)]
    results = spice.run_all(lambda run, folder: run_sample(*run, netlist_text, folder), runs, out, jobs)

    merged = {seed: {} for seed in range(1, samples + 1)}
    for (_bench, seed), found in zip(runs, results):
        merged[seed].update(found)
    return merged


# statistics

def spread(values, confidence=CONFIDENCE):
    """Mean, sample sigma (n - 1) and the upper confidence bound of that sigma."""
    values = [float(value) for value in values]
    count = len(values)
    if count < 2:
        raise StudyError(f"{count} sample(s) give no sigma")
    mean = math.fsum(values) / count
    sigma = math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (count - 1))
    return Spread(count, mean, sigma, kit.sigma_upper_bound(sigma, count, confidence))


def greatest_dnl(samples):
    """The sample with the greatest dnl_max; the lower seed wins a tie."""
    seed = min(samples, key=lambda seed: (-samples[seed]["dnl_max"], seed))
    return Pick(samples[seed]["dnl_max"], seed)


def greatest_vos(samples):
    """The signed vos of greatest magnitude over codes 1, 8 and 15, with its seed and code."""
    seed, code = min(((seed, code) for seed in samples for code in CODES),
                     key=lambda pair: (-abs(samples[pair[0]][f"vos_{pair[1]}"]), pair))
    return Pick(samples[seed][f"vos_{code}"], seed, code)


def judge(row, samples):
    """Seeds whose figure is past the row's limit, over all samples and over the row's own seeds 1 to N."""
    name = row.value_name
    failing = tuple(seed for seed in sorted(samples) if not samples[seed][name] <= row.limit)
    return Verdict(row, failing, tuple(seed for seed in failing if seed <= row.samples))


def spreads(samples):
    ordered = [samples[seed] for seed in sorted(samples)]
    found = {f"offset.vos_{code}": spread(figures[f"vos_{code}"] for figures in ordered) for code in CODES}
    found["dc.dnl_max"] = spread(figures["dnl_max"] for figures in ordered)
    return found


# report

def revision(root=ROOT):
    """The tree's commit and whether it holds uncommitted changes, or None outside git."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True,
                                check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return None
    return commit, bool(status.strip())


def _table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(text)


def _duration(seconds):
    minutes, rest = divmod(round(seconds), 60)
    return f"{minutes} min {rest} s" if minutes else f"{rest} s"


def _seeds(seeds, shown=20):
    text = ", ".join(str(seed) for seed in seeds[:shown])
    return text + f" and {len(seeds) - shown} more" if len(seeds) > shown else text


def markdown(samples, run, limits):
    """doc/mc.md from the samples and the facts of the run that drew them."""
    count = len(samples)
    corner = kit.corner(CORNER)
    verdicts = [judge(row, samples) for row in limits]
    dnl = greatest_dnl(samples)
    vos = greatest_vos(samples)
    units = {"dc": "LSB", "offset": "mV"}

    if run["revision"] is None:
        commit = "none, the tree is not a git checkout"
    else:
        commit = f"{run['revision'][0]}" + (", with uncommitted changes" if run["revision"][1] else ", clean")

    parts = [
        "# Mismatch study of the gate-bias generator",
        "",
        f"Generated by `{run['command']}`. `make mc` draws the study again and rewrites this page.",
        "",
        f"The dc and offset benches ran on the gatebias schematic at {CORNER} ({corner.vdd:g} V, {corner.temp:g} C) "
        f"with the kit's mismatch model sections, at the default bias setting (ib = {corner.ib}, vref = "
        f"{corner.vref:g} V). Sample k is the ngspice run with `.option seed=k`, for k from 1 to {count}, so any "
        "sample can be drawn again on its own. Every sample printed every figure used here.",
        "",
        "## Run",
        "",
        _table(["Item", "Value"], [
            ["date", run["date"]],
            ["commit", commit],
            ["command", f"`{run['command']}`"],
            ["samples", f"{count} per bench, seeds 1 to {count}"],
            ["corner", CORNER],
            ["wall time", _duration(run["seconds"])],
        ]),
        "",
        "## Rows",
        "",
        "Each row asks for its limit in every one of its own samples, seeds 1 to N with N the row's sample "
        f"count. The table counts the failing samples among those seeds and among all {count}.",
        "",
        _table(["Row", "Figure", "Limit", "Fails in the row's seeds", f"Fails in all {count}",
                "Holds in every sample"],
               [[verdict.row.name, verdict.row.figure, f"{verdict.row.limit:g} {verdict.row.unit}",
                 f"{len(verdict.failing_in_row)} of {min(count, verdict.row.samples)}",
                 f"{len(verdict.failing)} of {count}", "yes" if verdict.held else "no"]
                for verdict in verdicts]),
    ]
    for verdict in verdicts:
        if not verdict.held:
            parts += ["", f"Seeds past the {verdict.row.name} limit: {_seeds(verdict.failing)}."]

    parts += [
        "",
        "## Worst samples",
        "",
        "The greatest |Vos| is the signed offset of largest magnitude over codes 1, 8 and 15.",
        "",
        _table(["Figure", "Value", "Seed", "Code"], [
            ["greatest \\|DNL\\| (dc.dnl_max)", f"{dnl.value:.4f} LSB", dnl.seed, ""],
            ["greatest \\|Vos\\| (offset.vos_k)", f"{vos.value:+.3f} mV", vos.seed, vos.code],
        ]),
        "",
        "## Spread",
        "",
        f"Sigma is the sample standard deviation (n - 1). Its upper bound is the one-sided "
        f"{CONFIDENCE:.0%} confidence bound sigma x sqrt((n - 1) / chi2), with chi2 the lower "
        f"{1 - CONFIDENCE:.0%} quantile of chi-square on n - 1 = {count - 1} degrees of freedom, "
        f"{kit.chi2_quantile(1 - CONFIDENCE, count - 1):.3f}. The vos figures are signed, out minus the buffer "
        "input dac.",
        "",
        _table(["Figure", "Unit", "Mean", "Sigma", f"Sigma, {CONFIDENCE:.0%} upper bound"],
               [[name, units[name.partition(".")[0]], f"{found.mean:+.4f}", f"{found.sigma:.4f}",
                 f"{found.sigma_bound:.4f}"] for name, found in spreads(samples).items()]),
        "",
    ]
    return "\n".join(parts)


# command line

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, required=True, help="gatebias schematic netlist")
    parser.add_argument("--samples", type=int, required=True, help="mismatch samples a bench, seeds 1 to N")
    parser.add_argument("--out", type=Path, required=True, help="folder for the ngspice runs")
    parser.add_argument("--report", type=Path, help="markdown file to write")
    parser.add_argument("--jobs", type=int, default=min(JOBS, os.cpu_count() or 1), help="ngspice runs at a time")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be at least 2")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if not args.netlist.is_file():
        parser.error(f"{args.netlist}: no such netlist")

    started = time.monotonic()
    run = {
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "revision": revision(),
        "command": " ".join([GENERATOR, shlex.join(argv)]),
    }
    try:
        limits = rows()
        samples = run_study(args.netlist.read_text(), args.samples, args.out, args.jobs)
    except StudyError as error:
        print(f"mc: the study failed: {error}", file=sys.stderr)
        return 1
    run["seconds"] = time.monotonic() - started

    text = markdown(samples, run, limits)
    print(text)
    if args.report:
        args.report.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
