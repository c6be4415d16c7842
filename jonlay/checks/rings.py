"""Ring-closure check: each guard ring in a GDS is closed in diffusion and Metal1 round what it guards."""

import argparse
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from jonlay import draw
from jonlay.checks import gds


@dataclass
class Result:
    cell: str
    passed: bool
    reason: str

    @property
    def line(self):
        return f"{self.cell}: ring closure {'passed' if self.passed else 'failed'}: {self.reason}"


def _where(layout, box):
    return f"({box.left * layout.dbu:g}, {box.bottom * layout.dbu:g}) um"


def _holes(polygon):
    """The inside of a ring as a region: every hole, one for each bay between its tie strips."""
    return db.Region([db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())])


def judge(layout, cell):
    """Result for one flat cell."""

    def region(name):
        return db.Region(cell.begin_shapes_rec(draw.layer_index(layout, name))).merged()

    activ = region("Activ")
    poly = region("GatPoly")
    implant = region("pSD")
    well = region("NWell")

    # Activ that GatPoly touches is a MOS's source and drain. Any other Activ is tap diffusion: ptap
    # where it lies under pSD outside NWell, ntap where it lies inside NWell and not under pSD. What is
    # left of Activ, and all GatPoly (so rppd strips over field too), is the guarded content.
    free = activ.not_interacting(poly)
    ptap = ((free & implant) - well).merged()
    ntap = ((free & well) - implant).merged()
    content = (poly + (activ - ptap - ntap)).merged()

    rings = [("ptap", polygon) for polygon in ptap.each()] + [("ntap", polygon) for polygon in ntap.each()]
    rings.sort(key=lambda ring: (ring[1].bbox().left, ring[1].bbox().bottom, ring[0]))
    if not rings:
        return Result(cell.name, False, "diffusion: no tap diffusion (ptap or ntap) in the cell")
    if content.is_empty():
        return Result(cell.name, False, "nothing guarded: no GatPoly and no Activ other than taps")

    # diffusion loops; a tie strip across a ring splits its inside into several holes
    holes = db.Region()
    for kind, polygon in rings:
        where = _where(layout, polygon.bbox())
        if polygon.holes() == 0:
            return Result(cell.name, False, f"diffusion: {kind} ring at {where} is open")
        # Every ring is drawn as a rectangle outside, so a notch in its outer edge is a side opened into a bay
        # that a tie strip closes off, or a second ring that touches it.
        if not db.Polygon(list(polygon.each_point_hull())).is_box():
            return Result(cell.name, False, f"diffusion: {kind} ring at {where} is not one rectangle outside; "
                                            f"it is open into a bay or touches another ring")
        inside = _holes(polygon)
        if (content & inside).is_empty():
            return Result(cell.name, False, f"diffusion: {kind} ring at {where} guards nothing")
        holes += inside

    outside = content - holes
    if not outside.is_empty():
        return Result(cell.name, False, f"diffusion: guarded content at {_where(layout, outside.bbox())} "
                                        f"lies outside every ring")

    # Metal1 loops over each ring's diffusion
    metal = region("Metal1")
    for kind, polygon in rings:
        where = _where(layout, polygon.bbox())
        over = (metal & db.Region(polygon)).merged()
        pieces = list(over.each())
        if not pieces:
            return Result(cell.name, False, f"Metal1: none over the {kind} ring at {where}")
        if len(pieces) > 1:
            return Result(cell.name, False, f"Metal1 over the {kind} ring at {where} is in {len(pieces)} pieces, "
                                            f"where one closed loop is expected")
        if pieces[0].holes() == 0:
            return Result(cell.name, False, f"Metal1 over the {kind} ring at {where} is open")
        if pieces[0].holes() != polygon.holes():
            return Result(cell.name, False, f"Metal1 over the {kind} ring at {where} has {pieces[0].holes()} holes "
                                            f"where its diffusion has {polygon.holes()}")
        guarded = content & _holes(polygon)
        if not (guarded - _holes(pieces[0])).is_empty():
            return Result(cell.name, False, f"Metal1 loop over the {kind} ring at {where} does not go round "
                                            f"the guarded content")

    tally = Counter(kind for kind, _polygon in rings)
    kinds = ", ".join(f"{tally[kind]} {kind}" for kind in ("ptap", "ntap") if tally[kind])
    count = content.count()
    bays = sum(polygon.holes() for _kind, polygon in rings)
    split = f", {bays} bays between tie strips" if bays > len(rings) else ""
    return Result(cell.name, True, f"{len(rings)} ring{'s' if len(rings) > 1 else ''} ({kinds}{split}) closed in "
                                   f"diffusion and Metal1 around {count} guarded shape{'s' if count > 1 else ''}")


def check(path):
    """Result for one GDS file. A file that cannot be judged fails."""
    try:
        layout = gds.read(path)
        cell = gds.top_cell(layout)
    except gds.GdsError as error:
        return Result(Path(path).stem, False, str(error))
    return judge(layout, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every guard ring in each GDS is closed.")
    parser.add_argument("files", nargs="+", type=Path, metavar="FILE.gds")
    args = parser.parse_args(argv)
    passed = True
    for path in args.files:
        # a crash in one file is reported as its failure, and the other files are still judged
        try:
            result = check(path)
        except Exception as error:
            result = Result(path.stem, False, f"check could not run ({type(error).__name__}: {error})")
        print(result.line, flush=True)
        passed = passed and result.passed
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
