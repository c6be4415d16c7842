"""Ports follow the kit's label convention: the text on the metal's text purpose over a pin-purpose shape."""

import re

import klayout.db as db
import pytest

from jonlay import draw, tech
from jonlay.build import write
from jonlay.cells import catalogue

METALS = ("Metal1", "Metal2", "Metal3", "Metal4")


def read_ports(gds, spice, name):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    header = re.search(rf"^\.subckt {name} (.*)$", spice.read_text(), re.M)
    return layout, cell, header.group(1).split()


@pytest.mark.parametrize("name", list(catalogue()))
def test_each_port_text_sits_on_the_text_purpose_over_a_pin_shape(name, tmp_path):
    write(name, catalogue()[name], tmp_path)
    layout, cell, ports = read_ports(tmp_path / "gds" / f"{name}.gds", tmp_path / "spice" / f"{name}.spice", name)
    found = {}
    for metal in METALS:
        text_layer = layout.find_layer(*tech.layer(metal, "text"))
        pin_layer = layout.find_layer(*tech.layer(metal, "pin"))
        if pin_layer is not None:
            assert not any(shape.is_text() for shape in cell.shapes(pin_layer).each()), f"{metal} pin purpose has text"
        if text_layer is None:
            continue
        pins = db.Region(cell.shapes(pin_layer)) if pin_layer is not None else db.Region()
        for shape in cell.shapes(text_layer).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            assert pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1, \
                f"{shape.text_string} on {metal} has no pin shape under it"
            found[shape.text_string] = metal
    assert sorted(found) == sorted(ports)


def test_label_left_out_draws_metal_only():
    layout = tech.new_layout()
    cell = layout.create_cell("probe")
    draw.pin(cell, "Metal2", "x", 0.0, 0.0, 1.0, 0.3, label=False)
    assert cell.shapes(draw.layer_index(layout, "Metal2")).size() == 1
    for purpose in ("pin", "text"):
        assert cell.shapes(draw.layer_index(layout, "Metal2", purpose)).size() == 0
