"""Schematics of the ladder DAC and of the whole gate-bias generator, from the sources that draw them."""

from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

from jonlay import tech
from jonlay.blocks import buffer as buffer_block
from jonlay.blocks.ladder import UNITS, ladder
from jonlay.netlist import render, unique_subcircuits

PORTS = ["vdd", "vss", "vref", "d0", "d1", "d2", "d3", "ib0", "ib1", "en", "out"]
LADDER_DAC_PORTS = ["vss", "vdd", "vref", "d0", "d1", "d2", "d3", "dac"]
BITS = 4


@dataclass(frozen=True)
class Switch:
    name: str
    upper: str
    gate: str
    lower: str


def tree():
    """The 30 switches from the 16 taps (t0 is vss) down to dac, leaf level first."""
    switches = []
    nodes = ["vss"] + [f"t{tap}" for tap in range(1, UNITS)]
    for level in range(BITS):
        below = ["dac"] if level == BITS - 1 else [f"n{level + 1}_{index}" for index in range(len(nodes) // 2)]
        for index, node in enumerate(nodes):
            odd = index % 2
            gate = f"d{level}" if odd else f"d{level}b"
            switches.append(Switch(f"s{level + 1}_{index}", node, gate, below[index // 2]))
        nodes = below
    return switches


def ladder_dac(path=buffer_block.SIZES):
    sizes = buffer_block.read_sizes(path)
    sized = buffer_block.sized_devices(sizes, path, ("tree", "logic_n", "logic_p"))
    layout = tech.new_layout()
    drawn = ladder(layout=layout)
    body = render("ladder_dac.sp.j2", d=SimpleNamespace(**sized), mos=buffer_block.mos, tree=tree(),
                  ladder=drawn.cell.name, ladder_ports=drawn.ports,
                  source=Path(path).name)
    return buffer_block.Schematic(unique_subcircuits([drawn.spice, body]), list(LADDER_DAC_PORTS))


def gatebias(path=buffer_block.SIZES):
    parts = [ladder_dac(path).spice, buffer_block.buffer(path).spice, render("gatebias.sp.j2", ports=PORTS)]
    return buffer_block.Schematic(unique_subcircuits(parts), list(PORTS))
