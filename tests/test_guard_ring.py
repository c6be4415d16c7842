import klayout.db as db
import pytest

from jonlay import draw, tech
from jonlay.primitives.guard_ring import guard_ring


def loop(cell, name):
    region = draw.merged_region(cell, name)
    assert region.count() == 1, f"{name} is in {region.count()} pieces"
    polygon = next(region.each())
    return polygon


@pytest.mark.parametrize("width, height, ring", [(10.0, 10.0, 0.6), (40.0, 6.0, 1.0), (3.0, 25.0, 0.3)])
def test_one_closed_loop_around_the_box(layout, width, height, ring):
    result = guard_ring(0.0, 0.0, width, height, width=ring, layout=layout)
    guarded = db.Box(0, 0, tech.to_dbu(width), tech.to_dbu(height))
    for name in ("Activ", "Metal1"):
        polygon = loop(result.cell, name)
        assert polygon.holes() == 1
        assert polygon.bbox() == guarded.enlarged(tech.to_dbu(ring), tech.to_dbu(ring))
        hole = db.Polygon(list(polygon.each_point_hole(0)))
        assert hole.bbox() == guarded
    implant = loop(result.cell, "pSD")
    assert implant.holes() == 1


def test_contacts_all_round_inside_the_diffusion(layout):
    result = guard_ring(0.0, 0.0, 10.0, 10.0, width=0.6, layout=layout)
    contacts = draw.merged_region(result.cell, "Cont")
    enclosure = tech.to_dbu(tech.rule("Cnt_c"))
    inside = draw.merged_region(result.cell, "Activ").sized(-enclosure)
    assert (contacts - inside).is_empty()
    # each side holds contacts, and none sits closer than the rule
    assert contacts.space_check(tech.to_dbu(tech.rule("Cnt_b"))).is_empty()
    for side in (db.Box(-600, -600, 10600, 0), db.Box(-600, 10000, 10600, 10600),
                 db.Box(-600, 0, 0, 10000), db.Box(10000, 0, 10600, 10000)):
        assert not (contacts & db.Region(side)).is_empty()


@pytest.mark.parametrize("ring", [0.29, 0.305, 0.0])
def test_too_narrow_or_off_grid_ring(layout, ring):
    with pytest.raises(ValueError):
        guard_ring(0.0, 0.0, 10.0, 10.0, width=ring, layout=layout)


@pytest.mark.parametrize("box", [(0.0, 0.0, 0.1, 10.0), (0.0, 0.0, 10.0, 10.0025), (0.0, "0", 10.0, 10.0)])
def test_garbled_box(layout, box):
    with pytest.raises(ValueError):
        guard_ring(*box, width=0.6, layout=layout)
