"""Common-centroid check of a matched group, read from its GDS."""

import argparse
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from jonlay import tech
from jonlay.checks import gds

LIMIT_NM = 5


WIRING = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
STACK = (("diffusion", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"),
         ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3"))

# Labels are read from the pin and the text purpose alike, because the label convention is
# moving to the text purpose. Pin boxes without text carry no name and are not conductors.
LABELLED = ("Metal1", "Metal2", "Metal3")
LABEL_PURPOSES = ("pin", "text")


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Net:
    id: int
    name: str


@dataclass
class Finger:
    kind: str
    gate: Net
    sides: tuple
    box: object
    w: int
    l: int

    @property
    def dummy(self):
        return self.gate.id == self.sides[0].id == self.sides[1].id


@dataclass
class Group:
    kind: str
    gate: str
    diffusions: tuple
    nm_per_dbu: Fraction
    fingers: list = field(default_factory=list)
    unit_dbu: int | None = None

    @property
    def width_dbu(self):
        return sum(finger.w for finger in self.fingers)

    @property
    def width(self):
        return float(self.width_dbu * self.nm_per_dbu) / 1000

    @property
    def units(self):
        """Total width in unit fingers, once judge() has set the unit."""
        if self.unit_dbu is None:
            return None
        return Fraction(self.width_dbu, self.unit_dbu)

    @property
    def key(self):
        return (self.kind, self.gate, self.diffusions)

    def centroid_nm(self):
        """Width-weighted centroid, exact, in nm."""
        weight = 2 * self.width_dbu
        x = sum(finger.w * (finger.box.left + finger.box.right) for finger in self.fingers)
        y = sum(finger.w * (finger.box.bottom + finger.box.top) for finger in self.fingers)
        return Fraction(x, weight) * self.nm_per_dbu, Fraction(y, weight) * self.nm_per_dbu

    @property
    def centroid(self):
        """Width-weighted centroid in um."""
        x, y = self.centroid_nm()
        return float(x) / 1000, float(y) / 1000

    def describe(self):
        x, y = self.centroid
        count = len(self.fingers)
        units = ""
        if self.units is not None:
            units = f" ({nm_text(self.units)} unit{'s' if self.units != 1 else ''})"
        return (f"{self.kind} gate {self.gate}, diffusions {self.diffusions[0]} and {self.diffusions[1]}: "
                f"{count} finger{'s' if count != 1 else ''}, W {self.width:g} um{units}, "
                f"centroid ({x:.4f}, {y:.4f}) um")


@dataclass
class Result:
    name: str
    passed: bool
    reason: str
    groups: list = field(default_factory=list)
    dummies: int = 0
    dx_nm: float | None = None
    dy_nm: float | None = None
    worst: tuple | None = None

    @property
    def line(self):
        verdict = "passed" if self.passed else "failed"
        return f"{self.name}: centroid check {verdict}: {' '.join(self.reason.split())}"


def nm_text(value):
    text = f"{float(value):.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _region(cell, name, purpose="drawing"):
    index = cell.layout().find_layer(*tech.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _texts(cell, name, purpose):
    index = cell.layout().find_layer(*tech.layer(name, purpose))
    if index is None:
        return db.Texts()
    return db.Texts(cell.begin_shapes_rec(index))


def _net(netlist, layer, point):
    # Net objects die with the extractor, so keep only the cluster id and the name.
    net = netlist.probe_net(layer, point)
    if net is None:
        return None
    return Net(net.cluster_id, net.expanded_name())


def fingers(cell):
    """Every MOS gate under cell, flattened, with its nets."""
    layout = cell.layout()
    # Merge first, because a boolean on unmerged shapes can return touching pieces and would
    # cut a bent gate into rectangles.
    activ = _region(cell, "Activ").merged()
    gatpoly = _region(cell, "GatPoly").merged()
    gates = activ & gatpoly
    if gates.is_empty():
        raise CheckError("no MOS gates (GatPoly over Activ)")

    # connectivity
    netlist = db.LayoutToNetlist(cell.name, layout.dbu)
    conductors = {"diffusion": activ - gatpoly, "GatPoly": gatpoly}
    for name in WIRING:
        conductors[name] = _region(cell, name)
    for name, region in conductors.items():
        netlist.register(region, name)
        netlist.connect(region)
    for lower, upper in STACK:
        netlist.connect(conductors[lower], conductors[upper])
    for metal in LABELLED:
        labels = db.Texts()
        for purpose in LABEL_PURPOSES:
            labels += _texts(cell, metal, purpose)
        netlist.register(labels, f"{metal}_labels")
        netlist.connect(conductors[metal], labels)
    netlist.extract_netlist()

    # type by implant
    implant = _region(cell, "pSD")
    pmos = {polygon.bbox() for polygon in gates.inside(implant).each()}
    nmos = {polygon.bbox() for polygon in gates.outside(implant).each()}

    found = []
    for polygon in gates.each():
        box = polygon.bbox()
        where = f"({box.center().x * layout.dbu:.3f}, {box.center().y * layout.dbu:.3f}) um"
        if not polygon.is_box():
            raise CheckError(f"gate at {where} is not a rectangle")
        if box in pmos:
            kind = "pmos"
        elif box in nmos:
            kind = "nmos"
        else:
            raise CheckError(f"gate at {where} lies partly under pSD")

        # diffusion just outside the middle of each gate edge
        middle_x = (box.left + box.right) // 2
        middle_y = (box.bottom + box.top) // 2
        probes = {
            "left": db.Point(box.left - 1, middle_y),
            "right": db.Point(box.right + 1, middle_y),
            "bottom": db.Point(middle_x, box.bottom - 1),
            "top": db.Point(middle_x, box.top + 1),
        }
        sides = {side: _net(netlist, conductors["diffusion"], point) for side, point in probes.items()}
        present = sorted(side for side, net in sides.items() if net is not None)
        if present == ["left", "right"]:
            pair, w, l = (sides["left"], sides["right"]), box.height(), box.width()
        elif present == ["bottom", "top"]:
            pair, w, l = (sides["bottom"], sides["top"]), box.width(), box.height()
        else:
            described = ", ".join(present) if present else "no side"
            raise CheckError(f"gate at {where} has diffusion on {described}; expected two opposite sides")

        gate = _net(netlist, gatpoly, db.Point(middle_x, middle_y))
        if gate is None:
            raise CheckError(f"gate at {where} has no net")
        found.append(Finger(kind, gate, pair, box, w, l))
    return found


def um_text(dbu_value, nm_per_dbu):
    return nm_text(Fraction(dbu_value) * nm_per_dbu / 1000)


def judge(name, found, dbu):
    """Group the live fingers into devices by gate and diffusion nets, and compare every device's
    centroid with every other's."""
    nm_per_dbu = Fraction(repr(dbu)) * 1000
    live = [finger for finger in found if not finger.dummy]
    dummies = len(found) - len(live)

    groups = {}
    for finger in sorted(live, key=lambda finger: (finger.box.bottom, finger.box.left)):
        key = (finger.kind, finger.gate.id, frozenset(net.id for net in finger.sides))
        if key not in groups:
            diffusions = tuple(sorted(net.name for net in finger.sides))
            groups[key] = Group(finger.kind, finger.gate.name, diffusions, nm_per_dbu)
        groups[key].fingers.append(finger)
    groups = list(groups.values())

    # unit finger
    unit = min((finger.w for finger in live), default=None)
    for group in groups:
        group.unit_dbu = unit

    listing = "; ".join(f"group {index}: {group.describe()}" for index, group in enumerate(groups, 1))
    left_out = f"{dummies} dumm{'ies' if dummies != 1 else 'y'} left out"

    def failure(reason):
        return Result(name, False, f"{reason}; {listing}; {left_out}" if listing else f"{reason}; {left_out}",
                      groups, dummies)

    if len(groups) < 2:
        return failure(f"{len(groups)} group{'s' if len(groups) != 1 else ''}, expected 2 or more")

    # A ratio only means something between fingers of one length, and the unit-device row draws
    # every finger at one width, so a finger that is no whole number of units is refused.
    lengths = sorted({finger.l for finger in live})
    if len(lengths) > 1:
        shown = ", ".join(um_text(length, nm_per_dbu) for length in lengths)
        return failure(f"fingers of {len(lengths)} lengths ({shown} um), expected one")
    odd = [(index, finger) for index, group in enumerate(groups, 1) for finger in group.fingers
           if finger.w % unit]
    if odd:
        index, finger = odd[0]
        centre = finger.box.center()
        where = f"({um_text(centre.x, nm_per_dbu)}, {um_text(centre.y, nm_per_dbu)}) um"
        others = f" and {len(odd) - 1} more" if len(odd) > 1 else ""
        return failure(f"group {index} has a finger of W {um_text(finger.w, nm_per_dbu)} um at {where}{others}, "
                       f"not a whole number of {um_text(unit, nm_per_dbu)} um unit fingers")

    # Each pair is taken in the order of its nets' names, so the pair found and the sign of its
    # dx and dy do not depend on where the devices sit in the row.
    ordered = sorted(groups, key=lambda group: group.key)
    centroids = {id(group): group.centroid_nm() for group in groups}
    worst = None
    for position, first in enumerate(ordered):
        for second in ordered[position + 1:]:
            (x1, y1), (x2, y2) = centroids[id(first)], centroids[id(second)]
            dx, dy = x2 - x1, y2 - y1
            if worst is None or max(abs(dx), abs(dy)) > max(abs(worst[2]), abs(worst[3])):
                worst = (first, second, dx, dy)
    first, second, dx, dy = worst

    passed = abs(dx) <= LIMIT_NM and abs(dy) <= LIMIT_NM
    apart = f"dx {nm_text(dx)} nm, dy {nm_text(dy)} nm"
    if passed:
        reason = f"centroids coincide ({apart}, limit {LIMIT_NM} nm)"
    else:
        reason = f"centroids apart ({apart}, over the limit of {LIMIT_NM} nm on an axis)"
    pairs = len(groups) * (len(groups) - 1) // 2
    if pairs > 1:
        reason += (f" at the worst of {pairs} pairs, from group {groups.index(first) + 1} "
                   f"to group {groups.index(second) + 1}")
    ratio = ":".join(nm_text(group.units) for group in groups)
    reason += (f"; {len(groups)} devices of {um_text(unit, nm_per_dbu)}/{um_text(lengths[0], nm_per_dbu)} um "
               f"unit fingers, {ratio}")
    return Result(name, passed, f"{reason}; {listing}; {left_out}", groups, dummies, float(dx), float(dy),
                  (first, second))


def target_name(path, cell):
    return f"{path}:{cell}" if cell else str(path)


def check(path, cell=None):
    """Check the top cell of a GDS file (or the cell named); never raises for a bad input."""
    try:
        layout = gds.read(path)
        top = gds.top_cell(layout, cell)
    except gds.GdsError as error:
        return Result(target_name(path, cell), False, str(error))
    try:
        found = fingers(top)
    except (CheckError, tech.KitError) as error:
        return Result(top.name, False, str(error))
    return judge(top.name, found, layout.dbu)


def targets(files, cells):
    """(path, cell) for each file argument; FILE.gds:CELL names its own cell, else every --cell applies."""
    found = []
    for text in files:
        path, colon, cell = text.rpartition(":")
        if colon and cell and "/" not in cell and path.lower().endswith(".gds"):
            found.append((Path(path), cell))
        else:
            found.extend((Path(text), cell) for cell in cells or [None])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jonlay.checks.centroid",
                                     description="Common-centroid check of matched groups in GDS files.")
    parser.add_argument("files", nargs="+", metavar="FILE.gds[:CELL]",
                        help="a GDS file, judged at its top cell or at the cell named after a colon")
    parser.add_argument("--cell", action="append", metavar="NAME",
                        help="judge this cell instead of the top cell, in every file given without a cell; "
                             "may be repeated")
    arguments = parser.parse_args(argv)

    passed = True
    for path, cell in targets(arguments.files, arguments.cell):
        # a check that stops is a failure with its own line
        try:
            result = check(path, cell)
        except Exception as error:
            result = Result(target_name(path, cell), False, f"check stopped: {type(error).__name__}: {error}")
        print(result.line, flush=True)
        passed = passed and result.passed
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
