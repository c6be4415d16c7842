"""The channel router's logic: track order, track count against density, refusals, and one stack a junction."""

import re

import klayout.db as db
import pytest

from jonlay import draw, tech
from jonlay.primitives import router
from jonlay.primitives.router import RouteError

M1, M2, M3 = "Metal1", "Metal2", "Metal3"
PITCH = 0.5  # pad 0.29 um plus the Metal2/Metal3 spacing 0.21 um


def test_pitch_follows_from_the_rules():
    assert router.width() == pytest.approx(tech.rule("V1_a") + 2 * tech.rule("V1_c1"))
    assert router.pitch() == pytest.approx(PITCH)
    # a pin stack's pad, the spacing, and half a trunk
    assert router.margin() == pytest.approx(0.29 + 0.21 + 0.145)
    assert router.channel_height(3) == pytest.approx(2 * 0.645 + 2 * PITCH)


# track order under a vertical constraint, in both orders of the two nets

@pytest.mark.parametrize("upper, lower", [("a", "b"), ("b", "a")])
def test_net_of_the_top_pin_takes_the_higher_track(upper, lower):
    # the lower net starts further left, so the left-edge order alone would put it on top
    top = [(lower, -1.0, M2), (upper, 1.0, M2)]
    bottom = [(lower, 1.0, M1), (upper, 3.0, M1)]
    routes = router.plan(-5.0, 5.0, top, bottom)
    assert routes.tracks == {upper: 0, lower: 1}
    assert routes.above[lower] == {upper}


def test_without_a_shared_column_the_left_edge_order_holds():
    routes = router.plan(-5.0, 5.0, [("b", -1.0, M2), ("a", 1.0, M2)], [("b", 1.5, M1), ("a", 3.0, M1)])
    assert routes.tracks == {"b": 0, "a": 1}
    assert routes.above == {"a": set(), "b": set()}


# track count against density

# density 2, from the spans: a spans -0.145 to 3.145 um, b 0.855 to 2.145, c 2.355 to 5.145, d 3.855 to 6.145;
# b and c keep 0.21 um apart and can share a track, so no column is crossed by three
DENSITY_2 = ([("a", 0.0, M1), ("b", 1.0, M2), ("c", 2.5, M2), ("d", 4.0, M3)],
             [("a", 3.0, M1), ("b", 2.0, M1), ("c", 5.0, M2), ("d", 6.0, M1)])
# density 4 at x = 2 to 2.5: e, f, g and h all cross it; i lies right of all of them
DENSITY_4 = ([("e", 0.0, M2), ("f", 0.5, M2), ("g", 1.0, M2), ("h", 1.5, M2), ("i", 7.0, M2)],
             [("e", 2.5, M1), ("f", 3.0, M1), ("g", 3.5, M1), ("h", 4.0, M1), ("i", 8.0, M1)])


@pytest.mark.parametrize("pins, expected", [(DENSITY_2, 2), (DENSITY_4, 4)])
def test_track_count_equals_density_without_constraints(pins, expected):
    top, bottom = pins
    assert router.density(top, bottom) == expected
    assert router.plan(-5.0, 20.0, top, bottom).count == expected


@pytest.mark.parametrize("pins, expected", [(DENSITY_2, 2), (DENSITY_4, 4)])
def test_density_is_the_greatest_whichever_end_is_densest(pins, expected):
    # mirrored about x = 0, the densest column moves to the other end of the channel
    top, bottom = ([(net, -x, metal) for net, x, metal in edge] for edge in pins)
    assert router.density(top, bottom) == expected
    assert router.plan(-20.0, 5.0, top, bottom).count == expected


def test_trunks_share_a_track_at_the_spacing_and_not_one_grid_step_closer():
    # a's trunk ends at 1.145 um; b's starts at 1.355 um (0.21 apart) or 1.35 um
    at_spacing = router.plan(-1.0, 5.0, [("a", 0.0, M2), ("b", 1.5, M2)], [("a", 1.0, M2), ("b", 2.5, M2)])
    closer = router.plan(-1.0, 5.0, [("a", 0.0, M2), ("b", 1.495, M2)], [("a", 1.0, M2), ("b", 2.5, M2)])
    assert at_spacing.count == 1
    assert closer.count == 2


# cycles are broken with a dogleg where a column is free, and refused with their nets named where none is

def assert_constraints_hold(routes):
    """Every top pin's segment runs above every other net's bottom pin's segment in its column, and segments on
    one track keep the spacing."""
    for upper, pins in routes.groups.items():
        for edge, pin in (item for column in pins for item in column):
            if edge != "top":
                continue
            for lower, others in routes.groups.items():
                for other_edge, other in (item for column in others for item in column):
                    if (other_edge == "bottom" and routes.owner[lower] != routes.owner[upper]
                            and abs(other.x - pin.x) < PITCH - 1e-9):
                        assert routes.tracks[upper] < routes.tracks[lower], (upper, lower)
    for first, track in routes.tracks.items():
        for second, other in routes.tracks.items():
            if first < second and track == other:
                (a1, a2), (b1, b2) = sorted((routes.spans[first], routes.spans[second]))
                assert b1 - a2 >= 0.21 - 1e-9, (first, second)


TWO_CYCLE = ([("a", 0.0, M1), ("b", 2.0, M1)], [("b", 0.0, M1), ("a", 2.0, M1)])


@pytest.mark.parametrize("order", [1, -1])
def test_cycle_of_two_nets_is_broken_with_one_dogleg_at_the_free_column(order):
    top, bottom = (edge[::order] for edge in TWO_CYCLE)
    routes = router.plan(-2.0, 5.0, top, bottom)
    # a is split at x = 1, a pitch from both its columns: its top part runs above b, its bottom part below
    assert routes.doglegs == [("a", 1.0, "a~1", "a~2")]
    assert routes.tracks == {"a~1": 0, "b": 1, "a~2": 2}
    assert_constraints_hold(routes)


def test_cycle_of_three_nets_is_broken_with_a_dogleg():
    top = [("c", 0.0, M2), ("a", 2.0, M2), ("b", 4.0, M2)]
    bottom = [("a", 0.0, M2), ("b", 2.0, M2), ("c", 4.0, M2)]
    routes = router.plan(-2.0, 6.0, top, bottom)
    assert routes.doglegs == [("a", 1.0, "a~1", "a~2")]
    assert routes.count == 4
    assert_constraints_hold(routes)


def test_cycle_without_a_free_column_is_refused_and_named():
    # a's two columns are one pitch apart, so no dogleg fits between them, and the channel ends at the pins
    layout = tech.new_layout()
    cell = layout.create_cell("cycle")
    with pytest.raises(RouteError, match=r"cycle through nets a, b, and no column is free for a dogleg"):
        router.route(cell, -0.145, 0.645, 0.0, [("a", 0.0, M1), ("b", 0.5, M1)], [("b", 0.0, M1), ("a", 0.5, M1)])
    assert cell.is_empty()


def test_dogleg_beside_the_columns_needs_the_channel_to_reach_a_pitch_past_them():
    top, bottom = [("a", 0.0, M1), ("b", 0.5, M1)], [("b", 0.0, M1), ("a", 0.5, M1)]
    # the dogleg's pad at x = 1.0 ends at 1.145 um
    with pytest.raises(RouteError, match="no column is free"):
        router.plan(-0.145, 1.14, top, bottom)
    routes = router.plan(-0.145, 1.145, top, bottom)
    assert routes.doglegs == [("a", 1.0, "a~1", "a~2")]
    assert_constraints_hold(routes)


def test_cycle_of_three_nets_without_room_is_refused_and_named_whatever_the_order():
    top = [("c", 0.0, M2), ("a", 0.5, M2), ("b", 1.0, M2)]
    bottom = [("a", 0.0, M2), ("b", 0.5, M2), ("c", 1.0, M2)]
    for order in (1, -1):
        with pytest.raises(RouteError, match=r"cycle through nets a, c, b, and no column"):
            router.plan(-0.145, 1.145, top[::order], bottom[::order])


def test_dogleg_keeps_a_pitch_from_other_pins():
    # between a's columns at 0 and 3 the dogleg may stand from 0.5 to 2.5 um; c's pins at 1.0 and 1.5 leave 0.5
    # and 2.0 to 2.5, and of those 2.0 lies nearest the middle (1.5)
    top = [("a", 0.0, M1), ("b", 3.0, M1), ("c", 1.0, M2)]
    bottom = [("b", 0.0, M1), ("a", 3.0, M1), ("c", 1.5, M2)]
    routes = router.plan(-2.0, 6.0, top, bottom)
    assert routes.doglegs == [("a", 2.0, "a~1", "a~2")]
    assert_constraints_hold(routes)


# refusals: off grid, too close, single pin, channel too short or too low

def refused(*args, **kwargs):
    """Route into an empty cell, expecting a refusal; the cell must stay empty. Returns the message."""
    layout = tech.new_layout()
    cell = layout.create_cell("refused")
    with pytest.raises(RouteError) as error:
        router.route(cell, *args, **kwargs)
    assert cell.is_empty()
    return str(error.value)


def test_pin_off_grid_is_refused_and_on_grid_is_routed():
    assert re.search("off the 0.005 um grid", refused(-1.0, 3.0, 0.0, [("a", 1.0025, M1)], [("a", 2.0, M1)]))
    assert router.plan(-1.0, 3.0, [("a", 1.005, M1)], [("a", 2.0, M1)]).count == 1


def test_channel_edge_off_grid_is_refused():
    assert re.search("off the", refused(-1.0, 3.0, 0.0001, [("a", 1.0, M1)], [("a", 2.0, M1)]))


@pytest.mark.parametrize("edge", ["top", "bottom"])
def test_pins_of_two_nets_one_grid_step_under_a_pitch_are_refused(edge):
    near = [("a", 0.0, M2), ("b", PITCH - 0.005, M2)]
    far = [("a", 3.0, M2), ("b", 4.0, M2)]
    top, bottom = (near, far) if edge == "top" else (far, near)
    message = refused(-1.0, 6.0, 0.0, top, bottom)
    assert re.search(rf"{edge} pins of nets a and b .* 0.495 um apart, under the 0.5 um", message)
    near[1] = ("b", PITCH, M2)
    # the two routes overlap along the channel, so they take a track each
    assert router.plan(-1.0, 6.0, top, bottom).count == 2


def test_net_with_a_single_pin_is_refused():
    message = refused(-1.0, 6.0, 0.0, [("a", 0.0, M1), ("c", 2.0, M1)], [("a", 1.0, M1)])
    assert re.search("net c has a single pin", message)


def test_channel_without_pins_is_refused():
    assert re.search("no pins on either edge", refused(-1.0, 6.0, 0.0, [], []))


def test_channel_one_grid_step_too_short_is_refused():
    top, bottom = [("a", 0.0, M1)], [("a", 2.0, M1)]
    # the route reaches from -0.145 to 2.145 um
    assert re.search("too short for its pins", refused(-0.14, 2.145, 0.0, top, bottom))
    assert re.search("too short for its pins", refused(-0.145, 2.14, 0.0, top, bottom))
    assert router.plan(-0.145, 2.145, top, bottom).count == 1


def test_channel_one_grid_step_too_low_is_refused():
    top, bottom = DENSITY_2
    needed = router.channel_height(2)
    assert re.search("too low for 2 tracks", refused(-1.0, 7.0, 0.0, top, bottom, height=needed - 0.005))
    layout = tech.new_layout()
    assert router.route(layout.create_cell("fits"), -1.0, 7.0, 0.0, top, bottom, height=needed).height == needed


@pytest.mark.parametrize("top, message", [
    (None, "top pin list is missing"),
    ("a 1 Metal1", "is not a list of pins"),
    ([("a", 1.0)], r"top pin 0 \(\('a', 1.0\)\) is not \(net, x, metal\)"),
    ([("a", "1.0", M1)], "has x = '1.0', not a length"),
    ([("a", float("nan"), M1)], "not a length"),
    ([("", 1.0, M1)], "has no net name"),
    ([("a", 1.0, "Metal4")], "is on 'Metal4'"),
])
def test_missing_or_garbled_pin_list_fails(top, message):
    assert re.search(message, refused(-1.0, 3.0, 0.0, top, [("a", 2.0, M1)]))


# one stack a junction, and each stack is the only path through its junction

def routed(top, bottom, stub=1.0):
    """Route a channel at y = 0 with each pin drawn as a stub outside it; returns the cell, routing and the stubs."""
    layout = tech.new_layout()
    cell = layout.create_cell("routed")
    routing = router.route(cell, -2.0, 10.0, 0.0, top, bottom)
    half = router.width() / 2
    stubs = []
    for edge, pins in (("top", top), ("bottom", bottom)):
        for net, x, metal in pins:
            y1, y2 = (routing.top, routing.top + stub) if edge == "top" else (-stub, 0.0)
            draw.box(cell, metal, x - half, y1, x + half, y2)
            stubs.append((net, metal, x, (y1 + y2) / 2))
    return layout, cell, routing, stubs


def nets_of_stubs(layout, cell, stubs, removed=None):
    """Net of each stub after extraction of Metal1 to Metal3, with the cuts of one stack removed."""
    flat = layout.create_cell("flat")
    flat.copy_tree(cell)
    if removed is not None:
        centre = db.Point(tech.to_dbu(removed.x), tech.to_dbu(removed.y))
        for cut in ("Via1", "Via2"):
            shapes = flat.shapes(draw.layer_index(layout, cut))
            for shape in list(shapes.each()):
                if shape.bbox().contains(centre):
                    shapes.erase(shape)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, flat, []))
    layers = {name: extractor.make_layer(draw.layer_index(layout, name), name)
              for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3")}
    for name in layers:
        extractor.connect(layers[name])
    for lower, cut, upper in (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3")):
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    extractor.extract_netlist()
    found = []
    for net, metal, x, y in stubs:
        probed = extractor.probe_net(layers[metal], db.DPoint(x, y))
        found.append((net, probed.cluster_id))
    layout.delete_cell(flat.cell_index())
    return found


MIXED = ([("a", 0.0, M1), ("b", 1.0, M3), ("c", 2.0, M2), ("a", 5.0, M2)],
         [("b", 0.0, M1), ("c", 1.0, M3), ("a", 2.5, M1), ("d", 4.0, M2), ("d", 6.0, M3)])


def test_each_junction_has_one_stack_record():
    layout, cell, routing, _stubs = routed(*MIXED)
    places = [(stack.x, stack.y) for stack in routing.stacks]
    assert len(places) == len(set(places))
    # a: three columns; b: pin stack at its Metal3 pin and two columns; c: the same; d: one column each way
    # plus its Metal3 pin's stack
    assert sorted(stack.net for stack in routing.stacks) == ["a"] * 3 + ["b"] * 3 + ["c"] * 3 + ["d"] * 3


# a cycle of a and b broken by a dogleg in a, beside c, whose Metal3 pin has a stack of its own
DOGLEGGED = ([("a", 0.0, M1), ("b", 2.0, M2), ("c", 4.0, M3)], [("b", 0.0, M3), ("a", 2.0, M1), ("c", 5.0, M1)])


# two cycles through a, broken by two doglegs, the second in the part that the first one made
TWICE = ([("a", 0.0, M1), ("b", 2.0, M2), ("a", 4.0, M1), ("c", 6.0, M2)],
         [("b", 0.0, M2), ("a", 2.0, M1), ("c", 4.0, M2), ("a", 6.0, M1)])


def test_second_dogleg_in_a_part_keeps_both_joins():
    routes = router.plan(-2.0, 10.0, *TWICE)
    assert routes.doglegs == [("a", 1.0, "a~1", "a~3"), ("a", 5.0, "a~3", "a~4")]
    assert set(routes.tracks) == {"a~1", "a~3", "a~4", "b", "c"}
    assert_constraints_hold(routes)


# a cycle with no room between the columns, broken by a dogleg beside them
BESIDE = ([("a", 0.0, M1), ("b", 0.5, M2)], [("b", 0.0, M2), ("a", 0.5, M1)])


@pytest.mark.parametrize("pins", [MIXED, DOGLEGGED, BESIDE, TWICE], ids=["mixed", "dogleg", "dogleg beside",
                                                                      "two doglegs"])
def test_every_route_joins_its_pins_and_removing_any_one_stack_opens_its_net(pins):
    layout, cell, routing, stubs = routed(*pins)
    clusters = {}
    for net, cluster in nets_of_stubs(layout, cell, stubs):
        clusters.setdefault(net, set()).add(cluster)
    assert all(len(found) == 1 for found in clusters.values())
    assert len({next(iter(found)) for found in clusters.values()}) == len(clusters)
    for stack in routing.stacks:
        split = {cluster for net, cluster in nets_of_stubs(layout, cell, stubs, removed=stack) if net == stack.net}
        assert len(split) > 1, f"removing the stack of {stack.net} at ({stack.x}, {stack.y}) leaves it joined"


def test_net_of_one_column_takes_no_track_and_no_trunk():
    # a: top and bottom pins in one column, 0.3 um apart, on one metal; b beside it with a trunk
    top, bottom = [("a", 0.0, M2), ("b", 1.0, M2)], [("a", 0.3, M2), ("b", 3.0, M2)]
    layout, cell, routing, stubs = routed(top, bottom)
    assert routing.tracks == {"b": 0}
    assert [stack.net for stack in routing.stacks] == ["b", "b"]
    clusters = {net: cluster for net, cluster in nets_of_stubs(layout, cell, stubs)}
    assert len(set(clusters.values())) == 2
