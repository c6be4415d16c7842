"""MIM test cell: one cmim with both plates brought down to Metal3 pins."""

from dataclasses import dataclass

from jonlay import draw
from jonlay.netlist import subcircuit
from jonlay.primitives import router
from jonlay.primitives.capacitor import mim

# Metal3 from each landing down to its pin
DROP = 5.0
PIN_LENGTH = 0.6


@dataclass
class Block:
    cell: object
    spice: str
    ports: list


def mim_name(w, l):
    return f"mim_w{w:g}_l{l:g}".replace(".", "p")


def mim_test(w, l, name=None, layout=None):
    from jonlay import tech

    layout = layout or tech.new_layout()
    name = name or mim_name(w, l)
    cell = layout.create_cell(name)
    placed = mim(cell, "c", "top", "bottom", w, l, 0.0, 0.0)
    half = router.width() / 2
    for net, (x, y) in (("top", placed.top), ("bottom", placed.bottom)):
        draw.box(cell, "Metal3", x - half, y - DROP, x + half, y + half)
        draw.pin(cell, "Metal3", net, x - half, y - DROP, x + half, y - DROP + PIN_LENGTH)
    spice = subcircuit(name, ["top", "bottom"], [placed.spice], title=f"cmim {w} x {l} um with its plates on Metal3")
    return Block(cell, spice, ["top", "bottom"])
