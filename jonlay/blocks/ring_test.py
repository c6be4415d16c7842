"""Guard-ring test cell: a substrate ring around one rppd strip, so that LVS has a device to match."""

from dataclasses import dataclass

import klayout.db as db

from jonlay import devices, draw, tech
from jonlay.netlist import subcircuit
from jonlay.primitives.guard_ring import guard_ring
from jonlay.primitives.resistor_array import strip_geometry

STRIP_WIDTH = 0.5
MARGIN = 1.5


@dataclass
class Block:
    cell: object
    spice: str
    ports: list


def ring_test(width, height, ring_width, name, layout=None):
    """Ring with its inner edge at (0, 0; width, height) um and one rppd strip at its centre."""
    layout = layout or tech.new_layout()
    ring = guard_ring(0.0, 0.0, width, height, width=ring_width, name=f"{name}_ring", layout=layout, labels=False)
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))

    # strip length leaves the margin between the heads' implants and the ring
    _extents, _heads, strip_box = strip_geometry(layout, STRIP_WIDTH, 1.0)
    overhang = draw.um(strip_box.height()) - 1.0
    length = tech.snap(height - 2 * MARGIN - overhang) / tech.DBU_PER_UM
    if length < tech.rule_um("rppd_minL"):
        raise ValueError(f"ring box {width:g} x {height:g} um is too small for the test strip")
    x = tech.snap((width - STRIP_WIDTH) / 2) / tech.DBU_PER_UM
    y = tech.snap((height - length) / 2) / tech.DBU_PER_UM
    placed = devices.place(cell, "rppd", "R1", ("a", "b", "vss"), x=x, y=y, w=f"{STRIP_WIDTH}u", l=f"{length}u")

    # ports: the strip's heads and the ring
    heads = sorted((polygon.bbox() for polygon in draw.merged_region(cell, "Metal1").each()
                    if polygon.bbox().width() < tech.to_dbu(width)), key=lambda box: box.bottom)
    for label, head in zip(("a", "b"), heads):
        draw.pin(cell, "Metal1", label, draw.um(head.left), draw.um(head.bottom), draw.um(head.right), draw.um(head.top))
    outer = ring.outer
    draw.pin(cell, "Metal1", "vss", outer[0], outer[1], outer[2], 0.0)

    spice = subcircuit(name, ["a", "b", "vss"], [placed.spice],
                       title=f"substrate ring {ring_width} um wide around a {width} x {height} um box, one rppd strip")
    return Block(cell, spice, ["a", "b", "vss"])
