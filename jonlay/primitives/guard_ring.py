"""Guard ring around a box, contacted to Metal1 all round: ptap on the substrate or ntap in an n-well."""

import math
from dataclasses import dataclass

from jonlay import devices, draw, tech
from jonlay.netlist import subcircuit


@dataclass
class Ring:
    cell: object
    spice: str
    ports: list
    inner: tuple
    outer: tuple
    width: float
    well: str = "p"
    well_box: tuple | None = None
    # the layout that holds the cell, kept alive with it
    layout: object = None


WELLS = ("p", "n")


def minimum_width():
    """Narrowest Activ ring that holds one row of contacts."""
    return tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")


def _contact_centres(start, end):
    """Contact centres from start to end inclusive, evenly spread, no closer than the contact pitch."""
    pitch = tech.rule("Cnt_a") + tech.rule("Cnt_b")
    span = end - start
    # one grid step of margin, because each centre is rounded to the grid
    gaps = max(int(math.floor(span / (pitch + tech.grid_um()))), 0)
    if gaps == 0:
        return [tech.snap((start + end) / 2) / tech.DBU_PER_UM]
    step = span / gaps
    return [tech.snap(start + index * step) / tech.DBU_PER_UM for index in range(gaps + 1)]


def guard_ring(x1, y1, x2, y2, width=0.5, net="vss", name=None, layout=None, labels=True, well="p"):
    """Draw a ring whose inner edge is the box (x1, y1; x2, y2) in um. Port: net.

    well="p" draws a ptap ring on the substrate. well="n" draws an ntap ring and one NWell box over the ring
    and the whole box, so that PMOS devices placed inside share the ring's well."""
    if well not in WELLS:
        raise ValueError(f"well {well!r} is not known; a guard ring is drawn with well='p' (ptap on the substrate) "
                         f"or well='n' (ntap in an n-well)")
    for label, value in (("x1", x1), ("y1", y1), ("x2", x2), ("y2", y2), ("width", width)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ValueError(f"{label} = {value!r} is not a length in um")
        devices.on_grid("ring", label, value)
    # the contact row sits on the centre line, which must also lie on the grid
    devices.on_grid("ring", "width", width, 2 * tech.grid_um())
    if width < minimum_width() - 1e-9:
        raise ValueError(f"ring width {width:g} um is under {minimum_width():g} um, the narrowest that holds a contact")
    # the hole must hold the Metal1 space and leave room for what it guards
    if x2 - x1 < tech.rule("M1_b") or y2 - y1 < tech.rule("M1_b"):
        raise ValueError(f"guarded box {x2 - x1:g} x {y2 - y1:g} um is too small for a ring")

    layout = layout or tech.new_layout()
    name = name or f"guard_ring_{well}_{devices.um_text(x2 - x1)}x{devices.um_text(y2 - y1)}_w{devices.um_text(width)}"
    cell = layout.create_cell(name.replace(".", "p"))
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)

    def ring(layer, grow, purpose="drawing"):
        left, bottom, right, top = outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow
        inner_left, inner_bottom, inner_right, inner_top = x1 + grow, y1 + grow, x2 - grow, y2 - grow
        draw.box(cell, layer, left, bottom, right, inner_bottom, purpose)
        draw.box(cell, layer, left, inner_top, right, top, purpose)
        draw.box(cell, layer, left, inner_bottom, inner_left, inner_top, purpose)
        draw.box(cell, layer, inner_right, inner_bottom, right, inner_top, purpose)

    # diffusion, implant and metal
    ring("Activ", 0.0)
    if well == "p":
        ring("pSD", tech.rule("pSD_c1"))
    ring("Metal1", 0.0)

    # contacts on the ring's centre line, corners included
    half = tech.rule("Cnt_a") / 2
    middle = width / 2
    left, bottom, right, top = x1 - middle, y1 - middle, x2 + middle, y2 + middle
    centres = set()
    for x in _contact_centres(left, right):
        centres.add((x, bottom))
        centres.add((x, top))
    pitch = tech.rule("Cnt_a") + tech.rule("Cnt_b")
    for y in _contact_centres(bottom + pitch, top - pitch):
        centres.add((left, y))
        centres.add((right, y))
    for x, y in sorted(centres):
        x = tech.snap(x) / tech.DBU_PER_UM
        y = tech.snap(y) / tech.DBU_PER_UM
        draw.box(cell, "Cont", x - half, y - half, x + half, y + half)

    # We draw no nBuLay, unlike the kit's ntap1, which fails NBL.a under 1 um. The deck then derives its
    # buried layer from this solid NWell box alone, so rings narrower than 1 um pass NBL.a too.
    well_box = None
    if well == "n":
        grow = tech.rule("NW_e")
        well_box = tuple(tech.to_dbu(value) / tech.DBU_PER_UM
                         for value in (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow))
        draw.box(cell, "NWell", *well_box)

    draw.pin(cell, "Metal1", net, outer[0], outer[1], outer[2], y1, labels)
    kind = "substrate guard ring" if well == "p" else "n-well guard ring"
    spice = subcircuit(cell.name, [net], [], title=f"{kind}, {width} um wide")
    return Ring(cell, spice, [net], (x1, y1, x2, y2), outer, width, well, well_box, layout)
