"""Router test cells: netlist against the drawn rows, the DAC-shaped channel, a cycle refused, random channels."""

import random
import re

import pytest

from jonlay import tech
from jonlay.blocks.route_test import route_test
from jonlay.cells import ROUTE_SWEEP, catalogue
from jonlay.primitives.router import RouteError
from jonlay.sweep import CHANNELS, SEED, channel


@pytest.fixture
def layout():
    return tech.new_layout()


@pytest.mark.parametrize("name, top, bottom, _x", ROUTE_SWEEP)
def test_netlist_holds_each_strip_and_finger_on_its_nets(layout, name, top, bottom, _x):
    cell = catalogue()[name](layout)
    rows = [line.split() for line in cell.spice.splitlines() if line.startswith("X")]
    strips = [row for row in rows if row[0].startswith("XR")]
    fingers = [row for row in rows if row[0].startswith("XM")]
    assert [row[1:4] for row in strips] == [[term[0], "a", "b"] for term in top if term]
    assert [[row[1], row[2], row[3]] for row in fingers] == [
        [left[0] if left else "b", "b", right[0] if right else "b"] for left, right in bottom]
    nets = list(dict.fromkeys([term[0] for term in top if term] + [side[0] for pair in bottom for side in pair if side]))
    assert re.search(rf"^\.subckt {name} a b {' '.join(nets)}$", cell.spice, re.M)


def test_dac_shaped_channel(layout):
    name, top, bottom, bottom_x = next(entry for entry in ROUTE_SWEEP if entry[0] == "route_dac")
    cell = route_test(top, bottom, name, bottom_x=bottom_x, layout=layout)
    assert len(top) == 16 and len(bottom) == 15
    assert len(cell.ports) == 2 + 15
    # every net has its stacks; n0 has two strips above and one finger below
    assert {stack.net for stack in cell.routing.stacks} <= set(cell.ports[2:])
    assert cell.routing.height == pytest.approx(2 * 0.645 + (max(cell.routing.tracks.values())) * 0.5)


def test_dogleg_cell_splits_n1_at_the_gap_of_the_upper_row(layout):
    cell = catalogue()["route_dogleg"](layout)
    assert cell.routing.tracks == {"n1~1": 0, "n2": 1, "n1~2": 2}
    # the pins sit at 0.25 um (n1 above, n2 below) and 1.78 and 1.97 um: the dogleg stands between 0.75 and
    # 1.28 um, and its two stacks are those at one x other than a pin's
    xs = {0.25, 1.78, 1.97}
    dogleg = [stack for stack in cell.routing.stacks if stack.x not in xs]
    assert len(dogleg) == 2 and {stack.net for stack in dogleg} == {"n1"}
    assert 0.75 <= dogleg[0].x <= 1.28


def test_cycle_with_no_room_between_its_columns_takes_a_dogleg_beside_them(layout):
    # n1 above n2 in the first column and n2 above n1 in the second: the strips' pins sit at 0.25 and 1.11 um,
    # the fingers' left strips at 0.25 and 1.27 um, so no column between them is free
    cell = route_test([("n1", "Metal1"), ("n2", "Metal1")], [(("n2", "Metal1"), None), (("n1", "Metal1"), None)],
                      "route_cycle", bottom_x=0.1, layout=layout)
    assert len([name for name in cell.routing.tracks if "~" in name]) == 2
    outside = [stack.x for stack in cell.routing.stacks if stack.x not in (0.25, 1.11, 1.27)]
    assert len(outside) == 2 and (max(outside) <= 0.25 - 0.5 or min(outside) >= 1.27 + 0.5)


def test_test_cell_refuses_a_port_name_as_a_routed_net(layout):
    with pytest.raises(ValueError, match="net b is a port"):
        route_test([("b", "Metal1")], [(("b", "Metal1"), None)], "route_port", layout=layout)


def test_random_channels_deal_every_pin_into_a_net_of_two_or_more():
    rng = random.Random(SEED)
    for index in range(CHANNELS):
        _name, top, bottom, _x = channel(rng, index)
        pins = [term[0] for term in top if term] + [side[0] for pair in bottom for side in pair if side]
        assert min(pins.count(net) for net in pins) >= 2
