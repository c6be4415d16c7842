"""Every cell that the build draws and signoff judges, by name."""

from jonlay.blocks.buffer import buffer
from jonlay.blocks.ladder import ladder
from jonlay.blocks.ring_test import ring_test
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


def array_name(units, width, length, pitch):
    return f"rarray_n{units}_w{width:g}_l{length:g}_p{pitch:g}".replace(".", "p")


def ring_name(width, height, ring):
    return f"ring_{width:g}x{height:g}_w{ring:g}".replace(".", "p")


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
    return builders


def schematics():
    """Name to builder of the cells that have a schematic and no layout yet; a builder returns SPICE text."""
    return {"buffer": lambda: buffer().spice}
