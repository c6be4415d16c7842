import re

import klayout.db as db
import pytest

from jonlay import draw, tech
from jonlay.primitives.resistor_array import resistor_array


def rppd_instances(cell):
    layout = cell.layout()
    return [instance for instance in cell.each_inst()
            if layout.cell(instance.cell_index).is_pcell_variant()
            and layout.cell(instance.cell_index).pcell_declaration().name() == "rppd"]


def labels(cell, metal):
    index = draw.layer_index(cell.layout(), metal, "text")
    return {shape.text_string: shape.text for shape in cell.shapes(index).each() if shape.is_text()}


def device_lines(spice):
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("units", [1, 4, 5, 16])
def test_netlist_matches_drawn_strips_and_taps(layout, units):
    array = resistor_array(units, 0.5, 4.0, 0.86, layout=layout)
    header = re.search(r"^\.subckt (\S+) (.*)$", array.spice, re.M)
    assert header.group(1) == array.cell.name
    assert header.group(2).split() == [f"t{tap}" for tap in range(units + 1)] + ["vss"]

    lines = device_lines(array.spice)
    assert len(lines) == len(rppd_instances(array.cell)) == units + 2
    dummies = [line for line in lines if line[1:4] == ["vss", "vss", "vss"]]
    assert len(dummies) == 2
    chain = sorted((line for line in lines if line not in dummies), key=lambda line: int(line[0][2:]))
    for unit, line in enumerate(chain):
        assert sorted(line[1:3]) == sorted([f"t{unit}", f"t{unit + 1}"])
        assert line[3:] == ["vss", "rppd", "w=0.5u", "l=4u", "b=0", "m=1"]

    tap_labels = labels(array.cell, "Metal2")
    assert sorted(tap_labels) == sorted(f"t{tap}" for tap in range(units + 1))
    assert set(labels(array.cell, "Metal1")) == {"vss"}


def test_strips_sit_at_one_pitch(layout):
    array = resistor_array(6, 1.0, 5.0, 1.36, layout=layout)
    xs = sorted(instance.trans.disp.x for instance in rppd_instances(array.cell))
    assert {right - left for left, right in zip(xs, xs[1:])} == {1360}


def test_one_via_per_tap(layout):
    units = 5
    array = resistor_array(units, 0.5, 4.0, 0.86, layout=layout)
    vias = db.Region(array.cell.begin_shapes_rec(draw.layer_index(layout, "Via1"))).merged()
    assert vias.count() == units + 1


@pytest.mark.parametrize("width, pitch", [(0.5, 0.63), (0.5, 0.87), (0.5, 1.315), (2.0, 2.815)])
def test_pitch_in_a_forbidden_window(layout, width, pitch):
    with pytest.raises(ValueError, match="pitch"):
        resistor_array(2, width, 4.0, pitch, layout=layout)


@pytest.mark.parametrize("width, pitch", [(0.5, 0.86), (0.5, 1.32), (2.0, 2.82)])
def test_pitch_at_the_edge_of_a_window(layout, width, pitch):
    resistor_array(2, width, 4.0, pitch, layout=layout)


@pytest.mark.parametrize("arguments", [
    (0, 0.5, 4.0, 0.86), (2.5, 0.5, 4.0, 0.86), ("4", 0.5, 4.0, 0.86),
    (2, 0.45, 4.0, 0.86), (2, 0.5, 0.0, 0.86), (2, 0.5, 4.0, -1.0), (2, 0.5, 4.0, 0.8625),
])
def test_garbled_or_undrawable_arguments(layout, arguments):
    with pytest.raises(ValueError):
        resistor_array(*arguments, layout=layout)
