import tomllib
from pathlib import Path

import pytest

from jonlay import build, draw, tech
from jonlay.blocks.ring_test import ring_test
from jonlay.checks import rings
from jonlay.primitives.guard_ring import LatchupError, farthest, guard_ring, reach
from jonlay.primitives.mirror import mirror
from jonlay.primitives.pair import pair

CASES = Path(__file__).parent / "cases" / "latchup"
RULES = {"n": "LU.a", "p": "LU.b"}
# a box far larger than the distance, so that one axis alone decides
BIG = (0.0, 0.0, 100.0, 100.0)


def limit_rule(monkeypatch, name, value):
    """Make the kit's tech file give value for one rule and the true value for every other."""
    original = tech.rule

    def rule(asked, kit=None):
        if asked == name:
            if value is None:
                raise tech.KitError(f"rule {asked} is not in the kit's tech file")
            return value
        return original(asked, kit)

    monkeypatch.setattr(tech, "rule", rule)


def test_distances_are_the_kit_rules_by_name():
    assert reach("n") == tech.rule("LU_a") == 20.0
    assert reach("p") == tech.rule("LU_b") == 20.0


@pytest.mark.parametrize("well", ["N", "", None, "nokit"])
def test_unknown_well_has_no_distance(well):
    with pytest.raises(ValueError, match="well"):
        reach(well)


# distance of a diffusion from the ring, against hand figures

@pytest.mark.parametrize("box, expected", [
    # one axis decides: the box's far edge from the left side, or from the bottom
    ((19.0, 40.0, 19.995, 60.0), 19.995),
    ((19.0, 40.0, 20.005, 60.0), 20.005),
    ((40.0, 19.0, 60.0, 19.995), 19.995),
    ((40.0, 19.0, 60.0, 20.005), 20.005),
    # a box over the centre is 50 um from every side
    ((45.0, 45.0, 55.0, 55.0), 50.0),
])
def test_farthest_part_against_hand_figures(box, expected):
    assert farthest(BIG, box, 1.0) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("columns", [(30.0, 70.0), (70.0, 30.0)])
def test_farthest_part_between_strips_in_either_order(columns):
    # a column at 30 (edges 29.5, 30.5) and one at 70: the middle between them, 50, is 19.5 um from both
    box = (40.0, 45.0, 60.0, 55.0)
    assert farthest(BIG, box, 1.0, columns=columns) == pytest.approx(19.5)
    # rows do the same along y
    box = (45.0, 40.0, 55.0, 60.0)
    assert farthest(BIG, box, 1.0, rows=columns) == pytest.approx(19.5)


def test_box_outside_the_ring_fails():
    with pytest.raises(ValueError, match="not inside"):
        farthest(BIG, (-1.0, 10.0, 5.0, 20.0), 1.0)


# the ring refuses a diffusion just past the distance, in x and in y, in both wells

@pytest.mark.parametrize("well", ["n", "p"])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("edge, refused", [(19.995, False), (20.0, False), (20.005, True)])
def test_ring_refuses_just_past_the_distance(layout, well, axis, edge, refused):
    box = (19.0, 40.0, edge, 60.0) if axis == "x" else (40.0, 19.0, 60.0, edge)
    if refused:
        with pytest.raises(LatchupError, match=rf"^{RULES[well]}: .* {edge:.3f} um .* 20 um"):
            guard_ring(*BIG, width=1.0, layout=layout, well=well, guarded=[box])
    else:
        ring = guard_ring(*BIG, width=1.0, layout=layout, well=well, guarded=[box])
        assert (ring.rows, ring.columns) == ((), ())


@pytest.mark.parametrize("well", ["n", "p"])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("gap, refused", [(19.995, False), (20.005, True)])
def test_strip_just_inside_and_just_past_the_distance(layout, well, axis, gap, refused):
    # a strip 1 um wide centred at 80; the diffusion's edge away from it lies gap um from the strip's near edge
    edge = 79.5 - gap
    box = (edge, 45.0, edge + 5.0, 55.0) if axis == "x" else (45.0, edge, 55.0, edge + 5.0)
    strips = {"columns": [80.0]} if axis == "x" else {"rows": [80.0]}
    # the ring's far side would be too far without the strip
    assert farthest(BIG, box, 1.0) > 40.0
    if refused:
        with pytest.raises(LatchupError, match=RULES[well]):
            guard_ring(*BIG, width=1.0, layout=layout, well=well, guarded=[box], **strips)
    else:
        guard_ring(*BIG, width=1.0, layout=layout, well=well, guarded=[box], **strips)


@pytest.mark.parametrize("order", [1, -1])
def test_the_far_diffusion_is_refused_in_either_order(layout, order):
    near, far = (5.0, 45.0, 10.0, 55.0), (45.0, 45.0, 55.0, 55.0)
    with pytest.raises(LatchupError, match=r"\(45, 45, 55, 55\) um lies up to 50.000 um"):
        guard_ring(*BIG, width=1.0, layout=layout, guarded=[near, far][::order])


# garbled strips and boxes

@pytest.mark.parametrize("strips, words", [
    ({"rows": "50"}, "not a list"),
    ({"rows": [None]}, "not a length"),
    ({"columns": ["50"]}, "not a length"),
    ({"columns": [float("nan")]}, "not a length"),
    ({"rows": [50.0025]}, "grid"),
    ({"rows": [0.6]}, "less than"),
    ({"columns": [99.5]}, "less than"),
    ({"columns": [50.0, 50.5]}, "less than"),
])
def test_garbled_strips_fail(layout, strips, words):
    with pytest.raises(ValueError, match=words):
        guard_ring(*BIG, width=1.0, layout=layout, **strips)


@pytest.mark.parametrize("well, bay", [("p", 0.37), ("n", 0.22)])
@pytest.mark.parametrize("axis", ["rows", "columns"])
def test_narrowest_bay_between_strip_and_ring(layout, well, bay, axis):
    # a 1 um strip whose near edge lies bay um, then one grid step less, from the ring at 0
    guard_ring(*BIG, width=1.0, layout=layout, well=well, **{axis: [bay + 0.5]})
    with pytest.raises(ValueError, match="less than"):
        guard_ring(*BIG, width=1.0, layout=layout, well=well, **{axis: [bay + 0.495]})


@pytest.mark.parametrize("well, other, rule", [
    # a corner bay 0.4 um tall: Act.e asks 0.15 / 0.4 = 0.375 um of width in the n-well ring, and pSD.l asks
    # 0.25 / 0.34 + 0.06 = 0.795 um in the substrate ring, where the implant grows 0.03 um into the bay on each
    # side; 0.8 um is the next grid step
    ("n", 0.375, "Act.e"),
    ("p", 0.8, "pSD.l"),
])
def test_corner_bay_just_inside_and_just_past_the_enclosed_area(layout, well, other, rule):
    guard_ring(*BIG, width=1.0, layout=layout, well=well, rows=[0.9], columns=[other + 0.5])
    with pytest.raises(ValueError, match=rule):
        guard_ring(*BIG, width=1.0, layout=layout, well=well, rows=[0.9], columns=[other + 0.495])


def test_box_narrower_than_a_bay_without_strips_is_drawn(layout):
    ring = guard_ring(0.0, 0.0, 0.2, 10.0, width=0.6, layout=layout)
    assert (ring.rows, ring.columns) == ((), ())


@pytest.mark.parametrize("box", [(1.0, 2.0, 3.0), (1.0, "2", 3.0, 4.0), (1.0, 2.0, 3.0, float("inf")),
                                 (1.0, True, 3.0, 4.0)])
def test_garbled_guarded_box_fails(layout, box):
    with pytest.raises(ValueError, match="not a box"):
        guard_ring(*BIG, width=1.0, layout=layout, guarded=[box])


def test_strip_through_a_diffusion_fails(layout):
    with pytest.raises(ValueError, match="crosses"):
        guard_ring(*BIG, width=1.0, layout=layout, columns=[50.0], guarded=[(45.0, 45.0, 55.0, 55.0)])


def test_missing_rule_fails(layout, monkeypatch):
    limit_rule(monkeypatch, "LU_a", None)
    with pytest.raises(tech.KitError, match="LU_a"):
        guard_ring(*BIG, width=1.0, layout=layout, well="n", guarded=[(5.0, 5.0, 6.0, 6.0)])


# primitives that draw their own ring pass their fingers to it

def test_pair_and_mirror_are_refused_past_a_shorter_distance(layout, monkeypatch):
    # the 10/3 um input quad has a row edge 12 um from its ring; a distance of 5 um refuses it
    pair("pmos", 10.0, 3.0, 2, "ab_ba", layout=layout)
    limit_rule(monkeypatch, "LU_a", 5.0)
    with pytest.raises(LatchupError, match="^LU.a"):
        pair("pmos", 10.0, 3.0, 2, "ab_ba", name="quad_refused", layout=layout)
    limit_rule(monkeypatch, "LU_b", 5.0)
    with pytest.raises(LatchupError, match="^LU.b"):
        mirror("nmos", 10.0, 1.0, 2, name="mirror_refused", layout=layout)


# ring test cells place a tie strip where the device needs one

@pytest.mark.parametrize("well", ["n", "p"])
@pytest.mark.parametrize("width, height, strips", [
    (39.9, 60.0, 0), (40.1, 60.0, 1),
    (60.0, 39.9, 0), (60.0, 40.1, 1),
])
def test_ring_test_places_a_strip_just_past_the_distance(layout, well, width, height, strips):
    device = "nmos" if well == "p" else "pmos"
    block = ring_test(width, height, 1.0, f"lu_{well}_{width:g}_{height:g}".replace(".", "p"), layout=layout,
                      well=well, device=device)
    ring = block.ring
    assert len(ring.rows) + len(ring.columns) == strips
    # a strip runs along the shorter side of the box
    if strips:
        assert bool(ring.columns) == (height <= width)
    activ = draw.merged_region(block.cell, "Activ").not_interacting(draw.merged_region(block.cell, "GatPoly"))
    assert activ.count() == 1


def test_ring_test_refuses_a_device_for_the_other_well(layout):
    with pytest.raises(ValueError, match="does not go in"):
        ring_test(10.0, 10.0, 1.0, "ring_wrong", layout=layout, well="n", device="nmos")
    with pytest.raises(ValueError, match="does not go in"):
        ring_test(10.0, 10.0, 1.0, "ring_unknown", layout=layout, well="p", device="nokit")


@pytest.mark.parametrize("size", [(None, 41.01, 0.66), ("76.535", 41.01, 0.66), (76.535, 41.01, float("nan")),
                                  (76.535, True, 0.66)])
def test_ring_test_missing_or_garbled_size_fails(layout, size):
    with pytest.raises(ValueError, match="not a length"):
        ring_test(*size, "ring_garbled", layout=layout, well="n")


def test_the_drawn_case_gets_a_strip_and_a_closed_ring(tmp_path):
    case = tomllib.loads((CASES / "nring_lu_a.toml").read_text())
    assert case["call"] == "ring_test"
    args = (case["width"], case["height"], case["ring_width"])
    result = build.write(case["name"], lambda layout: ring_test(*args, name=case["name"], layout=layout,
                                                                well=case["well"]), tmp_path)
    ring = result.ring
    # the PMOS sits at the centre, 20.505 um from the ring; a column beside it brings a tie within reach
    assert len(ring.columns) == 1 and not ring.rows
    activ = draw.merged_region(result.cell, "Activ") & draw.merged_region(result.cell, "pSD")
    box = tuple(draw.um(value) for value in (activ.bbox().left, activ.bbox().bottom, activ.bbox().right,
                                             activ.bbox().top))
    assert farthest(ring.inner, box, ring.width) == pytest.approx(20.505, abs=0.01)
    assert farthest(ring.inner, box, ring.width, columns=ring.columns) <= reach("n")
    judged = rings.check(tmp_path / "gds" / f"{case['name']}.gds")
    assert judged.passed, judged.line
    assert "2 bays" in judged.line
