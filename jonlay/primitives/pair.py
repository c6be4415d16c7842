"""Common-centroid MOS pair in one row (ABBA) or two (AB over BA, ABBA over BAAB), inside its own guard ring."""

from jonlay import devices
from jonlay.primitives.group import Device, group

PATTERNS = ("abba", "ab_ba", "abba_baab")
MAX_FINGERS = 32
PORTS = ["ga", "gb", "da", "db", "s", "b"]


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
    members = {"A": Device("A", "ga", "da", "s"), "B": Device("B", "gb", "db", "s")}
    layout_text = " over ".join(reversed(letters))
    return group(kind, w, l, members, letters, name=name, layout=layout, labels=labels, order=PORTS[:-1],
                 title=f"{kind} common-centroid pair {layout_text}, w={w} um l={l} um a finger")
