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
    assert [row[1:4] for row in strips] == [[net, "a", "b"] for net, _metal in top]
    assert [[row[1], row[2], row[3]] for row in fingers] == [
        [left[0] if left else "b", "b", right[0] if right else "b"] for left, right in bottom]
    nets = list(dict.fromkeys([net for net, _metal in top] + [side[0] for pair in bottom for side in pair if side]))
    assert re.search(rf"^\.subckt {name} a b {' '.join(nets)}$", cell.spice, re.M)


def test_dac_shaped_channel(layout):
    name, top, bottom, bottom_x = ROUTE_SWEEP[2]
    assert name == "route_dac"
    cell = route_test(top, bottom, name, bottom_x=bottom_x, layout=layout)
    assert len(top) == 16 and len(bottom) == 15
    assert len(cell.ports) == 2 + 15
    # every net has its stacks; n0 has two strips above and one finger below
    assert {stack.net for stack in cell.routing.stacks} <= set(cell.ports[2:])
    assert cell.routing.height == pytest.approx(2 * 0.645 + (max(cell.routing.tracks.values())) * 0.5)


def test_cycle_in_a_test_cell_is_refused_with_its_nets(layout):
    # n1 above n2 in the first column and n2 above n1 in the second: the strips' pins sit at 0.25 and 1.11 um,
    # the fingers' left strips at 0.25 and 1.27 um
    with pytest.raises(RouteError, match="cycle through nets n1, n2"):
        route_test([("n1", "Metal1"), ("n2", "Metal1")], [(("n2", "Metal1"), None), (("n1", "Metal1"), None)],
                   "route_cycle", bottom_x=0.1, layout=layout)


def test_test_cell_refuses_a_port_name_as_a_routed_net(layout):
    with pytest.raises(ValueError, match="net b is a port"):
        route_test([("b", "Metal1")], [(("b", "Metal1"), None)], "route_port", layout=layout)


def test_random_channels_deal_every_pin_into_a_net_of_two_or_more():
    rng = random.Random(SEED)
    for index in range(CHANNELS):
        _name, top, bottom, _x = channel(rng, index)
        pins = [net for net, _metal in top] + [side[0] for pair in bottom for side in pair if side]
        assert min(pins.count(net) for net in pins) >= 2
