"""Matched group of MOS devices drawn from rows of keys, one unit finger a key, inside its own guard ring; and the
unit-device row, whose devices are k unit fingers each spread about the row's centre."""

from dataclasses import dataclass

from jonlay import devices, draw, tech
from jonlay.netlist import check_name, subcircuit
from jonlay.primitives import mosrow

MAX_ROWS = 8
MAX_SLOTS = 48
# the Metal3 columns that join a net's tracks, out from the end dummies
COLUMN_OFFSET = 0.5
PIN_LENGTH = 0.6


@dataclass(frozen=True)
class Device:
    """One device of a group: its name, the nets of its gate, drain and source, and its finger's w and l in um
    where they differ from the group's."""
    name: str
    gate: str
    drain: str
    source: str
    w: float | None = None
    l: float | None = None


@dataclass
class Group:
    cell: object
    spice: str
    ports: list
    rows: tuple
    fingers: list
    inner: tuple
    # every Metal2 track by net, as (y, x1, x2) in um, first row first
    tracks: dict
    outer: tuple = None
    # the layout that holds the cell, kept alive with it
    layout: object = None


def parse_rows(rows):
    """Rows as tuples of keys, bottom row first. A row is a list of keys, a string of keys separated by spaces
    ("3 5 4 6"), or a string of one-letter keys ("ABBA")."""
    if isinstance(rows, str) or not hasattr(rows, "__iter__"):
        raise ValueError(f"rows {rows!r} is not a list of rows")
    parsed = []
    for row in rows:
        if isinstance(row, str):
            keys = tuple(row.split()) if " " in row.strip() else tuple(row)
        elif hasattr(row, "__iter__"):
            keys = tuple(row)
        else:
            raise ValueError(f"row {row!r} is not a list of keys")
        if not keys or not all(isinstance(key, str) and key for key in keys):
            raise ValueError(f"row {row!r} holds no keys or a key that is not a name")
        parsed.append(keys)
    if not parsed or len(parsed) > MAX_ROWS:
        raise ValueError(f"{len(parsed)} rows; a group has 1 to {MAX_ROWS}")
    if len({len(keys) for keys in parsed}) != 1:
        raise ValueError(f"rows of unequal length {[len(keys) for keys in parsed]}")
    if len(parsed[0]) > MAX_SLOTS:
        raise ValueError(f"rows of {len(parsed[0])} fingers; a row holds at most {MAX_SLOTS}")
    return tuple(parsed)


def _devices(members, keys):
    if not isinstance(members, dict) or not members:
        raise ValueError("the group names no devices")
    for key, device in members.items():
        if not isinstance(device, Device):
            raise ValueError(f"device {key!r} is {device!r}, not a Device")
        for net in (device.name, device.gate, device.drain, device.source):
            check_name(net)
    unknown = sorted({key for row in keys for key in row} - set(members))
    if unknown:
        raise ValueError(f"rows name {', '.join(unknown)}, which no device of the group is")
    unused = sorted(set(members) - {key for row in keys for key in row})
    if unused:
        raise ValueError(f"device {', '.join(unused)} has no finger in the rows")
    names = [device.name for device in members.values()]
    if len(set(names)) != len(names):
        raise ValueError(f"device names repeat: {', '.join(names)}")


def group(kind, w, l, members, rows, bulk="b", name=None, layout=None, labels=True, title=None, order=(),
          dummies=True, mirrored=False):
    """Draw the group; w and l of one unit finger in um, members maps each key of the rows to its Device. Every
    row has a dummy at each end on bulk unless dummies is false. Ports: the nets named in order, then the other
    nets of the devices in order of first use, then bulk; tracks follow the same order, and with mirrored every
    second row takes its tracks in the reverse order, so that two nets of neighbouring tracks get the same
    wire over two rows."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"kind {kind!r} is not nmos or pmos")
    keys = parse_rows(rows)
    _devices(members, keys)
    check_name(bulk)
    sizes = {key: (device.w or w, device.l or l) for key, device in members.items()}
    for size in set(sizes.values()) | {(w, l)}:
        devices.check(kind, {"w": devices.um_text(size[0]), "l": devices.um_text(size[1])})
    nets = list(order)
    for device in members.values():
        for net in (device.gate, device.drain, device.source):
            if net not in nets:
                nets.append(net)
    used = {net for device in members.values() for net in (device.gate, device.drain, device.source)}
    if set(nets) - used or len(set(nets)) != len(nets):
        raise ValueError(f"net order {', '.join(order)} names a net twice or one that no device uses")
    if bulk in nets:
        raise ValueError(f"bulk {bulk} is also a device's net; the group joins bulk only at its ring")

    layout = layout or tech.new_layout()
    name = name or f"group_{kind}"
    cell = layout.create_cell(name)
    gate_tracks = [net for net in nets if any(device.gate == net for device in members.values())]
    diffusion_tracks = [net for net in nets if any(net in (device.drain, device.source)
                                                  for device in members.values())]
    pitch = mosrow.TRACK_PITCH
    gate_band = mosrow.GATE_TRACK_OFFSET + pitch * (len(gate_tracks) - 1) + pitch / 2
    diffusion_band = mosrow.DIFFUSION_TRACK_OFFSET + pitch * (len(diffusion_tracks) - 1) + pitch / 2

    # rows: a dummy at each end; a device's fingers alternate their source side
    fingers, end_dummies, row_of = [], [], {}
    gate_y, diffusion_y = {}, {}
    y = 0.0
    count = {key: 0 for key in members}
    for row, text in enumerate(keys):
        slots = [(f"D{row}L", kind, w, l, (bulk, bulk, bulk), bulk)] if dummies else []
        for key in text:
            device = members[key]
            count[key] += 1
            index = count[key]
            if index % 2:
                terminals = (device.source, device.gate, device.drain)
            else:
                terminals = (device.drain, device.gate, device.source)
            label = f"{device.name}_{index}" if device.name[-1].isdigit() else f"{device.name}{index}"
            slots.append((label, kind, *sizes[key], terminals, bulk))
        if dummies:
            slots.append((f"D{row}R", kind, w, l, (bulk, bulk, bulk), bulk))
        placed = mosrow.place_row(cell, slots, 0.0, y)
        row_of.update((finger.name, row) for finger in placed)
        if dummies:
            end_dummies += [placed[0], placed[-1]]
            placed = placed[1:-1]
        fingers += placed
        flip = mirrored and row % 2
        for offset, net in enumerate(reversed(gate_tracks) if flip else gate_tracks):
            gate_y.setdefault(net, []).append(mosrow.snap(y - mosrow.GATE_TRACK_OFFSET - offset * pitch))
        top = max(finger.top for finger in placed)
        for offset, net in enumerate(reversed(diffusion_tracks) if flip else diffusion_tracks):
            diffusion_y.setdefault(net, []).append(mosrow.snap(top + mosrow.DIFFUSION_TRACK_OFFSET + offset * pitch))
        y = mosrow.snap(top + diffusion_band + gate_band)

    # gates and diffusions onto their tracks in the row's own bands
    for finger in fingers:
        row = row_of[finger.name]
        mosrow.gate_track(cell, finger, gate_y[finger.nets[1]][row])
        for side in (0, 1):
            mosrow.strip_track(cell, finger, side, diffusion_y[finger.nets[2 * side]][row])
    ties = [mosrow.tie_off(cell, dummy) for dummy in end_dummies]

    # a net on more than one track gets a Metal3 column: gate-only nets at the left, the others at the right
    left = min(finger.left for finger in end_dummies or fingers)
    right = max(finger.right for finger in end_dummies or fingers)
    ends = {}
    for net in nets:
        xs = [finger.gate_centre for finger in fingers if finger.nets[1] == net]
        xs += [finger.strip_centre(side) for finger in fingers for side in (0, 1) if finger.nets[2 * side] == net]
        ends[net] = [min(xs), max(xs)]
    joined = [net for net in nets if len(gate_y.get(net, [])) + len(diffusion_y.get(net, [])) > 1]
    on_left = [net for net in joined if net not in diffusion_y]
    on_right = [net for net in joined if net in diffusion_y]
    columns = {}
    for offset, net in enumerate(on_left):
        columns[net] = mosrow.snap(left - COLUMN_OFFSET - offset * pitch)
    for offset, net in enumerate(on_right):
        columns[net] = mosrow.snap(right + COLUMN_OFFSET + offset * pitch)
    tracks = {}
    # a net with one finger has a track no longer than its via, which alone would be under Metal2's least area
    shortest = tech.snap_up(tech.rule("Mn_d") / mosrow.TRACK_WIDTH) / tech.DBU_PER_UM - mosrow.TRACK_WIDTH
    for net in nets:
        ys = gate_y.get(net, []) + diffusion_y.get(net, [])
        x1, x2 = ends[net]
        if x2 - x1 < shortest:
            x2 = mosrow.snap(x1 + shortest)
        if net in columns:
            x1, x2 = min(x1, columns[net]), max(x2, columns[net])
            mosrow.column(cell, columns[net], min(ys), max(ys))
            for y_track in ys:
                draw.via2(cell, columns[net], y_track)
        tracks[net] = []
        for y_track in ys:
            mosrow.track(cell, y_track, x1, x2)
            tracks[net].append((y_track, x1, x2))

    ring = mosrow.ring_around(cell, fingers, end_dummies, ties, name, labels, net=bulk)

    # ports at the right end of each net's first track
    half = mosrow.TRACK_WIDTH / 2
    for net in nets:
        y_track, _x1, x2 = tracks[net][0]
        end = x2 + half
        draw.pin(cell, "Metal2", net, end - PIN_LENGTH, y_track - half, end, y_track + half, labels)

    ports = nets + [bulk]
    lines = [finger.spice for finger in end_dummies + fingers]
    pattern = " over ".join(" ".join(row) for row in reversed(keys))
    spice = subcircuit(name, ports, lines, title=title or f"{kind} matched group {pattern}, w={w} um l={l} um a finger")
    return Group(cell, spice, ports, keys, fingers, ring.inner, tracks, ring.outer, layout)


def spread(units, capacity=MAX_SLOTS):
    """Keys of one row in which each device's units lie symmetric about the row's centre, from units (key to
    count). Every count but at most one must be even; an odd one puts a unit at the centre. The order does not
    depend on the order of units: devices are taken by name, and at each step the device furthest behind its
    share takes the next pair of slots from the centre out."""
    if not isinstance(units, dict) or not units:
        raise ValueError("the row names no devices")
    for key, count in units.items():
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise ValueError(f"device {key} has {count!r} units, not a whole number of at least 1")
    total = sum(units.values())
    if total > capacity:
        raise ValueError(f"{total} units are past the row's capacity of {capacity}")
    odd = sorted(key for key, count in units.items() if count % 2)
    if len(odd) > 1:
        raise ValueError(f"devices {', '.join(odd)} have odd unit counts; only one unit can sit at the centre")
    slots = [None] * total
    centre = total // 2
    if odd:
        slots[centre] = odd[0]
    pairs = {key: count // 2 for key, count in sorted(units.items())}
    given = {key: 0 for key in pairs}
    # slot pairs from the centre out
    for left in range(centre - 1, -1, -1):
        right = total - 1 - left
        key = min((key for key in pairs if given[key] < pairs[key]),
                  key=lambda key: ((given[key] + 0.5) / pairs[key], key))
        given[key] += 1
        slots[left] = slots[right] = key
    return tuple(slots)


def unit_row(kind, w, l, members, units, bulk="b", capacity=MAX_SLOTS, name=None, layout=None, labels=True):
    """A row of unit fingers (w and l in um) in which device key has units[key] fingers, each device's units
    spread about the row's centre, with a dummy at each end."""
    keys = spread(units, capacity)
    text = f"{kind} unit-device row, " + ", ".join(f"{members[key].name} x{count}" for key, count in
                                                    sorted(units.items()) if key in members)
    return group(kind, w, l, members, [keys], bulk=bulk, name=name, layout=layout, labels=labels,
                 title=f"{text}, w={w} um l={l} um a unit")
