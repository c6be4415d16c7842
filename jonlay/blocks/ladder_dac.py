"""The ladder DAC laid out: the rppd ladder over its switch tree, with the code inverters at the lower left."""

import klayout.db as db

from jonlay import draw, tech
from jonlay.blocks import buffer as buffer_block
from jonlay.blocks.block import Block
from jonlay.blocks.gatebias import BITS, LADDER_DAC_PORTS, ladder_dac as ladder_dac_schematic, tree
from jonlay.blocks.ladder import UNIT_LENGTH, UNIT_PITCH, UNIT_WIDTH, UNITS
from jonlay.draw import grid as _grid, grid_up as _up
from jonlay.primitives import mosrow, router
from jonlay.primitives.guard_ring import guard_ring
from jonlay.primitives.resistor_array import RAIL_WIDTH, TAP_WIDTH, resistor_array

# tap stubs below the vss bar, and the gap that keeps vref's stub off the channel
TAP_REACH = 0.5
TAP_GAP = 0.3
# switch rows: channel edge to Activ below a row, Activ to channel edge above it
ROW_DROP = 0.8
ROW_REACH = 0.5
# channel edge above the inverter NMOS's gate jog
INVERTER_GAP = 0.5
# clearance of devices and wiring from a ring's inner edge, ring width, and n-well to ptap ring gap
CLEARANCE = 1.0
RING_WIDTH = 1.0
RING_GAP = 0.6
# length of the dac pin outside the ring
PIN_LENGTH = 1.0




def _half():
    return router.width() / 2


def _via1_on_m2(cell, x, y):
    """A Via1 cut with only its Metal2 pad; the Metal1 under it is drawn by the caller."""
    half = tech.rule("V1_a") / 2
    pad = _half()
    draw.box(cell, "Via1", x - half, y - half, x + half, y + half)
    draw.box(cell, "Metal2", x - pad, y - pad, x + pad, y + pad)


def _gate_jog(cell, finger, x):
    """Gate contact below the finger and a Metal1 jog from it to x; returns the jog's bottom, centre and top."""
    top, contact_bottom = mosrow.gate_contact(cell, finger)
    bottom = contact_bottom - tech.rule("M1_c1")
    centre = finger.gate_centre
    half = tech.rule("Cnt_a") / 2
    draw.box(cell, "Metal1", min(x - _half(), centre - half), bottom, max(x + _half(), centre + half), top)
    return bottom, _grid((bottom + top) / 2), top


def _drain_via(cell, finger, side):
    """Via1 on a diffusion strip, its pad flush with the strip's end next to the gate contact; returns the
    pad's centre."""
    x = finger.strip_centre(side)
    _x1, y1, _x2, _y2 = finger.strip(side)
    pad = _pad_height()
    draw.box(cell, "Metal1", x - _half(), y1, x + _half(), y1 + pad)
    y = _grid(y1 + pad / 2)
    _via1_on_m2(cell, x, y)
    return x, y


def _switch(cell, item, size, gate_x, y, channel_below, drop_lower):
    """One tree switch with its left diffusion on the upper node and its right one on the lower node. The gate
    jogs left under the upper strip and drops on Metal1 to the channel below, the lower node on Metal2."""
    part = mosrow.shape(cell.layout(), "nmos", size.w, size.l)
    left = (part.strips[0][0] + part.strips[0][2]) / 2
    (finger,) = mosrow.place_row(cell, [(item.name, "nmos", size.w, size.l, (item.upper, item.gate, item.lower),
                                         "vss")], _grid(gate_x - left + part.activ[0]), y)
    _bottom, _centre, top = _gate_jog(cell, finger, gate_x)
    draw.box(cell, "Metal1", gate_x - _half(), channel_below, gate_x + _half(), top)
    x, pad_y = _drain_via(cell, finger, 1)
    if drop_lower:
        draw.box(cell, "Metal2", x - _half(), channel_below, x + _half(), pad_y + _half())
    return finger


def _upper_stub(cell, finger, end):
    """The left diffusion strip carried on to y = end: a switch's upper node, an inverter's source."""
    x1, _y1, x2, y2 = finger.strip(0)
    draw.box(cell, "Metal1", x1, y2 - 2 * tech.grid_um(), x2, end)


def _positions(step, offset):
    """Gate x of every switch by level, leaf first, with the leaf row from x = 0. Each switch of an upper level
    sits under the lower pin of the second switch that feeds it, so that the node's lower pin and one upper pin
    share a column. The root pair sits at the right end, next to the dac exit."""
    levels = [[step * index for index in range(UNITS)]]
    for _level in range(1, BITS - 1):
        above = levels[-1]
        levels.append([above[2 * index + 1] + offset for index in range(len(above) // 2)])
    root = levels[-1][-1] + offset
    levels.append([root - step, root])
    return [[_grid(x) for x in xs] for xs in levels]


def _channel(cell, y, top, bottom):
    xs = [x for _net, x, _metal in top + bottom]
    margin = router.pitch()
    return router.route(cell, _grid(min(xs) - margin), _grid(max(xs) + margin), y, top, bottom)


def _tap_pins(array, dx):
    """Channel pins of the taps t1 to t15, Metal2 where the tap leaves the bottom heads and Metal3 where a strap
    brings it down from the top heads, and of vss, dropped from the vss bar left of t1 because t0's own stub
    lies closer to t1 than a track pitch."""
    pins = [("vss", _vss_x(array, dx), "Metal2")]
    for tap in range(1, UNITS):
        x, y = array.tap_ends[f"t{tap}"]
        pins.append((f"t{tap}", _grid(x + dx), "Metal2" if y < 0 else "Metal3"))
    return pins


def _vss_x(array, dx):
    return _grid(array.tap_ends["t1"][0] + dx - 2 * router.pitch())


def _array_offset(array, uppers):
    """The x offset of the ladder over the leaf row that needs the fewest tracks, nearest the centred one."""
    taps = [x for _net, x, _metal in _tap_pins(array, 0.0)]
    centred = (sum(x for _net, x, _metal in uppers) - sum(taps)) / UNITS
    best = None
    for step in range(-60, 61):
        dx = _grid(centred + step * 0.05)
        try:
            plan = router.plan(-1e3, 1e3, _tap_pins(array, dx), uppers)
        except router.RouteError:
            continue
        key = (plan.count, abs(step), step)
        if best is None or key < best[0]:
            best = (key, dx)
    if best is None:
        raise router.RouteError("no offset of the ladder over the leaf row can be routed")
    return best[1]


def ladder_dac(name="ladder_dac", layout=None, sizes=buffer_block.SIZES):
    """The ladder_dac cell: its layout, drawn from the primitives, with the schematic that LVS compares."""
    layout = layout or tech.new_layout()
    schematic = ladder_dac_schematic(sizes)
    sized = buffer_block.sized_devices(buffer_block.read_sizes(sizes), sizes, ("tree", "logic_n", "logic_p"))
    switch, logic_n, logic_p = sized["tree"], sized["logic_n"], sized["logic_p"]
    for device, kind in ((switch, "nmos"), (logic_n, "nmos"), (logic_p, "pmos")):
        if device.kind != kind or int(device.ng) != 1:
            raise ValueError(f"the ladder_dac layout draws single-finger {kind.upper()}s, not {device}")
    cell = layout.create_cell(name)

    switches = tree()
    levels = [[item for item in switches if item.name.startswith(f"s{level + 1}_")] for level in range(BITS)]
    part = mosrow.shape(layout, "nmos", switch.w, switch.l)
    left_strip = (part.strips[0][0] + part.strips[0][2]) / 2
    offset = _grid((part.strips[1][0] + part.strips[1][2]) / 2 - left_strip)
    # a finger's lower pin and the next finger's gate pin must keep a track pitch apart
    step = _up(max(part.activ[2] - part.activ[0] + mosrow.spacing(), offset + router.pitch()))
    gates = _positions(step, offset)

    # code inverter columns: the input on the gate line, the output on the drain line beside it
    widths = [mosrow.shape(layout, kind, size.w, size.l).activ for kind, size in (("nmos", logic_n), ("pmos", logic_p))]
    pitch = _up(max(max(x2 - x1 for x1, _y1, x2, _y2 in widths) + mosrow.spacing(), offset + router.pitch()))
    column_gates = [_grid(-step + pitch * bit) for bit in range(BITS)]
    column_drains = [_grid(x + offset) for x in column_gates]

    # heights of the inverter rows: PMOS at y = 0 in an n-well ring, NMOS above in the substrate ring
    pmos_part = mosrow.shape(layout, "pmos", logic_p.w, logic_p.l)
    nmos_part = mosrow.shape(layout, "nmos", logic_n.w, logic_n.l)
    pmos_height = pmos_part.activ[3] - pmos_part.activ[1]
    nmos_height = nmos_part.activ[3] - nmos_part.activ[1]
    well_top = pmos_height + CLEARANCE + RING_WIDTH + tech.rule("NW_e")
    nmos_bottom = _grid(well_top + RING_GAP + RING_WIDTH + CLEARANCE)

    # inverter NMOS drawn gate-down in a cell of its own and placed mirrored, so that its gates face the tree
    # and its sources reach the ring below
    inverters_n = layout.create_cell(f"{name}_inverters_n")
    flip = nmos_bottom + nmos_height
    nmos_boxes = []
    for bit in range(BITS):
        finger, _gate_y, _drain_y = _inverter_finger(inverters_n, f"inv_n{bit}", "nmos", logic_n, column_gates[bit],
                                                     column_drains[bit], bit, "vss")
        _upper_stub(inverters_n, finger, _grid(finger.top + CLEARANCE))
        nmos_boxes.append((finger.left, _grid(flip - finger.top), finger.right, _grid(flip - finger.y)))
    cell.insert(db.CellInstArray(inverters_n.cell_index(), db.Trans(db.Trans.M0, 0, tech.to_dbu(flip))))
    inverter_top = draw.um(flip * tech.DBU_PER_UM - inverters_n.bbox().bottom)

    # tree, root first, each level over the channel that takes its gates and lower nodes
    y = _grid(inverter_top + INVERTER_GAP)
    channel_bottoms = {}
    uppers = []
    fingers = {}
    tracks = {}
    for level in reversed(range(BITS)):
        root = level == BITS - 1
        top_pins = []
        for item, x in zip(levels[level], gates[level]):
            top_pins.append((item.gate, x, "Metal1"))
            if not root:
                top_pins.append((item.lower, _grid(x + offset), "Metal2"))
        bottom_pins = uppers + [(f"d{level}", column_gates[level], "Metal2"),
                                (f"d{level}b", column_drains[level], "Metal2")]
        channel_bottoms[level] = y
        routing = _channel(cell, y, top_pins, bottom_pins)
        tracks[f"level {level + 1}"] = len(set(routing.tracks.values()))

        row_bottom = _grid(routing.top + ROW_DROP)
        row = []
        for item, x in zip(levels[level], gates[level]):
            row.append(_switch(cell, item, switch, x, row_bottom, routing.top, not root))
        fingers[level] = row
        y = _grid(max(finger.top for finger in row) + ROW_REACH)
        for finger in row:
            _upper_stub(cell, finger, y)
        uppers = [(item.upper, x, "Metal1") for item, x in zip(levels[level], gates[level])]

    # ladder over the leaf row, its taps brought into one channel
    array = resistor_array(UNITS, UNIT_WIDTH, UNIT_LENGTH, UNIT_PITCH, tap_reach=TAP_REACH, layout=layout,
                           name=f"{name}_array", labels=False)
    dx = _array_offset(array, uppers)
    tap_pins = _tap_pins(array, dx)
    routing = _channel(cell, y, tap_pins, uppers)
    tracks["taps"] = len(set(routing.tracks.values()))
    low = min(y for _x, y in array.tap_ends.values())
    dy = _grid(routing.top + TAP_GAP - low)
    cell.insert(db.CellInstArray(array.cell.cell_index(), db.Trans(tech.to_dbu(dx), tech.to_dbu(dy))))
    half = _half()
    for tap in range(1, UNITS):
        x, end = array.tap_ends[f"t{tap}"]
        x = _grid(x + dx)
        if end < 0:
            draw.box(cell, "Metal2", x - half, routing.top, x + half, _grid(end + dy))
        else:
            # the top taps come down over the strips on Metal3
            via = _grid(end + dy - half)
            draw.via2(cell, x, via)
            draw.box(cell, "Metal3", x - half, routing.top, x + half, via + half)
    x0, _end = array.tap_ends["t0"]
    bar = tuple(_grid(value + shift) for value, shift in zip(array.vss_bar, (dx, dy, dx, dy)))
    draw.via1(cell, _grid(x0 + dx), _grid((bar[1] + bar[3]) / 2))
    x_vss = _vss_x(array, dx)
    draw.via1(cell, x_vss, _grid((bar[1] + bar[3]) / 2))
    draw.box(cell, "Metal2", x_vss - half, routing.top, x_vss + half, _grid((bar[1] + bar[3]) / 2))
    x16, end16 = array.tap_ends[f"t{UNITS}"]
    x16, end16 = _grid(x16 + dx), _grid(end16 + dy)
    draw.pin(cell, "Metal2", "vref", x16 - TAP_WIDTH / 2, end16, x16 + TAP_WIDTH / 2, end16 + 2 * TAP_WIDTH)

    # substrate ring round the ladder, the tree and the inverter NMOS, whose sources reach its bottom side
    drawn = cell.bbox()
    inner = (_grid(draw.um(drawn.left) - CLEARANCE), _grid(nmos_bottom - CLEARANCE),
             _grid(draw.um(drawn.right) + CLEARANCE), _grid(draw.um(drawn.top) + CLEARANCE))
    guarded = [finger.activ_box for row in fingers.values() for finger in row] + nmos_boxes
    ring = guard_ring(*inner, width=RING_WIDTH, net="vss", name=f"{name}_ring", layout=layout, labels=False,
                      guarded=guarded)
    cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    draw.pin(cell, "Metal1", "vss", ring.outer[0], inner[3], ring.outer[2], ring.outer[3])
    draw.box(cell, "Metal1", inner[0], bar[1], bar[0] + RAIL_WIDTH, bar[3])
    draw.box(cell, "Metal1", bar[2] - RAIL_WIDTH, bar[1], inner[2], bar[3])

    # dac leaves to the right from the root pair's lower nodes, with no other wire beside it
    pads = [finger.strip_centre(1) for finger in fingers[BITS - 1]]
    pad_y = _grid(fingers[BITS - 1][0].strip(1)[1] + _pad_height() / 2)
    edge = ring.outer[2]
    draw.box(cell, "Metal2", min(pads) - half, pad_y - half, edge, pad_y + half)
    draw.pin(cell, "Metal2", "dac", edge, pad_y - half, _grid(edge + PIN_LENGTH), pad_y + half)

    # inverter PMOS in their n-well ring, and the gate and drain lines up to the tree's channels
    pmos_boxes = []
    for bit in range(BITS):
        finger, gate_y, drain_y = _inverter_finger(cell, f"inv_p{bit}", "pmos", logic_p, column_gates[bit],
                                                   column_drains[bit], bit, "vdd")
        _upper_stub(cell, finger, _grid(finger.top + CLEARANCE))
        pmos_boxes.append(finger.activ_box)
    well_inner = (_grid(min(box[0] for box in pmos_boxes) - CLEARANCE), _grid(-CLEARANCE),
                  _grid(max(box[2] for box in pmos_boxes) + CLEARANCE), _grid(pmos_height + CLEARANCE))
    nring = guard_ring(*well_inner, width=RING_WIDTH, net="vdd", name=f"{name}_nring", layout=layout, labels=False,
                       well="n", guarded=pmos_boxes)
    cell.insert(db.CellInstArray(nring.cell.cell_index(), db.Trans()))
    draw.pin(cell, "Metal1", "vdd", nring.outer[0], nring.outer[1], nring.outer[2], well_inner[1])
    for bit in range(BITS):
        end = channel_bottoms[bit]
        draw.box(cell, "Metal2", column_gates[bit] - half, gate_y - half, column_gates[bit] + half, end)
        draw.box(cell, "Metal2", column_drains[bit] - half, drain_y - half, column_drains[bit] + half, end)
        draw.pin(cell, "Metal2", f"d{bit}", column_gates[bit] - half, nring.outer[3],
                 column_gates[bit] + half, ring.outer[1])

    box = cell.bbox()
    area = draw.um(box.width()) * draw.um(box.height())
    return Block(cell, schematic.spice, list(LADDER_DAC_PORTS), area, tracks, layout)


def _pad_height():
    """Height of a drain strip's Via1 pad: the router's width, or more where Metal1's minimum area needs it."""
    width = router.width()
    return max(width, _up(tech.rule("M1_d") / width))


def _inverter_finger(cell, name, kind, size, gate_x, drain_x, bit, supply):
    """One inverter device, gate down with its Activ bottom at y = 0: source on the left strip, drain on the
    right strip at drain_x, and Via1s onto the gate and drain lines."""
    part = mosrow.shape(cell.layout(), kind, size.w, size.l)
    right = (part.strips[1][0] + part.strips[1][2]) / 2
    (finger,) = mosrow.place_row(cell, [(name, kind, size.w, size.l, (supply, f"d{bit}", f"d{bit}b"), supply)],
                                 _grid(drain_x - right + part.activ[0]), 0.0)
    _bottom, centre, _top = _gate_jog(cell, finger, gate_x)
    _via1_on_m2(cell, gate_x, centre)
    _x, drain_y = _drain_via(cell, finger, 1)
    return finger, centre, drain_y
