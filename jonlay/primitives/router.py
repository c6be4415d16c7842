"""Channel router: Metal3 trunks along the channel, branches across it on the pin's metal, and one via stack at
each junction where a route changes layer.

The channel runs from x1 to x2 with its bottom edge at y. Pins sit on the bottom edge and on the top edge, whose
height the router chooses; the block above is placed on the height that it returns. Tracks are assigned by the
left-edge method under the vertical constraints between pins of two nets in one column. A cycle of constraints is
broken with a dogleg: one net of the cycle is split between two of its columns, and a Metal2 jog at a free column
joins the trunks of its two parts. Where the channel has no free column, the cycle is refused with an error that
names its nets.

Every shape is a box of one width: the via pad (Via1 or Via2 cut with its end-cap enclosure on every side). The
pitch of tracks and of columns is that width plus the Metal2 and Metal3 spacing, so pads and wires of two nets
never come closer than the spacing.
"""

import math
from dataclasses import dataclass

from jonlay import draw, tech

METALS = ("Metal1", "Metal2", "Metal3")
TRUNK_METAL = "Metal3"
# the metal of a dogleg's jog across the tracks between the two parts of its net
DOGLEG_METAL = "Metal2"


class RouteError(ValueError):
    """A pin list that the router refuses; nothing has been drawn."""


class _Cycle(Exception):
    """A cycle of vertical constraints, as segment names in order, each below the next."""

    def __init__(self, names):
        super().__init__(", ".join(names))
        self.names = names


@dataclass(frozen=True)
class Pin:
    net: str
    x: float
    metal: str


@dataclass(frozen=True)
class Stack:
    """One via stack at one junction: cuts from metal low up to metal high, centred at (x, y)."""
    net: str
    x: float
    y: float
    low: str
    high: str


@dataclass
class Plan:
    """The routes before drawing, by segment: a net is one segment, or two or more where doglegs split it
    (named net~1, net~2, ...). Each segment's track (0 is the top track), extent along the channel and pins in
    columns, the segments of one column that take no track, the net that owns each segment, and each dogleg as
    (net, x, the segments that it joins)."""
    tracks: dict
    spans: dict
    free: list
    groups: dict
    count: int
    above: dict
    owner: dict
    doglegs: list


@dataclass
class Routing:
    height: float
    top: float
    tracks: dict
    stacks: list


def width():
    """Width of every router wire and pad: the via cut with its end-cap enclosure on both sides."""
    return round(max(tech.rule("V1_a") + 2 * tech.rule("V1_c1"), tech.rule("Vn_a") + 2 * tech.rule("Vn_c1")), 6)


def spacing():
    """The widest spacing of the three metals."""
    return max(tech.rule("M1_b"), tech.rule("Mn_b"))


def pitch():
    """Track and column pitch: the pad width plus the spacing, up to the grid."""
    return _up(width() + spacing())


def margin():
    """Centre of the outer track from the channel edge: a pin stack's pad, the spacing and half a trunk."""
    return _up(width() + spacing() + width() / 2)


def pad_length():
    """Length of a stack's middle pad that meets the Metal2 minimum area."""
    return _up(tech.rule("Mn_d") / width())


def _up(value):
    """value rounded up to the grid, in um."""
    return tech.snap_up(value) / tech.DBU_PER_UM


def _pins(pins, edge):
    if pins is None:
        raise RouteError(f"the {edge} pin list is missing")
    if isinstance(pins, (str, bytes)) or not hasattr(pins, "__iter__"):
        raise RouteError(f"the {edge} pin list {pins!r} is not a list of pins")
    found = []
    for index, pin in enumerate(pins):
        if isinstance(pin, Pin):
            net, x, metal = pin.net, pin.x, pin.metal
        else:
            try:
                net, x, metal = pin
            except (TypeError, ValueError):
                raise RouteError(f"{edge} pin {index} ({pin!r}) is not (net, x, metal)") from None
        if not isinstance(net, str) or not net:
            raise RouteError(f"{edge} pin {index} has no net name ({net!r})")
        if not isinstance(x, (int, float)) or isinstance(x, bool) or not math.isfinite(x):
            raise RouteError(f"{edge} pin {index} of net {net} has x = {x!r}, not a length in um")
        if metal not in METALS:
            raise RouteError(f"{edge} pin {index} of net {net} is on {metal!r}; pins are on {', '.join(METALS)}")
        if not tech.on_grid(x):
            raise RouteError(f"{edge} pin of net {net} at x = {x:g} um is off the {tech.grid_um():g} um grid")
        found.append(Pin(net, float(x), metal))
    return found


def _on_grid(label, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise RouteError(f"channel {label} = {value!r} is not a length in um")
    if not tech.on_grid(value):
        raise RouteError(f"channel {label} = {value:g} um is off the {tech.grid_um():g} um grid")


def branch_metal(metal):
    """A branch runs on the pin's metal when that lies under the trunk, else on the metal under the trunk."""
    trunk = METALS.index(TRUNK_METAL)
    return metal if METALS.index(metal) < trunk else METALS[trunk - 1]


def plan(x1, x2, top, bottom, height=None):
    """Check the pins and assign tracks; raises RouteError and draws nothing when it refuses."""
    _on_grid("x1", x1)
    _on_grid("x2", x2)
    top, bottom = _pins(top, "top"), _pins(bottom, "bottom")
    step = pitch()
    tol = 1e-9

    # two pins on one edge closer than a pitch would bring their branches under the spacing
    for edge, pins in (("top", top), ("bottom", bottom)):
        ordered = sorted(pins, key=lambda pin: pin.x)
        for left, right in zip(ordered, ordered[1:]):
            gap = right.x - left.x
            if gap < step - tol:
                nets = f"nets {left.net} and {right.net}" if left.net != right.net else f"net {left.net}"
                raise RouteError(f"{edge} pins of {nets} at x = {left.x:g} and {right.x:g} um are {gap:g} um apart, "
                                 f"under the {step:g} um track pitch")

    nets = {}
    for edge, pins in (("top", top), ("bottom", bottom)):
        for pin in pins:
            nets.setdefault(pin.net, []).append((edge, pin))
    if not nets:
        raise RouteError("the channel has no pins on either edge")
    single = sorted(net for net, pins in nets.items() if len(pins) < 2)
    if single:
        which = f"net {single[0]} has" if len(single) == 1 else f"nets {', '.join(single)} have"
        raise RouteError(f"{which} a single pin; a route joins two or more")

    # the room the pins' branches and jogs need along the channel
    half = width() / 2
    xs = [pin.x for pin in top + bottom]
    low, high = round(min(xs) - half, 6), round(max(xs) + half, 6)
    if low < x1 - tol or high > x2 + tol:
        raise RouteError(f"channel from x = {x1:g} to {x2:g} um is too short for its pins, whose routes reach "
                         f"from {low:g} to {high:g} um")

    # Each net is one segment until a dogleg splits it. A cycle of vertical constraints is broken by splitting
    # one of its nets between two of its columns at a free column, where a Metal2 jog joins the two parts'
    # trunks. Each dogleg takes a column a pitch from every pin and every other dogleg, so the loop ends.
    segments = {net: list(pins) for net, pins in nets.items()}
    owner = {net: net for net in nets}
    doglegs = []
    while True:
        groups = {name: _columns(pins, step) for name, pins in segments.items()}
        spans = {name: (round(min(pin.x for _edge, pin in pins) - half, 6),
                        round(max(pin.x for _edge, pin in pins) + half, 6)) for name, pins in segments.items()}
        above = _constraints(segments, owner, step)
        # a segment of one column needs no trunk; it takes a track only where another net shares its columns
        bound = {name for name, upper in above.items() if upper} | {name for upper in above.values() for name in upper}
        free = sorted(name for name, columns in groups.items() if len(columns) == 1 and name not in bound)
        try:
            tracks = _left_edge(spans, {name: upper for name, upper in above.items() if name not in free})
            break
        except _Cycle as cycle:
            split = _dogleg(cycle.names, segments, groups, x1, x2, step)
            names = ", ".join(dict.fromkeys(owner[name] for name in cycle.names))
            if split is None:
                raise RouteError(f"vertical constraints form a cycle through nets {names}, and no column is free "
                                 f"for a dogleg that would break it") from None
            name, x, left, right = split
            net = owner.pop(name)
            del segments[name]
            parts = [f"{net}~{len(doglegs) * 2 + index + 1}" for index in (0, 1)]
            for part, pins in zip(parts, (left, right)):
                segments[part] = pins + [("dogleg", Pin(net, x, DOGLEG_METAL))]
                owner[part] = net
            doglegs.append((net, x))

    # each dogleg joins the two segments that hold its column, which later splits may have renamed
    doglegs = [(net, x) + tuple(sorted(name for name, pins in segments.items()
                                       if ("dogleg", Pin(net, x, DOGLEG_METAL)) in pins)) for net, x in doglegs]
    count = max(tracks.values()) + 1 if tracks else 0
    result = Plan(tracks, spans, free, groups, count, above, owner, doglegs)
    if height is not None and channel_height(count) > height + tol:
        raise RouteError(f"channel height {height:g} um is too low for {count} tracks, which need "
                         f"{channel_height(count):g} um")
    return result


def _constraints(segments, owner, step):
    """Vertical constraints: the segment of a top pin runs above the segment of another net's bottom pin in the
    same column. Returns each segment's set of segments above it."""
    above = {name: set() for name in segments}
    tops = [(name, pin) for name, pins in segments.items() for edge, pin in pins if edge == "top"]
    bottoms = [(name, pin) for name, pins in segments.items() for edge, pin in pins if edge == "bottom"]
    for upper, high in tops:
        for lower, low in bottoms:
            if owner[upper] != owner[lower] and abs(high.x - low.x) < step - 1e-9:
                above[lower].add(upper)
    return above


def _dogleg(cycle, segments, groups, x1, x2, step):
    """A split that breaks the cycle: a segment, the free x of its dogleg, and its pins left and right of the
    split. The segment must lie below the next one in the cycle at one column and above the one before at
    another, and the split goes between those columns. None when the channel has no free column."""
    taken = [pin.x for pins in segments.values() for _edge, pin in pins]
    options = []
    for index, name in enumerate(cycle):
        upper, lower = cycle[(index + 1) % len(cycle)], cycle[index - 1]
        columns = groups[name]
        below_upper = [k for k, column in enumerate(columns) if _facing(column, "bottom", segments[upper], step)]
        above_lower = [k for k, column in enumerate(columns) if _facing(column, "top", segments[lower], step)]
        for a in below_upper:
            for b in above_lower:
                for gap in range(min(a, b), max(a, b)):
                    found = _free_column(columns[gap], columns[gap + 1], taken, x1, x2, step)
                    if found is not None:
                        x, distance = found
                        left = [item for column in columns[:gap + 1] for item in column]
                        right = [item for column in columns[gap + 1:] for item in column]
                        options.append((distance, len(options), (name, x, left, right)))
    # the dogleg nearest the middle of its gap, so one that stands inside a gap where any does
    return min(options)[2] if options else None


def _facing(column, edge, others, step):
    """Whether a pin of the column on this edge shares its column with another segment's pin on the other edge."""
    other_edge = "top" if edge == "bottom" else "bottom"
    return any(pin_edge == edge and other == other_edge and abs(pin.x - facing.x) < step - 1e-9
               for pin_edge, pin in column for other, facing in others)


def _free_column(left, right, taken, x1, x2, step):
    """The x nearest the middle between two columns that lies a pitch from every pin and inside the channel,
    with its distance from that middle: between the two columns where there is room, else beside them, where
    both parts' trunks reach out to it. None when the channel has no such place."""
    half = width() / 2
    middle = (max(pin.x for _edge, pin in left) + min(pin.x for _edge, pin in right)) / 2
    low, high = x1 + half, x2 - half
    grid = tech.grid_um()
    candidates = {round(low, 6), round(high, 6), round(round(middle / grid) * grid, 6)}
    candidates |= {round(x + sign * step, 6) for x in taken for sign in (-1, 1)}
    fits = [x for x in candidates
            if low - 1e-9 <= x <= high + 1e-9 and all(abs(x - other) >= step - 1e-9 for other in taken)]
    if not fits:
        return None
    x = min(fits, key=lambda x: (abs(x - middle), x))
    return x, abs(x - middle)


def _columns(pins, step):
    """A net's pins grouped into columns: pins closer than a pitch, chained, in order of x."""
    columns = []
    for edge, pin in sorted(pins, key=lambda item: item[1].x):
        if columns and pin.x - columns[-1][-1][1].x < step - 1e-9:
            columns[-1].append((edge, pin))
        else:
            columns.append([(edge, pin)])
    return columns


def _left_edge(spans, above):
    """Tracks from the top down, each filled in order of left ends with the segments whose upper segments already
    have a track; raises _Cycle on a cycle of constraints."""
    waiting = set(above)
    tracks = {}
    track = 0
    tol = 1e-9
    while waiting:
        ready = sorted((net for net in waiting if not (above[net] & waiting)), key=lambda net: (spans[net][0], net))
        if not ready:
            raise _Cycle(_cycle(above, waiting))
        edge = None
        for net in ready:
            left, right = spans[net]
            if edge is None or left >= edge + spacing() - tol:
                tracks[net] = track
                edge = right
        waiting -= {net for net, index in tracks.items() if index == track}
        track += 1
    return tracks


def _cycle(above, waiting):
    """One cycle among the waiting nets, in order, starting from its least name."""
    start = min(waiting)
    path, seen = [start], {start: 0}
    net = start
    while True:
        net = min(above[net] & waiting)
        if net in seen:
            loop = path[seen[net]:]
            first = loop.index(min(loop))
            return loop[first:] + loop[:first]
        seen[net] = len(path)
        path.append(net)


def channel_height(count):
    """Height of a channel with count tracks: a margin at each edge and a pitch between tracks."""
    if count == 0:
        return _up(2 * margin() - pitch())
    return round(2 * margin() + (count - 1) * pitch(), 6)


def density(top, bottom):
    """The greatest number of nets whose trunks cross one column, with their spacing counted; a channel needs at
    least this many tracks."""
    routes = plan(-1e6, 1e6, top, bottom)
    ends = sorted({left for left, _right in routes.spans.values()})
    best = 0
    for x in ends:
        crossing = sum(1 for net, (left, right) in routes.spans.items()
                       if net in routes.tracks and left - 1e-9 <= x < right + spacing() - 1e-9)
        best = max(best, crossing)
    return best


def route(cell, x1, x2, y, top, bottom, height=None):
    """Route the channel from x1 to x2 (um) with its bottom edge at y into cell. top and bottom are lists of
    (net, x, metal) or Pin. Returns the height used, the top edge, each segment's track and the via stacks
    drawn, one record a junction."""
    _on_grid("y", y)
    routes = plan(x1, x2, top, bottom, height)
    used = channel_height(routes.count) if height is None else height
    y_top = round(y + used, 6)
    middle = tech.snap((y + y_top) / 2) / tech.DBU_PER_UM
    half = width() / 2
    stacks = []

    def track_y(name):
        return round(y_top - margin() - routes.tracks[name] * pitch(), 6)

    for name in sorted(routes.groups):
        columns, net = routes.groups[name], routes.owner[name]
        y_net = middle if name in routes.free else track_y(name)
        for edge, pin in (item for column in columns for item in column if item[0] != "dogleg"):
            stacks += _pin_stack(cell, net, edge, pin, y, y_top)
            edge_y = y_top if edge == "top" else y
            draw.box(cell, branch_metal(pin.metal), pin.x - half, min(edge_y, y_net), pin.x + half,
                     max(edge_y, y_net))
        # a segment of one column joins its branches with no trunk, and its stack spans only its branch metals
        trunk = len(columns) > 1
        centres = [_join(cell, net, column, y_net, trunk, stacks) for column in columns]
        if trunk:
            draw.box(cell, TRUNK_METAL, min(centres) - half, y_net - half, max(centres) + half, y_net + half)
    # each dogleg's jog between the tracks of the two segments that it joins, whose stacks end it
    for _net, x, first, second in routes.doglegs:
        ends = [track_y(part) for part in (first, second)]
        draw.box(cell, DOGLEG_METAL, x - half, min(ends), x + half, max(ends))
    return Routing(used, y_top, dict(routes.tracks), stacks)


def _join(cell, net, column, y_net, trunk, stacks):
    """Jogs on each branch metal of one column at y_net, and the one stack that joins them (up to the trunk when
    there is one); returns the stack's x."""
    half = width() / 2
    metals = sorted({branch_metal(pin.metal) for _edge, pin in column}, key=METALS.index)
    # the stack sits on a branch of the lowest metal, so that a middle pad can grow along that branch
    edge, anchor = next((edge, pin) for edge, pin in column if branch_metal(pin.metal) == metals[0])
    for metal in metals:
        xs = [pin.x for _edge, pin in column if branch_metal(pin.metal) == metal] + [anchor.x]
        if max(xs) > min(xs):
            draw.box(cell, metal, min(xs) - half, y_net - half, max(xs) + half, y_net + half)
    high = TRUNK_METAL if trunk else metals[-1]
    if high != metals[0]:
        stacks.append(stack(cell, net, anchor.x, y_net, metals[0], high, set(metals), 1 if edge == "top" else -1))
    return anchor.x


def _pin_stack(cell, net, edge, pin, y, y_top):
    """A stack at the pin where its metal lies above the branch metal, inside the channel edge."""
    metal = branch_metal(pin.metal)
    if metal == pin.metal:
        return []
    half = width() / 2
    centre = y_top - half if edge == "top" else y + half
    toward = 1 if edge == "top" else -1
    return [stack(cell, net, pin.x, round(centre, 6), metal, pin.metal, {metal, pin.metal}, toward)]


def stack(cell, net, x, y, low, high, widened, toward):
    """Vias from low up to high at (x, y). A middle metal that no wire joins gets a pad of the minimum area,
    grown toward the pin (toward = 1 up, -1 down)."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last):
        (draw.via1 if level == 0 else draw.via2)(cell, x, y)
    half = width() / 2
    for level in range(first + 1, last):
        metal = METALS[level]
        if metal in widened:
            continue
        reach = pad_length() - half
        if toward > 0:
            draw.box(cell, metal, x - half, y - half, x + half, y + reach)
        else:
            draw.box(cell, metal, x - half, y - reach, x + half, y + half)
    return Stack(net, x, y, low, high)
