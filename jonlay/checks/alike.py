"""Whether two nets of a cell are routed alike: the same metals, the same number of vias on each via layer, and
metal areas within a tenth of each other on every layer, read from the GDS."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from jonlay import tech
from jonlay.checks import gds

LIMIT = 0.10
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")
STACK = (("Metal1", "Via1"), ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3"), ("Metal3", "Via3"),
         ("Via3", "Metal4"), ("Metal4", "Via4"), ("Via4", "Metal5"))


class CheckError(Exception):
    pass


@dataclass
class Wiring:
    """One net's metal area by layer (um2) and via count by layer."""
    name: str
    areas: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)

    def describe(self):
        metals = ", ".join(f"{layer} {area:.2f} um2" for layer, area in self.areas.items())
        cuts = ", ".join(f"{count} {layer}" for layer, count in self.vias.items())
        return f"{self.name}: {metals or 'no metal'}; {cuts or 'no vias'}"


@dataclass
class Result:
    name: str
    passed: bool
    reason: str
    wiring: list = field(default_factory=list)

    @property
    def line(self):
        verdict = "passed" if self.passed else "failed"
        return f"{self.name}: routed-alike check {verdict}: {self.reason}"


def _region(cell, name):
    index = cell.layout().find_layer(*tech.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def wiring(cell, probes):
    """Wiring of each probed net; probes maps a name to (metal, x, y) in um on that net's metal."""
    netlist = db.LayoutToNetlist(cell.name, cell.layout().dbu)
    regions = {name: _region(cell, name) for name in METALS + VIAS}
    for name, region in regions.items():
        netlist.register(region, name)
        netlist.connect(region)
    for lower, upper in STACK:
        netlist.connect(regions[lower], regions[upper])
    netlist.extract_netlist()

    found = []
    seen = {}
    for name, probe in probes.items():
        try:
            metal, x, y = probe
            point = db.Point(tech.to_dbu(float(x)), tech.to_dbu(float(y)))
        except (TypeError, ValueError):
            raise CheckError(f"probe of {name} is {probe!r}, not (metal, x, y)") from None
        if metal not in METALS:
            raise CheckError(f"probe of {name} is on {metal!r}, not one of {', '.join(METALS)}")
        net = netlist.probe_net(regions[metal], point)
        if net is None:
            raise CheckError(f"probe of {name} at ({x}, {y}) um finds no {metal}")
        if net.cluster_id in seen:
            raise CheckError(f"probes of {seen[net.cluster_id]} and {name} find the same net")
        seen[net.cluster_id] = name
        measured = Wiring(name)
        for layer in METALS + VIAS:
            shapes = netlist.shapes_of_net(net, regions[layer], True)
            merged = shapes.merged()
            if merged.is_empty():
                continue
            if layer in METALS:
                measured.areas[layer] = merged.area() * cell.layout().dbu ** 2
            else:
                measured.vias[layer] = merged.count()
        found.append(measured)
    return found


def compare(first, second, limit=LIMIT):
    """Passed and a reason: the same metals and via counts, and every metal's areas within limit of the larger."""
    if set(first.areas) != set(second.areas):
        return False, (f"{first.name} runs on {', '.join(first.areas) or 'no metal'} and {second.name} on "
                       f"{', '.join(second.areas) or 'no metal'}")
    if first.vias != second.vias:
        return False, f"via counts differ ({first.describe()}; {second.describe()})"
    worst = None
    for layer in first.areas:
        a, b = first.areas[layer], second.areas[layer]
        apart = abs(a - b) / max(a, b)
        if worst is None or apart > worst[0]:
            worst = (apart, layer)
    apart, layer = worst
    text = f"{layer} areas {apart:.1%} apart at most, limit {limit:.0%} ({first.describe()}; {second.describe()})"
    return apart <= limit, text


def check(path, probes, cell=None):
    """Compare the two probed nets of a GDS's top cell (or the cell named); never raises for a bad input."""
    name = str(path)
    if len(probes) != 2:
        return Result(name, False, f"{len(probes)} nets probed, expected 2")
    try:
        layout = gds.read(path)
        top = gds.top_cell(layout, cell)
        name = top.name
        found = wiring(top, probes)
    except (gds.GdsError, CheckError, tech.KitError) as error:
        return Result(name, False, str(error))
    passed, reason = compare(*found)
    return Result(name, passed, reason, found)


def _probe(text):
    try:
        net, rest = text.split("=", 1)
        metal, x, y = rest.split(",")
        return net, (metal, float(x), float(y))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not NET=METAL,X,Y") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jonlay.checks.alike",
                                     description="Whether two nets of a cell are routed alike.")
    parser.add_argument("file", type=Path, metavar="FILE.gds")
    parser.add_argument("--net", type=_probe, action="append", required=True, metavar="NET=METAL,X,Y")
    parser.add_argument("--cell", help="check this cell instead of the top cell")
    arguments = parser.parse_args(argv)
    try:
        result = check(arguments.file, dict(arguments.net), arguments.cell)
    except Exception as error:
        result = Result(str(arguments.file), False, f"check stopped: {type(error).__name__}: {error}")
    print(result.line, flush=True)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
