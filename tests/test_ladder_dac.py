"""The ladder_dac layout: devices, the dac exit, its rings and the channel under the taps."""

from collections import Counter

import klayout.db as db
import pytest
from conftest import pcells

from jonlay import draw, tech
from jonlay.blocks import ladder_dac as block
from jonlay.blocks.gatebias import LADDER_DAC_PORTS
from jonlay.build import write
from jonlay.checks import rings
from jonlay.primitives import mosrow, router
from jonlay.primitives.resistor_array import resistor_array


@pytest.fixture(scope="module")
def drawn():
    layout = tech.new_layout()
    return block.ladder_dac(layout=layout)


def text_box(cell, metal, text):
    index = draw.layer_index(cell.layout(), metal, "text")
    points = [shape.text.trans.disp for shape in cell.shapes(index).each()
              if shape.is_text() and shape.text_string == text]
    assert len(points) == 1, f"{text} labelled {len(points)} times on {metal}"
    return points[0]


def test_devices_of_the_schematic(drawn):
    # 16 units and two dummies, 30 tree switches and four inverters
    assert pcells(drawn.cell) == Counter({"rppd": 18, "nmos": 34, "pmos": 4})
    assert drawn.ports == LADDER_DAC_PORTS
    assert ".subckt ladder_dac vss vdd vref d0 d1 d2 d3 dac" in drawn.spice


def test_dac_leaves_right_with_no_other_wire_beside_it(drawn):
    cell = drawn.cell
    point = text_box(cell, "Metal2", "dac")
    assert draw.um(point.x) > draw.um(cell.bbox().right) - block.PIN_LENGTH
    metal2 = db.Region(cell.begin_shapes_rec(draw.layer_index(cell.layout(), "Metal2"))).merged()
    wire = metal2.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    assert wire.count() == 1
    span = wire.bbox()
    assert draw.um(span.width()) > 4.0

    # within 2 um of the wire, no other Metal2 or Metal3 runs along it for more than 1 um; the tree nodes'
    # branches cross the band, 0.29 um wide
    band = db.Region(span.enlarged(0, tech.to_dbu(2.0)))
    metal3 = db.Region(cell.begin_shapes_rec(draw.layer_index(cell.layout(), "Metal3"))).merged()
    beside = []
    for polygon in ((metal2 - wire) & band).each():
        beside.append(polygon.bbox())
    for polygon in (metal3 & band).each():
        beside.append(polygon.bbox())
    alongside = [box for box in beside if min(box.right, span.right) - max(box.left, span.left) > tech.to_dbu(1.0)]
    assert not alongside, f"wires along dac: {alongside}"


def test_code_inputs_and_supplies_labelled(drawn):
    for bit in range(4):
        text_box(drawn.cell, "Metal2", f"d{bit}")
    for supply in ("vss", "vdd"):
        text_box(drawn.cell, "Metal1", supply)
    text_box(drawn.cell, "Metal2", "vref")


def test_rings_closed(tmp_path):
    write("ladder_dac", lambda layout: block.ladder_dac(layout=layout), tmp_path)
    result = rings.check(tmp_path / "gds" / "ladder_dac.gds")
    assert result.passed, result.reason
    assert "1 ptap, 1 ntap" in result.reason


def test_channels_as_drawn(drawn):
    assert drawn.tracks == {"level 4": 2, "level 3": 3, "level 2": 3, "level 1": 3, "taps": 6}
    assert drawn.area == pytest.approx(23.9 * 157.99, rel=1e-3)


def test_ladder_offset_takes_the_fewest_tracks():
    layout = tech.new_layout()
    array = resistor_array(16, 0.5, 122.8, 0.86, tap_reach=block.TAP_REACH, layout=layout, labels=False)
    uppers = [("vss" if index == 0 else f"t{index}", round(1.02 * index, 3), "Metal1") for index in range(16)]
    chosen = block._array_offset(array, uppers)
    best = router.plan(-1e3, 1e3, block._tap_pins(array, chosen), uppers).count
    for shift in (-1.0, -0.5, 0.5, 1.0):
        try:
            other = router.plan(-1e3, 1e3, block._tap_pins(array, round(chosen + shift, 3)), uppers).count
        except router.RouteError:
            continue
        assert best <= other


def test_builds_with_the_activ_gap_cut(monkeypatch):
    # the spacing_cut fault narrows every row's Activ gap; the cell must still build so that drc judges it
    cut = tech.rule("Act_b") - 0.05
    monkeypatch.setattr(mosrow, "spacing", lambda: cut)
    result = block.ladder_dac(layout=tech.new_layout())
    assert pcells(result.cell)["nmos"] == 34


def test_sizes_of_other_kinds_refused(tmp_path):
    sizes = tmp_path / "sizes.toml"
    text = block.buffer_block.SIZES.read_text()
    sizes.write_text(text.replace('[device.tree]\nkind = "nmos"', '[device.tree]\nkind = "pmos"'))
    with pytest.raises(ValueError, match="single-finger NMOS"):
        block.ladder_dac(layout=tech.new_layout(), sizes=sizes)
