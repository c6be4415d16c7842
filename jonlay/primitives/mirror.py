"""Mirror array: a diode device and N legs, each leg a mirror device with an enable switch in series, in one row."""

from dataclasses import dataclass


from jonlay import devices, draw, tech
from jonlay.netlist import subcircuit
from jonlay.primitives import mosrow

MAX_LEGS = 16
PIN_LENGTH = 0.6


@dataclass
class Mirror:
    cell: object
    spice: str
    ports: list
    order: list
    fingers: list
    inner: tuple
    # the layout that holds the cell, kept alive with it
    layout: object = None


def ports(legs):
    return ["g", "out", "s", "b"] + [f"en{leg}" for leg in range(legs)]


def mirror_name(kind, legs, w, l):
    return f"mirror_{kind}_n{legs}_w{w:g}_l{l:g}".replace(".", "p")


def order(legs):
    """Slots left to right: the legs' switches on the outside of their mirror devices, the diode in the middle."""
    half = legs // 2
    slots = []
    for leg in range(half):
        slots += [("S", leg), ("M", leg)]
    slots.append(("D", None))
    for leg in range(half, legs):
        slots += [("M", leg), ("S", leg)]
    return slots


def mirror(kind, w, l, legs, switch_w=0.5, switch_l=0.13, name=None, layout=None, labels=True):
    """Draw the array; w and l of the diode and of each leg's mirror device, and of the switches, in um.
    Ports g (the diode's gate and drain), out (the legs' switches), s, b and en0 to en(N-1)."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"kind {kind!r} is not nmos or pmos")
    if not isinstance(legs, int) or isinstance(legs, bool):
        raise ValueError(f"legs = {legs!r} is not a whole number")
    if legs < 1 or legs > MAX_LEGS:
        raise ValueError(f"legs = {legs} is outside 1 to {MAX_LEGS}")
    devices.check(kind, {"w": devices.um_text(w), "l": devices.um_text(l)})
    devices.check(kind, {"w": devices.um_text(switch_w), "l": devices.um_text(switch_l)})

    layout = layout or tech.new_layout()
    name = name or mirror_name(kind, legs, w, l)
    cell = layout.create_cell(name)

    # one row: a dummy at each end, each switch beside its leg's mirror device on the outside
    sequence = order(legs)
    slots = [("DL", kind, w, l, ("b", "b", "b"), "b")]
    for role, leg in sequence:
        outer_left = leg is not None and leg < legs // 2
        if role == "D":
            slots.append(("MD", kind, w, l, ("s", "g", "g"), "b"))
        elif role == "M":
            nets = (f"x{leg}", "g", "s") if outer_left else ("s", "g", f"x{leg}")
            slots.append((f"MM{leg}", kind, w, l, nets, "b"))
        else:
            nets = ("out", f"en{leg}", f"x{leg}") if outer_left else (f"x{leg}", f"en{leg}", "out")
            slots.append((f"MS{leg}", kind, switch_w, switch_l, nets, "b"))
    slots.append(("DR", kind, w, l, ("b", "b", "b"), "b"))
    placed = mosrow.place_row(cell, slots, 0.0, 0.0)
    dummies = [placed[0], placed[-1]]
    fingers = placed[1:-1]

    pitch = mosrow.TRACK_PITCH
    top = max(finger.top for finger in fingers)
    track_y = {"s": mosrow.snap(top + mosrow.DIFFUSION_TRACK_OFFSET),
               "out": mosrow.snap(top + mosrow.DIFFUSION_TRACK_OFFSET + pitch),
               "g": mosrow.snap(-mosrow.GATE_TRACK_OFFSET)}
    enable_y = mosrow.snap(-mosrow.GATE_TRACK_OFFSET - pitch)

    # gates, diffusions to their tracks, and the series junctions beside each switch
    spans = {net: [] for net in track_y}
    enables = {}
    for index, finger in enumerate(fingers):
        left, gate, right = finger.nets
        if gate == "g":
            mosrow.gate_track(cell, finger, track_y["g"])
            spans["g"].append(finger.gate_centre)
        else:
            mosrow.gate_track(cell, finger, enable_y)
            enables[gate] = finger.gate_centre
        for side, net in ((0, left), (1, right)):
            if net in ("s", "out"):
                mosrow.strip_track(cell, finger, side, track_y[net])
                spans[net].append(finger.strip_centre(side))
            elif net.startswith("x") and side == 1:
                neighbour = fingers[index + 1]
                x1, y1, _x2, y2 = finger.strip(1)
                _nx1, ny1, nx2, ny2 = neighbour.strip(0)
                draw.box(cell, "Metal1", x1, max(y1, ny1), nx2, min(y2, ny2))
        if finger.name == "MD":
            diode_drain(cell, finger, track_y["g"])
    ties = [mosrow.tie_off(cell, dummy) for dummy in dummies]
    for net, y_track in track_y.items():
        mosrow.track(cell, y_track, min(spans[net]), max(spans[net]))

    ring = mosrow.ring_around(cell, fingers, dummies, ties, name, labels)

    # ports
    half = mosrow.TRACK_WIDTH / 2
    for net, y_track in track_y.items():
        end = max(spans[net]) + half
        draw.pin(cell, "Metal2", net, end - PIN_LENGTH, y_track - half, end, y_track + half, labels)
    for net, x in enables.items():
        draw.pin(cell, "Metal2", net, x - half, enable_y + half - PIN_LENGTH, x + half, enable_y + half, labels)

    names = ports(legs)
    lines = [finger.spice for finger in dummies + fingers]
    spice = subcircuit(name, names, lines, title=f"{kind} mirror array, diode and {legs} switched legs, "
                       f"w={w} um l={l} um, switches w={switch_w} um l={switch_l} um")
    labels_order = [("D" if role == "D" else f"{role}{leg}") for role, leg in sequence]
    return Mirror(cell, spice, names, labels_order, fingers, ring.inner, layout)


def diode_drain(cell, finger, y_track):
    """Join the diode's drain strip (right) to its gate stub below the Activ."""
    x1, y1, x2, _y2 = finger.strip(1)
    centre = finger.gate_centre
    half = tech.rule("Cnt_a") / 2
    bottom = y_track
    # the bar stays one Metal1 space below the source strip's end
    bar_top = mosrow.snap(y1 - tech.rule("M1_b"))
    draw.box(cell, "Metal1", x1, bar_top, x2, y1 + tech.grid_um() * 2)
    draw.box(cell, "Metal1", centre - half, bottom, x2, bar_top)
