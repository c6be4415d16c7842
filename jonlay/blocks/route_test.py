"""Router test cells: a routing channel between a row of tied-off NMOS fingers below and a row of rppd strips
above, whose terminals are the channel's pins, all inside one substrate ring."""

from dataclasses import dataclass

from jonlay import devices, draw, tech
from jonlay.netlist import subcircuit
from jonlay.primitives import mosrow, router
from jonlay.primitives.resistor_array import check_pitch, strip_geometry

# upper row: rppd strips of the ladder's width and pitch, short
STRIP_WIDTH = 0.5
STRIP_LENGTH = 4.0
STRIP_PITCH = 0.86
# lower row: single NMOS fingers of the tree switch's size (doc/sizing.md)
SWITCH_W = 1.0
SWITCH_L = 0.13
# stubs from each row's terminals out to the channel edge
REACH = 1.0
# the Metal1 rail under the lower row that ties gates and unused diffusions to b
RAIL_DROP = 0.8
RAIL_WIDTH = 0.5
# channel length beyond the outermost pins
CHANNEL_END = 1.0


@dataclass
class RouteCell:
    cell: object
    spice: str
    ports: list
    routing: object
    # the layout that holds the cell, kept alive with it
    layout: object = None


def _term(entry, where):
    if entry is None:
        return None
    try:
        net, metal = entry
    except (TypeError, ValueError):
        raise ValueError(f"{where} is {entry!r}, not (net, metal) or None") from None
    if net in ("a", "b"):
        raise ValueError(f"{where}: net {net} is a port of the test cell and cannot be routed")
    return net, metal


def route_test(top, bottom, name, bottom_x=0.0, layout=None, labels=True):
    """top: for each slot of the strip pitch from x = 0, the (net, metal) of an rppd strip's lower head, or None
    for no strip. bottom: for each NMOS finger from bottom_x, the (net, metal) or None of its left and right
    diffusion; None ties it to b with the gate. Ports a (the upper heads), b (the ring) and every routed net, each
    labelled on one pin's stub."""
    top = [_term(entry, f"strip {index}") for index, entry in enumerate(top)]
    if top[:1] == [None] or top[-1:] == [None] or not bottom:
        raise ValueError("a router test cell needs a strip at each end of the upper row and fingers below")
    bottom = [tuple(_term(entry, f"finger {index} side {side}") for side, entry in enumerate(pair))
              for index, pair in enumerate(bottom)]
    layout = layout or tech.new_layout()
    cell = layout.create_cell(name)
    half = router.width() / 2
    lines = []

    # lower row with its Activ bottom at y = 0, gates and unused diffusions down to the b rail
    slots = [(f"M{index}", "nmos", SWITCH_W, SWITCH_L, (left[0] if left else "b", "b", right[0] if right else "b"),
              "b") for index, (left, right) in enumerate(bottom)]
    fingers = mosrow.place_row(cell, slots, bottom_x, 0.0)
    lines += [finger.spice for finger in fingers]
    rail_top = -RAIL_DROP
    contact_height = tech.rule("Cnt_a") + 2 * tech.rule("M1_c1")
    for finger, sides in zip(fingers, bottom):
        gate_top = mosrow.gate_to(cell, finger, rail_top)
        centre = finger.gate_centre
        for side, term in enumerate(sides):
            if term is not None:
                continue
            x1, _y1, x2, y2 = finger.strip(side)
            draw.box(cell, "Metal1", min(centre - tech.rule("Cnt_a") / 2, x1), gate_top - contact_height,
                     max(centre + tech.rule("Cnt_a") / 2, x2), gate_top)
            draw.box(cell, "Metal1", x1, gate_top - tech.rule("M1_c1"), x2, y2)
    channel_y = mosrow.snap(max(finger.strip(side)[3] for finger in fingers for side in (0, 1)) + REACH)

    bottom_pins = []
    for finger, sides in zip(fingers, bottom):
        for side, term in enumerate(sides):
            if term is not None:
                bottom_pins.append((term[0], finger.strip_centre(side), term[1], finger.strip(side)))

    # upper row: strip positions, known before the channel height
    extents, heads, _bbox = strip_geometry(layout, STRIP_WIDTH, STRIP_LENGTH)
    slots = [index for index, term in enumerate(top) if term is not None]
    for step in {later - earlier for earlier, later in zip(slots, slots[1:])}:
        check_pitch(extents, step * STRIP_PITCH)
    lower_head, upper_head = heads
    head_centre = draw.um(lower_head.left + lower_head.right) / 2
    top_pins = [(top[index][0], mosrow.snap(index * STRIP_PITCH + head_centre), top[index][1]) for index in slots]

    pins_x = [x for _net, x, _metal in top_pins] + [x for _net, x, _metal, _strip in bottom_pins]
    x1 = mosrow.snap(min(pins_x) - CHANNEL_END)
    x2 = mosrow.snap(max(pins_x) + CHANNEL_END)
    routing = router.route(cell, x1, x2, channel_y, top_pins,
                           [(net, x, metal) for net, x, metal, _strip in bottom_pins])

    # stubs of the lower row, on Metal1 the strip's own width
    labelled = set()
    for net, x, metal, (sx1, _sy1, sx2, sy2) in bottom_pins:
        _stub(cell, net, x, metal, sy2, channel_y, (sx1, sx2), labelled, labels)

    # upper row on the channel's top edge
    head_bottom = routing.top + REACH
    y0 = mosrow.snap(head_bottom - draw.um(lower_head.bottom))
    for index, (net, x, metal) in zip(slots, top_pins):
        placed = devices.place(cell, "rppd", f"R{index}", (net, "a", "b"), x=index * STRIP_PITCH, y=y0,
                               w=devices.um_text(STRIP_WIDTH), l=devices.um_text(STRIP_LENGTH))
        lines.append(placed.spice)
        _stub(cell, net, x, metal, y0 + draw.um(lower_head.bottom), routing.top, (x - half, x + half), labelled,
              labels)
    rail_a = (draw.um(upper_head.left), y0 + draw.um(upper_head.bottom),
              (len(top) - 1) * STRIP_PITCH + draw.um(upper_head.right), y0 + draw.um(upper_head.top))
    draw.pin(cell, "Metal1", "a", *rail_a, labels)

    # b rail under the fingers, out to the substrate ring round everything, which carries the port b
    draw.box(cell, "Metal1", fingers[0].left, rail_top - RAIL_WIDTH, fingers[-1].right, rail_top)
    ring = mosrow.ring_around(cell, fingers, [], [], name, labels)
    draw.box(cell, "Metal1", ring.inner[0], rail_top - RAIL_WIDTH, ring.inner[2], rail_top)

    nets = []
    for net, _x, _metal in top_pins + [(net, x, metal) for net, x, metal, _strip in bottom_pins]:
        if net not in nets:
            nets.append(net)
    ports = ["a", "b"] + nets
    tracks = max(routing.tracks.values()) + 1 if routing.tracks else 0
    title = (f"router test: {len(slots)} rppd strips over {len(bottom)} NMOS fingers, {len(nets)} nets on {tracks} "
             f"tracks, channel {routing.height:g} um high")
    spice = subcircuit(name, ports, lines, title=title)
    return RouteCell(cell, spice, ports, routing, layout)


def _stub(cell, net, x, metal, end, edge, span, labelled, labels):
    """A pin's stub from its Metal1 terminal, whose end facing the channel lies at y = end, to the channel edge.
    On Metal1 the stub spans span = (x1, x2) and overlaps the terminal; on Metal2 or Metal3 a stack sits just
    inside the terminal's end, with a stub of the router's width. The first stub of each net carries its label."""
    half = router.width() / 2
    # +1 when the channel lies above the terminal
    away = 1 if edge > end else -1
    if metal == "Metal1":
        inner = end - away * 2 * tech.grid_um()
        x1, x2 = span
    else:
        centre = end - away * half
        # a middle pad grows into the terminal, away from the channel
        router.stack(cell, net, x, centre, "Metal1", metal, {"Metal1", metal}, -away)
        inner = centre - away * half
        x1, x2 = x - half, x + half
    stub = (x1, min(inner, edge), x2, max(inner, edge))
    draw.box(cell, metal, *stub)
    if net not in labelled:
        draw.pin(cell, metal, net, *stub, labels)
        labelled.add(net)
