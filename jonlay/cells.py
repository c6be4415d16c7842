"""Every cell that the build draws and signoff judges, by name."""

from jonlay.blocks.buffer import buffer
from jonlay.blocks.ladder import ladder
from jonlay.blocks.ring_test import ring_test
from jonlay.primitives.mirror import mirror, mirror_name
from jonlay.primitives.pair import pair, pair_name
from jonlay.primitives.resistor_array import resistor_array

# resistor-array sweep: units, width, length, pitch (um); merged and separate implants, odd and even counts
ARRAY_SWEEP = (
    (2, 2.0, 5.0, 3.0),
    (4, 0.5, 10.0, 0.86),
    (5, 0.8, 40.0, 1.7),
    (8, 1.0, 20.0, 1.36),
)

# guard-ring sweep: guarded box width and height, ring width (um)
RING_SWEEP = (
    (10.0, 10.0, 0.6),
    (40.0, 6.0, 1.0),
)

# n-well ring sweep around one PMOS, the same fields
NRING_SWEEP = (
    (10.0, 10.0, 1.0),
    (30.0, 8.0, 1.2),
)

# pair sweep: kind, pattern, fingers a side, finger w and l (um); ABBA over BAAB needs a multiple of 4
PAIR_SWEEP = (
    ("nmos", "abba", 2, 0.5, 0.13),
    ("nmos", "abba", 4, 1.0, 1.0),
    ("nmos", "ab_ba", 2, 3.1, 10.0),
    ("nmos", "ab_ba", 4, 0.15, 0.5),
    ("nmos", "abba_baab", 4, 2.0, 0.5),
    ("nmos", "abba_baab", 8, 0.3, 0.13),
    ("pmos", "abba", 2, 10.0, 3.0),
    ("pmos", "abba", 4, 0.5, 0.13),
    ("pmos", "ab_ba", 2, 10.0, 3.0),
    ("pmos", "ab_ba", 4, 1.0, 2.0),
    ("pmos", "abba_baab", 4, 0.3, 1.0),
    ("pmos", "abba_baab", 8, 1.0, 0.5),
)

# mirror-array sweep: kind, legs, w and l of the diode and leg devices (um)
MIRROR_SWEEP = (
    ("nmos", 2, 0.15, 10.0),
    ("nmos", 4, 0.5, 2.0),
    ("nmos", 8, 1.0, 1.0),
    ("pmos", 4, 1.0, 4.0),
)


def array_name(units, width, length, pitch):
    return f"rarray_n{units}_w{width:g}_l{length:g}_p{pitch:g}".replace(".", "p")


def ring_name(width, height, ring, well="p"):
    prefix = "ring" if well == "p" else f"{well}ring"
    return f"{prefix}_{width:g}x{height:g}_w{ring:g}".replace(".", "p")


def catalogue():
    """Name to builder; a builder takes a layout and returns an object with cell and spice."""
    builders = {"ladder": lambda layout: ladder(layout=layout)}
    for units, width, length, pitch in ARRAY_SWEEP:
        name = array_name(units, width, length, pitch)
        builders[name] = (lambda layout, args=(units, width, length, pitch), name=name:
                          resistor_array(*args, name=name, layout=layout))
    for width, height, ring in RING_SWEEP:
        name = ring_name(width, height, ring)
        builders[name] = (lambda layout, args=(width, height, ring), name=name:
                          ring_test(*args, name=name, layout=layout))
    for width, height, ring in NRING_SWEEP:
        name = ring_name(width, height, ring, well="n")
        builders[name] = (lambda layout, args=(width, height, ring), name=name:
                          ring_test(*args, name=name, layout=layout, well="n"))
    for kind, pattern, fingers, w, l in PAIR_SWEEP:
        name = pair_name(kind, pattern, fingers, w, l)
        builders[name] = (lambda layout, args=(kind, w, l, fingers, pattern), name=name:
                          pair(*args, name=name, layout=layout))
    for kind, legs, w, l in MIRROR_SWEEP:
        name = mirror_name(kind, legs, w, l)
        builders[name] = (lambda layout, args=(kind, w, l, legs), name=name:
                          mirror(*args, name=name, layout=layout))
    return builders


def matched():
    """Cells whose devices form one common-centroid pair, for the centroid check."""
    return [pair_name(*sweep) for sweep in PAIR_SWEEP]


def ringed():
    """Drawn cells that hold a guard ring, for the ring-closure check."""
    return [name for name in catalogue() if not name.startswith("rarray_")]


def schematics():
    """Name to builder of the cells that have a schematic and no layout yet; a builder returns SPICE text."""
    return {"buffer": lambda: buffer().spice}
