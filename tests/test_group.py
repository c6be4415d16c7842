from fractions import Fraction

import pytest

from jonlay.primitives.group import MAX_SLOTS, Device, group, parse_rows, spread, unit_row

LOAD = {"3": Device("m3", "da", "da", "vss"), "4": Device("m4", "db", "db", "vss"),
        "5": Device("m5", "da", "dm", "vss"), "6": Device("m6", "db", "dn", "vss")}


def centroids(result):
    """Width-weighted centroid of each device's fingers from the drawn Activ boxes, exact in um."""
    sums = {}
    for finger in result.fingers:
        name = finger.name.rsplit("_", 1)[0] if "_" in finger.name else finger.name.rstrip("0123456789")
        x1, y1, x2, y2 = (Fraction(str(round(value, 4))) for value in finger.activ_box)
        weight = Fraction(str(finger.w))
        total = sums.setdefault(name, [0, 0, 0])
        total[0] += weight * (x1 + x2) / 2
        total[1] += weight * (y1 + y2) / 2
        total[2] += weight
    return {name: (x / w, y / w) for name, (x, y, w) in sums.items()}


def spice_devices(spice):
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("rows", [("3 5 4 6 6 4 5 3",), ("3 5 4 6", "6 4 5 3")])
def test_load_group_shares_one_centroid(layout, rows):
    result = group("nmos", 0.5, 1.0, LOAD, rows, layout=layout)
    found = centroids(result)
    assert set(found) == {"m3", "m4", "m5", "m6"}
    assert len(set(found.values())) == 1


def test_load_group_with_two_keys_swapped_loses_its_centroid(layout):
    result = group("nmos", 0.5, 1.0, LOAD, ("3 5 4 6 6 4 3 5",), layout=layout)
    found = centroids(result)
    assert found["m3"] != found["m5"]
    assert found["m4"] == found["m6"]


def test_netlist_ports_and_fingers(layout):
    result = group("nmos", 0.5, 1.0, LOAD, ("3 5 4 6", "6 4 5 3"), bulk="sub", layout=layout)
    assert result.ports == ["da", "vss", "db", "dm", "dn", "sub"]
    assert f".subckt {result.cell.name} da vss db dm dn sub\n" in result.spice
    lines = spice_devices(result.spice)
    assert len(lines) == 8 + 4
    by_device = {}
    for name, drain, gate, source, bulk, *_rest in lines:
        assert bulk == "sub"
        by_device.setdefault(name[1:].split("_")[0], []).append((gate, {drain, source}))
    assert by_device["m3"] == [("da", {"da", "vss"})] * 2
    assert by_device["m5"] == [("da", {"dm", "vss"})] * 2
    assert by_device["D0L"] == [("sub", {"sub"})]


def test_order_puts_named_nets_first(layout):
    result = group("nmos", 0.5, 1.0, LOAD, ("3 5 4 6 6 4 5 3",), order=("dm", "dn"), layout=layout)
    assert result.ports[:2] == ["dm", "dn"]


def test_a_net_on_two_tracks_gets_one_column(layout):
    result = group("nmos", 0.5, 1.0, LOAD, ("3 5 4 6",), layout=layout)
    # da is a gate and a drain, so its gate track and diffusion track end on a shared column
    ends = {x2 for _y, _x1, x2 in result.tracks["da"]}
    assert len(result.tracks["da"]) == 2 and len(ends) == 1
    assert len(result.tracks["dm"]) == 1


@pytest.mark.parametrize("rows, members, why", [
    (("3 5 4 7",), LOAD, "no device"),
    (("3 5 4",), LOAD, "has no finger"),
    (("3 5 4 6", "6 4 5"), LOAD, "unequal"),
    ((), LOAD, "rows"),
    ("3546", LOAD, "not a list"),
    (("3 5 4 6 6 4 5 3",), {**LOAD, "7": Device("m7", "g", "d", "b")}, "has no finger"),
    (("A" * (MAX_SLOTS + 1),), {"A": Device("ma", "g", "d", "s")}, "at most"),
    (("AB",), {"A": Device("m", "g", "d", "s"), "B": Device("m", "g", "e", "s")}, "repeat"),
    (("AB",), {"A": Device("ma", "g", "d", "s"), "B": Device("mb", "g", "e", "b")}, "bulk"),
])
def test_refuses_a_group_that_cannot_be_drawn(layout, rows, members, why):
    before = layout.cells()
    with pytest.raises(ValueError, match=why):
        group("nmos", 0.5, 1.0, members, rows, layout=layout)
    assert layout.cells() == before


def test_parse_rows_reads_three_spellings():
    assert parse_rows(["ABBA"]) == (("A", "B", "B", "A"),)
    assert parse_rows(["3 5 4 6"]) == (("3", "5", "4", "6"),)
    assert parse_rows([["m3", "m5"]]) == (("m3", "m5"),)


SOURCES = {"b": 2, "t": 8, "l": 20, "c": 1, "r": 10}


def test_spread_centres_every_device():
    keys = spread(SOURCES)
    assert len(keys) == 41 and keys[20] == "c"
    for key, count in SOURCES.items():
        places = [index for index, found in enumerate(keys) if found == key]
        assert len(places) == count
        assert Fraction(sum(places), count) == 20


def test_spread_does_not_depend_on_the_order_given():
    assert spread(SOURCES) == spread(dict(reversed(list(SOURCES.items()))))


def test_spread_one_to_four_puts_the_single_unit_in_the_middle():
    assert spread({"a": 1, "b": 4}) == ("b", "b", "a", "b", "b")


def test_spread_refuses_units_past_the_capacity():
    spread({"a": 2, "b": 4}, capacity=6)
    with pytest.raises(ValueError, match="capacity"):
        spread({"a": 2, "b": 5}, capacity=6)
    with pytest.raises(ValueError, match="capacity"):
        spread({"a": MAX_SLOTS + 1})


@pytest.mark.parametrize("units, why", [({"a": 1, "b": 3}, "odd"), ({"a": 0}, "at least 1"),
                                        ({"a": 2.0}, "whole"), ({}, "no devices")])
def test_spread_refuses_a_row_that_cannot_be_centred(units, why):
    with pytest.raises(ValueError, match=why):
        spread(units)


def test_unit_row_centroids_the_same_in_both_orders(layout):
    members = {"a": Device("ma", "g", "da", "vss"), "b": Device("mb", "g", "db", "vss"),
               "c": Device("mc", "g", "dc", "vss")}
    forward = unit_row("nmos", 0.3, 0.5, members, {"a": 1, "b": 4, "c": 2}, name="forward", layout=layout)
    backward = unit_row("nmos", 0.3, 0.5, dict(reversed(list(members.items()))), {"c": 2, "b": 4, "a": 1},
                        name="backward", layout=layout)
    assert centroids(forward) == centroids(backward)
    assert len(set(centroids(forward).values())) == 1


def test_unit_row_one_unit_shifted_is_off_centre(layout):
    members = {"a": Device("ma", "g", "da", "vss"), "b": Device("mb", "g", "db", "vss")}
    shifted = group("nmos", 0.3, 0.5, members, ["abbab"], layout=layout)
    found = centroids(shifted)
    assert found["ma"] != found["mb"]
