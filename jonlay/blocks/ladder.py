"""The 16-unit rppd ladder of the gate-bias DAC, inside a substrate guard ring tied to vss."""

from dataclasses import dataclass

import klayout.db as db

from jonlay import draw, tech
from jonlay.netlist import subcircuit, unique_subcircuits
from jonlay.primitives.guard_ring import guard_ring
from jonlay.primitives.resistor_array import RAIL_WIDTH, resistor_array

UNITS = 16
# 260 ohm/sq over the model's 0.512 um effective width plus two 70 ohm heads: 62.5 kohm at tt
UNIT_WIDTH = 0.5
UNIT_LENGTH = 122.8
# the pitch at which neighbouring strips' pSD, SalBlock and EXTBlock merge into one field
UNIT_PITCH = 0.86
RING_WIDTH = 0.6
RING_CLEARANCE = 1.5
PIN_LENGTH = 1.0


@dataclass
class Block:
    cell: object
    spice: str
    ports: list


def ports():
    return ["vss", "vref"] + [f"t{tap}" for tap in range(1, UNITS)]


def ladder(name="ladder", layout=None):
    layout = layout or tech.new_layout()
    reach = RING_CLEARANCE + RING_WIDTH + PIN_LENGTH + tech.rule("M1_b")
    array = resistor_array(UNITS, UNIT_WIDTH, UNIT_LENGTH, UNIT_PITCH, tap_reach=reach, layout=layout,
                           name=f"{name}_array", labels=False)

    # ring around the strips and their vss rails, with the taps passing over it on Metal2
    core = array.cell.bbox()
    top_end = max(y for _x, y in array.tap_ends.values())
    bottom_end = min(y for _x, y in array.tap_ends.values())
    inner = (draw.um(core.left) - RING_CLEARANCE, bottom_end + PIN_LENGTH + tech.rule("M1_b") + RING_WIDTH,
             draw.um(core.right) + RING_CLEARANCE, top_end - PIN_LENGTH - tech.rule("M1_b") - RING_WIDTH)
    inner = tuple(tech.snap(value) / tech.DBU_PER_UM for value in inner)
    ring = guard_ring(*inner, width=RING_WIDTH, layout=layout, name=f"{name}_ring", labels=False)

    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(array.cell.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))

    # vss rails of the array to the ring's sides, at the height of the vss bar
    bar_left, y1, bar_right, y2 = array.vss_bar
    draw.box(cell, "Metal1", inner[0], y1, bar_left + RAIL_WIDTH, y2)
    draw.box(cell, "Metal1", bar_right - RAIL_WIDTH, y1, inner[2], y2)

    # t0 joins the ring where its stub crosses the ring's bottom side
    x0, _y0 = array.tap_ends["t0"]
    draw.via1(cell, x0, inner[1] - RING_WIDTH / 2)

    # ports in the top cell
    half = 0.15
    names = {f"t{tap}": f"t{tap}" for tap in range(1, UNITS)}
    names[f"t{UNITS}"] = "vref"
    for tap, label in names.items():
        x, y = array.tap_ends[tap]
        if y > 0:
            draw.pin(cell, "Metal2", label, x - half, y - PIN_LENGTH, x + half, y)
        else:
            draw.pin(cell, "Metal2", label, x - half, y, x + half, y + PIN_LENGTH)
    outer = ring.outer
    draw.pin(cell, "Metal1", "vss", outer[0], outer[1], outer[2], inner[1])

    instances = [f"Xarray vss {' '.join(f't{tap}' for tap in range(1, UNITS))} vref vss {array.cell.name}"]
    body = subcircuit(name, ports(), [], instances,
                      title=f"{UNITS}-unit rppd ladder, {UNIT_WIDTH} x {UNIT_LENGTH} um units at {UNIT_PITCH} um pitch")
    spice = unique_subcircuits([array.spice, body])
    return Block(cell, spice, ports())
