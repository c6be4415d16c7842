"""Draw every cell of the catalogue into build/gds and its subcircuit into build/spice."""

import argparse
import sys
import time
from pathlib import Path

import klayout.db as db

from jonlay import tech
from jonlay.cells import catalogue, matched, ringed, schematics


def write(name, builder, folder):
    layout = tech.new_layout()
    result = builder(layout)
    cell = layout.cell(name)
    if cell is None or result.cell.name != name:
        raise RuntimeError(f"builder for {name} drew {result.cell.name}")
    # keep the named cell and what it calls, as plain cells
    for other in list(layout.top_cells()):
        if other.cell_index() != cell.cell_index():
            layout.delete_cell_rec(other.cell_index())
    layout.convert_cell_to_static(cell.cell_index())
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.format = "GDS2"
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "gds" / f"{name}.gds"), options)
    (folder / "spice" / f"{name}.spice").write_text(result.spice)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build", type=Path)
    parser.add_argument("--list", choices=("matched", "ringed"),
                        help="print the cells that the centroid or the ring-closure check judges, and draw nothing")
    parser.add_argument("cells", nargs="*", help="cells to draw; all when none is named")
    args = parser.parse_args(argv)
    if args.list:
        print("\n".join(matched() if args.list == "matched" else ringed()))
        return 0
    builders = catalogue()
    netlists = schematics()
    names = args.cells or list(builders) + list(netlists)
    unknown = [name for name in names if name not in builders and name not in netlists]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}")
    for name in names:
        start = time.monotonic()
        if name in builders:
            write(name, builders[name], args.out)
        else:
            (args.out / "spice").mkdir(parents=True, exist_ok=True)
            (args.out / "spice" / f"{name}.spice").write_text(netlists[name]())
        print(f"{name}: {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
