"""Guard-ring test cells: a ring around one device, so that LVS has something to match."""

import math
from dataclasses import dataclass

import klayout.db as db

from jonlay import devices, draw, tech
from jonlay.netlist import subcircuit
from jonlay.primitives.guard_ring import WELLS, guard_ring
from jonlay.primitives.resistor_array import strip_geometry

STRIP_WIDTH = 0.5
MARGIN = 1.5
PMOS_WIDTH = 1.0
PMOS_LENGTH = 1.0


@dataclass
class Block:
    cell: object
    spice: str
    ports: list


def ring_test(width, height, ring_width, name, layout=None, well="p"):
    """Ring with its inner edge at (0, 0; width, height) um and one device at its centre: an rppd strip in a
    substrate ring (well="p", ring net vss) or a PMOS in an n-well ring (well="n", ring net vdd)."""
    if well not in WELLS:
        raise ValueError(f"well {well!r} is not known; the ring test cell takes well='p' or well='n'")
    layout = layout or tech.new_layout()
    net = "vss" if well == "p" else "vdd"
    ring = guard_ring(0.0, 0.0, width, height, width=ring_width, net=net, name=f"{name}_ring", layout=layout,
                      labels=False, well=well)
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))

    if well == "p":
        ports, line = _strip(cell, width, height)
        title = f"substrate ring {ring_width} um wide around a {width} x {height} um box, one rppd strip"
    else:
        ports, line = _pmos(cell, width, height)
        title = f"n-well ring {ring_width} um wide around a {width} x {height} um box, one PMOS"
    outer = ring.outer
    draw.pin(cell, "Metal1", net, outer[0], outer[1], outer[2], 0.0)

    spice = subcircuit(name, ports + [net], [line], title=title)
    return Block(cell, spice, ports + [net])


def _strip(cell, width, height):
    layout = cell.layout()

    # strip length leaves the margin between the heads' implants and the ring
    _extents, _heads, strip_box = strip_geometry(layout, STRIP_WIDTH, 1.0)
    overhang = draw.um(strip_box.height()) - 1.0
    length = tech.snap(height - 2 * MARGIN - overhang) / tech.DBU_PER_UM
    if length < tech.rule_um("rppd_minL"):
        raise ValueError(f"ring box {width:g} x {height:g} um is too small for the test strip")
    x = tech.snap((width - STRIP_WIDTH) / 2) / tech.DBU_PER_UM
    y = tech.snap((height - length) / 2) / tech.DBU_PER_UM
    placed = devices.place(cell, "rppd", "R1", ("a", "b", "vss"), x=x, y=y, w=f"{STRIP_WIDTH}u", l=f"{length}u")

    # ports: the strip's heads
    heads = sorted((polygon.bbox() for polygon in draw.merged_region(cell, "Metal1").each()
                    if polygon.bbox().width() < tech.to_dbu(width)), key=lambda box: box.bottom)
    for label, head in zip(("a", "b"), heads):
        draw.pin(cell, "Metal1", label, draw.um(head.left), draw.um(head.bottom), draw.um(head.right), draw.um(head.top))
    return ["a", "b"], placed.spice


def _pmos(cell, width, height):
    layout = cell.layout()
    placed = devices.place(cell, "pmos", "M1", ("d", "g", "s", "vdd"), w=f"{PMOS_WIDTH}u", l=f"{PMOS_LENGTH}u")
    variant = layout.cell(placed.instance.cell_index)

    # diffusion centred in the box
    diffusion = draw.merged_region(variant, "Activ").bbox()
    x = tech.snap((width - draw.um(diffusion.width())) / 2 - draw.um(diffusion.left))
    y = tech.snap((height - draw.um(diffusion.height())) / 2 - draw.um(diffusion.bottom))
    placed.instance.trans = db.Trans(x, y)

    def region(name):
        return draw.merged_region(variant, name).moved(x, y)

    # gate contact above the channel, clear of the diffusion by Cnt_e
    gate = region("GatPoly").bbox()
    active_top = draw.um(region("Activ").bbox().top)
    size = tech.rule("Cnt_a")
    poly = tech.rule("Cnt_d")
    step = tech.grid_um()
    centre = tech.snap(draw.um(gate.center().x)) / tech.DBU_PER_UM
    bottom = max(draw.um(gate.top) + poly, active_top + tech.rule("Cnt_e"))
    bottom = math.ceil(round(bottom / step, 6)) * step
    gate_poly = (centre - size / 2 - poly, draw.um(gate.top) - poly, centre + size / 2 + poly, bottom + size + poly)
    contact = (centre - size / 2, bottom, centre + size / 2, bottom + size)

    # the pad's Metal1 is an end cap on every side and long enough for the area rule
    cap = tech.rule("M1_c1")
    pad_width = size + 2 * cap
    pad_height = max(pad_width, math.ceil(round(tech.rule("M1_d") / pad_width / step, 6)) * step)
    gate_pad = (centre - pad_width / 2, bottom - cap, centre + pad_width / 2, bottom - cap + pad_height)
    gate_poly, contact, gate_pad = ([round(value, 6) for value in shape] for shape in (gate_poly, contact, gate_pad))

    device = (region("NWell") + region("pSD")).bbox() + db.Box(*(tech.to_dbu(value) for value in gate_pad))
    room = tech.to_dbu(MARGIN)
    if min(device.left, device.bottom) < room or device.right > tech.to_dbu(width) - room \
            or device.top > tech.to_dbu(height) - room:
        raise ValueError(f"ring box {width:g} x {height:g} um is too small for the test PMOS")
    draw.box(cell, "GatPoly", *gate_poly)
    draw.box(cell, "Cont", *contact)

    # ports: source and drain strips, then the gate pad
    strips = sorted((polygon.bbox() for polygon in region("Metal1").each()), key=lambda box: box.left)
    if len(strips) != 2:
        raise ValueError(f"the pmos PCell drew {len(strips)} Metal1 strips, where the test cell expects 2")
    for label, strip in zip(("s", "d"), strips):
        draw.pin(cell, "Metal1", label, draw.um(strip.left), draw.um(strip.bottom), draw.um(strip.right),
                 draw.um(strip.top))
    draw.pin(cell, "Metal1", "g", *gate_pad)
    return ["d", "g", "s"], placed.spice
