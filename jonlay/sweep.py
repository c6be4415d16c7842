"""The wide sweep of primitives outside CI: draw every variant, list it for signoff and the own checks."""

import argparse
import sys
import time
from pathlib import Path

from jonlay.blocks.ring_test import ring_test
from jonlay.build import write
from jonlay.primitives.mirror import mirror, mirror_name
from jonlay.primitives.pair import PATTERNS, pair, pair_name, rows

KINDS = ("nmos", "pmos")
FINGERS = (2, 4, 6, 8, 12, 16)
# finger w and l (um): narrow and short, the kit's extremes, and the buffer's sizes
PAIR_SIZES = ((0.15, 0.13), (0.3, 0.5), (1.0, 1.0), (2.0, 4.0), (3.1, 10.0), (10.0, 3.0))
LEGS = (1, 2, 3, 5, 8, 16)
MIRROR_SIZES = ((0.15, 10.0), (0.5, 2.0), (1.0, 1.0), (4.0, 4.0))
# guarded box width and height, ring width (um), for each well
RINGS = ((6.0, 6.0, 1.0), (10.0, 10.0, 1.0), (60.0, 8.0, 1.2), (8.0, 40.0, 2.0))

CONFIG = """# written by python -m jonlay.sweep; make sweep writes it again
include = "signoff/gatebias.limits.toml"
name = "gatebias-sweep"

[library]
layout = "{folder}/gds/{{cell}}.gds"
schematic = "{folder}/spice/{{cell}}.spice"
parasitics = "rc"
cells = [
{cells}]

[[cell]]
name = "gatebias"
layout = ""
schematic = ""
"""


def variants():
    """Name, builder and the own checks that apply, for every cell of the sweep."""
    found = []
    for kind in KINDS:
        for pattern in PATTERNS:
            for fingers in FINGERS:
                try:
                    rows(pattern, fingers)
                except ValueError:
                    continue
                for w, l in PAIR_SIZES:
                    name = f"sweep_{pair_name(kind, pattern, fingers, w, l)}"
                    found.append((name, lambda layout, args=(kind, w, l, fingers, pattern), name=name:
                                  pair(*args, name=name, layout=layout), ("matched", "ringed")))
        for legs in LEGS:
            for w, l in MIRROR_SIZES:
                name = f"sweep_{mirror_name(kind, legs, w, l)}"
                found.append((name, lambda layout, args=(kind, w, l, legs), name=name:
                              mirror(*args, name=name, layout=layout), ("ringed",)))
    for well in ("p", "n"):
        for width, height, ring in RINGS:
            name = f"sweep_{well}ring_{width:g}x{height:g}_w{ring:g}".replace(".", "p")
            found.append((name, lambda layout, args=(width, height, ring), name=name, well=well:
                          ring_test(*args, name=name, layout=layout, well=well), ("ringed",)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=Path("build/sweep"), type=Path)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    lists = {"matched": [], "ringed": []}
    names = []
    for name, builder, checks in variants():
        write(name, builder, args.out)
        names.append(name)
        for check in checks:
            lists[check].append(str(args.out / "gds" / f"{name}.gds"))
    elapsed = time.monotonic() - start

    cells = "".join(f'    "{name}",\n' for name in names)
    (args.out / "gatebias.toml").write_text(CONFIG.format(folder=args.out, cells=cells))
    for check, paths in lists.items():
        (args.out / f"{check}.txt").write_text("".join(f"{path}\n" for path in paths))
    print(f"sweep: {len(names)} cells drawn in {elapsed:.1f} s into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
