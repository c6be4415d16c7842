import re

import pytest

from jonlay import devices, draw
from jonlay.primitives import pair as pair_module
from jonlay.primitives.pair import pair, rows


@pytest.mark.parametrize("pattern, fingers, expected", [
    ("abba", 2, ("ABBA",)),
    ("abba", 4, ("ABBAABBA",)),
    ("ab_ba", 2, ("AB", "BA")),
    ("ab_ba", 4, ("ABAB", "BABA")),
    ("abba_baab", 4, ("ABBA", "BAAB")),
    ("abba_baab", 8, ("ABBAABBA", "BAABBAAB")),
])
def test_rows_of_each_pattern(pattern, fingers, expected):
    assert rows(pattern, fingers) == expected


@pytest.mark.parametrize("pattern", pair_module.PATTERNS)
@pytest.mark.parametrize("fingers", [4, 8, 16])
def test_every_pattern_is_common_centroid_on_its_grid(pattern, fingers):
    letters = rows(pattern, fingers)
    for letter in "AB":
        places = [(column, row) for row, text in enumerate(letters) for column, found in enumerate(text)
                  if found == letter]
        assert len(places) == fingers
        centre = (sum(x for x, _y in places) / fingers, sum(y for _x, y in places) / fingers)
        assert centre == ((len(letters[0]) - 1) / 2, (len(letters) - 1) / 2)


@pytest.mark.parametrize("pattern, fingers", [
    ("abba", 3), ("ab_ba", 1), ("abba", 0), ("abba", 34), ("abba_baab", 2), ("abba_baab", 6),
    ("abba", 2.0), ("abba", True), ("abba", "2"), ("aabb", 2),
])
def test_refuses_a_pattern_or_count_that_cannot_be_drawn(layout, pattern, fingers):
    before = layout.cells()
    with pytest.raises(ValueError):
        pair("nmos", 1.0, 0.5, fingers, pattern, layout=layout)
    assert layout.cells() == before


@pytest.mark.parametrize("kind, w, l", [
    ("nmos", 0.1, 0.5), ("nmos", 1.0, 0.12), ("pmos", 1.0, 10.5), ("pmos", 10.5, 1.0), ("nmos", 0.155, 0.5),
    ("nokit", 1.0, 0.5),
])
def test_refuses_a_size_or_kind_that_cannot_be_drawn(layout, kind, w, l):
    before = layout.cells()
    with pytest.raises(ValueError):
        pair(kind, w, l, 2, "abba", layout=layout)
    assert layout.cells() == before


def spice_devices(spice):
    found = []
    for line in spice.splitlines():
        if line.startswith("X"):
            name, drain, gate, source, bulk, model, *params = line.split()
            found.append((name, {drain, source}, gate, bulk, model, params))
    return found


@pytest.mark.parametrize("kind, pattern, fingers", [("nmos", "abba", 4), ("pmos", "abba_baab", 8),
                                                    ("pmos", "ab_ba", 2)])
def test_netlist_has_each_side_dummies_tied_and_common_source(layout, kind, pattern, fingers):
    result = pair(kind, 0.5, 0.13, fingers, pattern, layout=layout)
    found = spice_devices(result.spice)
    sides = {"A": ("ga", {"s", "da"}), "B": ("gb", {"s", "db"})}
    for letter, (gate, diffusions) in sides.items():
        own = [device for device in found if device[0].startswith(f"X{letter}")]
        assert len(own) == fingers
        assert all(device[2] == gate and device[1] == diffusions for device in own)
    dummies = [device for device in found if device[0].startswith("XD")]
    assert len(dummies) == 2 * len(result.rows)
    assert all(device[1] == {"b"} and device[2] == "b" for device in dummies)
    assert {device[3] for device in found} == {"b"}
    assert {device[4] for device in found} == {devices.MODELS[kind]}
    assert re.search(rf"\.subckt {result.cell.name} ga gb da db s b\n", result.spice)


def test_ports_labelled_in_the_top_cell_only(layout):
    result = pair("pmos", 1.0, 0.5, 4, "abba_baab", layout=layout)
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        index = draw.layer_index(layout, metal, "text")
        for shape in result.cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = metal
        for child in result.cell.each_child_cell():
            assert not any(shape.is_text() for shape in layout.cell(child).shapes(index).each())
    assert found == {"ga": "Metal2", "gb": "Metal2", "da": "Metal2", "db": "Metal2", "s": "Metal2", "b": "Metal1"}


def test_pmos_sits_in_the_ring_well(layout):
    result = pair("pmos", 1.0, 0.5, 2, "abba", layout=layout)
    well = draw.merged_region(result.cell, "NWell")
    assert well.count() == 1
    assert (draw.merged_region(result.cell, "Activ") - well).is_empty()


def test_nmos_has_no_well(layout):
    result = pair("nmos", 1.0, 0.5, 2, "abba", layout=layout)
    assert draw.merged_region(result.cell, "NWell").is_empty()


def test_cell_stays_usable_without_a_given_layout():
    result = pair("nmos", 1.0, 0.5, 2, "abba")
    assert result.cell.name == "pair_nmos_abba_n2_w1_l0p5"
    assert not result.cell.bbox().empty()
