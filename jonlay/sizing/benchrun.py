"""The project's bench decks run in ngspice by jonlay itself, for studies and cross-checks outside signoff."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from jonlay import tech
from jonlay.sizing import kit, spice

LEADING_PARAMS = ("vdd", "vref", "ib", "cload")
ONE_THREAD = "set num_threads=1"
_PARAM_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    deck: Path
    corner: str
    params: dict = field(default_factory=dict)
    seed: int | None = None


def _param_value(name, value):
    if not _PARAM_NAME.fullmatch(name):
        raise BenchError(f"{name!r} cannot name a .param")
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise BenchError(f"parameter {name} = {value!r} is not a number")
    if isinstance(value, str):
        try:
            tech.parse_si(value)
        except ValueError:
            raise BenchError(f"parameter {name} = {value!r} is not a number") from None
        return value.strip()
    return f"{value:.12g}"


def deck(deck_path, netlist_text, corner, params=None, seed=None):
    """The bench at deck_path with its title line, models, parameters and netlist before its body."""
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise BenchError(f"{deck_path}: no such bench deck")
    title, _, body = deck_path.read_text().partition("\n")
    if not body.strip():
        raise BenchError(f"{deck_path} has nothing after its title line")

    # Runs share the machine's cores with a worker pool, so a deck that lets ngspice take more is refused.
    if ONE_THREAD not in body:
        raise BenchError(f"{deck_path} does not '{ONE_THREAD}'")

    if not isinstance(corner, kit.Corner):
        corner = kit.corner(corner)
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise BenchError(f"seed {seed!r} is not a whole number from 1")

    values = {"vdd": corner.vdd, **corner.params, **(params or {})}
    order = [name for name in LEADING_PARAMS if name in values]
    order += [name for name in values if name not in LEADING_PARAMS]

    heading = f"{title.rstrip()}, at {corner.name}"
    if seed is not None:
        heading += f", mismatch seed {seed}"
    lines = [heading]
    lines += [f".lib {library} {section}" for library, section in corner.libraries(mismatch=seed is not None)]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".temp {corner.temp:g}")
    lines += [f".param {name}={_param_value(name, values[name])}" for name in order]
    lines.append(netlist_text.rstrip())
    return "\n".join(lines) + "\n" + body


def run_bench(deck_path, netlist_text, corner, params, folder, seed=None):
    """Run one bench at one corner (one mismatch sample when seed is given) and return what it printed."""
    text = spice.run(deck(deck_path, netlist_text, corner, params, seed), folder)
    found = spice.values(text)
    if not found:
        name = corner.name if isinstance(corner, kit.Corner) else corner
        raise BenchError(f"{deck_path} printed no 'name = number' line at {name}; see {Path(folder) / 'run.log'}")
    return found


def run_cases(cases, netlist_text, out, jobs=None):
    """Every case, one ngspice run each on a pool of workers; the results come back in the cases' order."""
    return spice.run_all(lambda case, folder: run_bench(case.deck, netlist_text, case.corner, case.params, folder,
                                                        case.seed), cases, out, jobs)


def run_samples(deck_path, netlist_text, corner, params, out, samples, jobs=None):
    """Mismatch samples with seeds 1 to samples, one run each."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise BenchError(f"samples {samples!r} is not a whole number from 1")
    cases = [Case(Path(deck_path), corner, dict(params or {}), seed) for seed in range(1, samples + 1)]
    return run_cases(cases, netlist_text, out, jobs)
