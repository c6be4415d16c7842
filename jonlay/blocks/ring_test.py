"""Guard-ring test cells: a ring around one device, so that LVS has something to match."""

import math
from dataclasses import dataclass

import klayout.db as db

from jonlay import devices, draw, tech
from jonlay.netlist import subcircuit
from jonlay.primitives import mosrow
from jonlay.primitives.guard_ring import WELLS, farthest, guard_ring, reach
from jonlay.primitives.resistor_array import strip_geometry

STRIP_WIDTH = 0.5
MARGIN = 1.5
MOS_WIDTH = 1.0
MOS_LENGTH = 1.0
# devices that each ring takes, its default first
DEVICES = {"p": ("rppd", "nmos"), "n": ("pmos",)}
# the gate's Metal1 stub below the diffusion, long enough for the Metal1 area rule
GATE_STUB = 1.0


@dataclass
class Block:
    cell: object
    spice: str
    ports: list
    ring: object = None


def ring_test(width, height, ring_width, name, layout=None, well="p", device=None):
    """Ring with its inner edge at (0, 0; width, height) um and one device at its centre: an rppd strip or an
    NMOS in a substrate ring (well="p", ring net vss), or a PMOS in an n-well ring (well="n", ring net vdd).
    Where the device's diffusion would lie past the kit's latch-up distance from the ring, one tie strip
    crosses the box beside it, along the box's shorter side."""
    if well not in WELLS:
        raise ValueError(f"well {well!r} is not known; the ring test cell takes well='p' or well='n'")
    for label, value in (("width", width), ("height", height), ("ring_width", ring_width)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"ring test cell: {label} = {value!r} is not a length in um")
    device = device or DEVICES[well][0]
    if device not in DEVICES[well]:
        raise ValueError(f"device {device!r} does not go in a {well} ring; it takes {' or '.join(DEVICES[well])}")
    layout = layout or tech.new_layout()
    net = "vss" if well == "p" else "vdd"
    cell = layout.create_cell(name)

    if device == "rppd":
        ports, line = _strip(cell, width, height)
        diffusion = None
        title = f"substrate ring {ring_width} um wide around a {width} x {height} um box, one rppd strip"
    else:
        ports, line, diffusion = _mos(cell, device, net, width, height)
        kind = "substrate" if well == "p" else "n-well"
        title = f"{kind} ring {ring_width} um wide around a {width} x {height} um box, one {device.upper()}"

    # a tie strip beside the device when the ring alone is too far
    rows, columns = [], []
    inner = (0.0, 0.0, width, height)
    if diffusion and farthest(inner, diffusion, ring_width) > reach(well):
        drawn = cell.bbox()
        if height <= width:
            columns.append(mosrow.snap(draw.um(drawn.left) - MARGIN - ring_width / 2))
        else:
            rows.append(mosrow.snap(draw.um(drawn.bottom) - MARGIN - ring_width / 2))

    ring = guard_ring(*inner, width=ring_width, net=net, name=f"{name}_ring", layout=layout, labels=False,
                      well=well, rows=rows, columns=columns, guarded=[diffusion] if diffusion else [])
    cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    outer = ring.outer
    draw.pin(cell, "Metal1", net, outer[0], outer[1], outer[2], 0.0)

    spice = subcircuit(name, ports + [net], [line], title=title)
    return Block(cell, spice, ports + [net], ring)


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


def _mos(cell, kind, bulk, width, height):
    # diffusion centred in the box, the gate contact and its Metal1 stub below it
    part = mosrow.shape(cell.layout(), kind, MOS_WIDTH, MOS_LENGTH)
    x = mosrow.snap((width - (part.activ[2] - part.activ[0])) / 2)
    y = mosrow.snap((height - (part.activ[3] - part.activ[1])) / 2)
    (finger,) = mosrow.place_row(cell, [("M1", kind, MOS_WIDTH, MOS_LENGTH, ("d", "g", "s"), bulk)], x, y)
    gate_bottom = mosrow.snap(y - GATE_STUB)
    mosrow.gate_to(cell, finger, gate_bottom)

    well = tech.to_dbu(tech.rule("NW_c"))
    device = db.Box(*(tech.to_dbu(value) for value in (finger.left, finger.y, finger.right, finger.top)))
    device = device.enlarged(well, well) + db.Point(tech.to_dbu(finger.gate_centre), tech.to_dbu(gate_bottom))
    room = tech.to_dbu(MARGIN)
    if min(device.left, device.bottom) < room or device.right > tech.to_dbu(width) - room \
            or device.top > tech.to_dbu(height) - room:
        raise ValueError(f"ring box {width:g} x {height:g} um is too small for the test {kind.upper()}")

    # ports: source and drain strips, then the gate stub
    for label, side in (("d", 0), ("s", 1)):
        draw.pin(cell, "Metal1", label, *finger.strip(side))
    half = tech.rule("Cnt_a") / 2
    centre = finger.gate_centre
    draw.pin(cell, "Metal1", "g", centre - half, gate_bottom, centre + half, gate_bottom + GATE_STUB / 2)
    return ["d", "g", "s"], finger.spice, finger.activ_box
