"""Common-centroid MOS pair in one row (ABBA) or two (AB over BA, ABBA over BAAB), inside its own guard ring."""

from dataclasses import dataclass

from jonlay import devices, draw, tech
from jonlay.netlist import subcircuit
from jonlay.primitives import mosrow

PATTERNS = ("abba", "ab_ba", "abba_baab")
MAX_FINGERS = 32
# the Metal3 columns that join the two rows' tracks, out from the end dummies
COLUMN_OFFSET = 0.5
PIN_LENGTH = 0.6
PORTS = ["ga", "gb", "da", "db", "s", "b"]


@dataclass
class Pair:
    cell: object
    spice: str
    ports: list
    rows: tuple
    fingers: list
    inner: tuple
    # the layout that holds the cell, kept alive with it
    layout: object = None


def rows(pattern, fingers):
    """Letters of each row, bottom row first, for a pattern and a finger count a side."""
    if pattern not in PATTERNS:
        raise ValueError(f"pattern {pattern!r} is not one of {', '.join(PATTERNS)}")
    if not isinstance(fingers, int) or isinstance(fingers, bool):
        raise ValueError(f"fingers = {fingers!r} is not a whole number")
    if fingers < 2 or fingers > MAX_FINGERS:
        raise ValueError(f"fingers = {fingers} a side is outside 2 to {MAX_FINGERS}")
    if pattern == "abba_baab":
        if fingers % 4:
            raise ValueError(f"ABBA over BAAB needs a multiple of 4 fingers a side, not {fingers}")
        return ("ABBA" * (fingers // 4), "BAAB" * (fingers // 4))
    if fingers % 2:
        raise ValueError(f"{pattern} needs an even number of fingers a side, not {fingers}")
    if pattern == "abba":
        return ("ABBA" * (fingers // 2),)
    return ("AB" * (fingers // 2), "BA" * (fingers // 2))


def pair_name(kind, pattern, fingers, w, l):
    return f"pair_{kind}_{pattern}_n{fingers}_w{w:g}_l{l:g}".replace(".", "p")


def pair(kind, w, l, fingers, pattern="abba", name=None, layout=None, labels=True):
    """Draw the pair; w and l of one finger in um, fingers a side. Ports ga gb da db s b."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"kind {kind!r} is not nmos or pmos")
    letters = rows(pattern, fingers)
    devices.check(kind, {"w": devices.um_text(w), "l": devices.um_text(l)})
    return draw_rows(kind, w, l, letters, name or pair_name(kind, pattern, fingers, w, l), layout, labels)


def draw_rows(kind, w, l, letters, name, layout=None, labels=True):
    """The pair from explicit rows of A and B letters."""
    layout = layout or tech.new_layout()
    cell = layout.create_cell(name)
    gate_nets = {"A": "ga", "B": "gb"}
    drain_nets = {"A": "da", "B": "db"}
    gate_tracks = ("ga", "gb")
    diffusion_tracks = ("da", "db", "s")

    pitch = mosrow.TRACK_PITCH
    gate_band = mosrow.GATE_TRACK_OFFSET + pitch * (len(gate_tracks) - 1) + pitch / 2
    diffusion_band = mosrow.DIFFUSION_TRACK_OFFSET + pitch * (len(diffusion_tracks) - 1) + pitch / 2

    # rows: a dummy at each end, A and B alternate their source side
    fingers, dummies, track_y, row_of = [], [], {}, {}
    y = 0.0
    count = {"A": 0, "B": 0}
    for row, text in enumerate(letters):
        slots = [(f"D{row}L", kind, w, l, ("b", "b", "b"), "b")]
        for letter in text:
            count[letter] += 1
            index = count[letter]
            if index % 2:
                nets = ("s", gate_nets[letter], drain_nets[letter])
            else:
                nets = (drain_nets[letter], gate_nets[letter], "s")
            slots.append((f"{letter}{index}", kind, w, l, nets, "b"))
        slots.append((f"D{row}R", kind, w, l, ("b", "b", "b"), "b"))
        placed = mosrow.place_row(cell, slots, 0.0, y)
        row_of.update((finger.name, row) for finger in placed)
        dummies += [placed[0], placed[-1]]
        fingers += placed[1:-1]
        for offset, net in enumerate(gate_tracks):
            track_y.setdefault(net, []).append(mosrow.snap(y - mosrow.GATE_TRACK_OFFSET - offset * pitch))
        top = placed[1].top
        for offset, net in enumerate(diffusion_tracks):
            track_y.setdefault(net, []).append(mosrow.snap(top + mosrow.DIFFUSION_TRACK_OFFSET + offset * pitch))
        y = mosrow.snap(top + diffusion_band + gate_band)

    # gates and diffusions onto their tracks in the row's own bands
    for finger in fingers:
        row = row_of[finger.name]
        mosrow.gate_track(cell, finger, track_y[finger.nets[1]][row])
        for side in (0, 1):
            mosrow.strip_track(cell, finger, side, track_y[finger.nets[2 * side]][row])
    ties = [mosrow.tie_off(cell, dummy) for dummy in dummies]

    # tracks across the row; with two rows, Metal3 columns at the sides join each net's two tracks
    left = min(finger.left for finger in dummies)
    right = max(finger.right for finger in dummies)
    spans = {}
    for net in gate_tracks + diffusion_tracks:
        xs = [finger.gate_centre for finger in fingers if finger.nets[1] == net]
        xs += [finger.strip_centre(side) for finger in fingers for side in (0, 1) if finger.nets[2 * side] == net]
        spans[net] = [min(xs), max(xs)]
    columns = {}
    if len(letters) > 1:
        for offset, net in enumerate(gate_tracks):
            columns[net] = mosrow.snap(left - COLUMN_OFFSET - offset * pitch)
        for offset, net in enumerate(diffusion_tracks):
            columns[net] = mosrow.snap(right + COLUMN_OFFSET + offset * pitch)
        for net, x in columns.items():
            spans[net] = [min(spans[net][0], x), max(spans[net][1], x)]
            mosrow.column(cell, x, min(track_y[net]), max(track_y[net]))
            for y_track in track_y[net]:
                draw.via2(cell, x, y_track)
    for net, ys in track_y.items():
        for y_track in ys:
            mosrow.track(cell, y_track, *spans[net])

    ring = mosrow.ring_around(cell, fingers, dummies, ties, name, labels)

    # ports at the right end of the first row's tracks
    for net in gate_tracks + diffusion_tracks:
        y_track = track_y[net][0]
        end = spans[net][1] + mosrow.TRACK_WIDTH / 2
        half = mosrow.TRACK_WIDTH / 2
        draw.pin(cell, "Metal2", net, end - PIN_LENGTH, y_track - half, end, y_track + half, labels)

    lines = [finger.spice for finger in dummies + fingers]
    layout_text = " over ".join(reversed(letters))
    spice = subcircuit(name, PORTS, lines, title=f"{kind} common-centroid pair {layout_text}, "
                       f"w={w} um l={l} um a finger")
    return Pair(cell, spice, list(PORTS), tuple(letters), fingers, ring.inner, layout)
