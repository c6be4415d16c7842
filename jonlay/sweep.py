"""The wide sweep of primitives outside CI: draw every variant, list it for signoff and the own checks, and
route channels drawn at random from a fixed seed."""

import argparse
import random
import re
import sys
import time
from collections import Counter
from pathlib import Path

from jonlay import tech
from jonlay.blocks.ring_test import DEVICES, ring_test
from jonlay.blocks.route_test import route_test
from jonlay.build import write
from jonlay.cells import catalogue
from jonlay.primitives.group import Device, group, unit_row
from jonlay.primitives.mirror import mirror, mirror_name
from jonlay.primitives.pair import PATTERNS, pair, pair_name, rows
from jonlay.primitives.router import RouteError

KINDS = ("nmos", "pmos")
FINGERS = (2, 4, 6, 8, 12, 16)
# finger w and l (um): narrow and short, the kit's extremes, and the buffer's sizes
PAIR_SIZES = ((0.15, 0.13), (0.3, 0.5), (1.0, 1.0), (2.0, 4.0), (3.1, 10.0), (10.0, 3.0))
LEGS = (1, 2, 3, 5, 8, 16)
MIRROR_SIZES = ((0.15, 10.0), (0.5, 2.0), (1.0, 1.0), (4.0, 4.0))
# guarded box width and height, ring width (um), for each well and device; the last four lie past twice the
# latch-up distance in x, in y or in both, so that a tie strip is placed where the device needs one
RINGS = ((6.0, 6.0, 1.0), (10.0, 10.0, 1.0), (60.0, 8.0, 1.2), (8.0, 40.0, 2.0),
         (45.0, 12.0, 1.0), (12.0, 45.0, 0.6), (45.0, 45.0, 0.3), (90.0, 50.0, 2.0))

# matched groups: rows of keys for four devices in the load group's shape, and three sharing a gate; unit rows:
# units per device, the sources' shape among them
GROUP_ROWS = (("3 5 4 6 6 4 5 3",), ("3 5 4 6", "6 4 5 3"), ("3 5 4 6 6 4 5 3", "6 4 5 3 3 5 4 6"))
GROUP_SIZES = ((0.15, 0.13), (0.5, 1.0), (2.2, 10.0))
LOAD = {"3": Device("m3", "da", "da", "vss"), "4": Device("m4", "db", "db", "vss"),
        "5": Device("m5", "da", "dm", "vss"), "6": Device("m6", "db", "dn", "vss")}
UNITS = ({"a": 1, "b": 4}, {"a": 2, "b": 4, "c": 10}, {"a": 2, "b": 8, "c": 20, "d": 1, "e": 10})
UNIT_SIZES = ((0.3, 0.13), (0.5, 4.0), (1.0, 1.0))

# random channels: how many, and the seed that draws them
CHANNELS = 100
SEED = 20261220
METALS = ("Metal1", "Metal2", "Metal3")

CONFIG = """# written by python -m jonlay.sweep; make sweep writes it again
include = "signoff/gatebias.limits.toml"
name = "gatebias-{variant}"

[library]
layout = "{folder}/gds/{{cell}}.gds"
schematic = "{folder}/spice/{{cell}}.spice"
parasitics = "rc"
cells = [
{cells}]

[[cell]]
name = "gatebias"
layout = ""
schematic = ""
"""


def variants():
    """Name, builder and the own checks that apply, for every cell of the sweep."""
    found = []
    for kind in KINDS:
        for pattern in PATTERNS:
            for fingers in FINGERS:
                try:
                    rows(pattern, fingers)
                except ValueError:
                    continue
                for w, l in PAIR_SIZES:
                    name = f"sweep_{pair_name(kind, pattern, fingers, w, l)}"
                    found.append((name, lambda layout, args=(kind, w, l, fingers, pattern), name=name:
                                  pair(*args, name=name, layout=layout), ("matched", "ringed")))
        for legs in LEGS:
            for w, l in MIRROR_SIZES:
                name = f"sweep_{mirror_name(kind, legs, w, l)}"
                found.append((name, lambda layout, args=(kind, w, l, legs), name=name:
                              mirror(*args, name=name, layout=layout), ("ringed",)))
        for number, keys in enumerate(GROUP_ROWS):
            for w, l in GROUP_SIZES:
                name = f"sweep_group_{kind}_{number}_w{w:g}_l{l:g}".replace(".", "p")
                found.append((name, lambda layout, args=(kind, w, l, LOAD, keys), name=name:
                              group(*args, bulk="b", name=name, layout=layout), ("matched", "ringed")))
        for units in UNITS:
            members = {key: Device(f"m{key}", "g" if key != "a" else "ga", f"d{key}", "s") for key in units}
            for w, l in UNIT_SIZES:
                name = f"sweep_units_{kind}_{'_'.join(str(count) for count in units.values())}_w{w:g}_l{l:g}"
                name = name.replace(".", "p")
                found.append((name, lambda layout, args=(kind, w, l, members, units), name=name:
                              unit_row(*args, name=name, layout=layout), ("matched", "ringed")))
    for well, device in ((well, device) for well, choices in DEVICES.items() for device in choices):
        for width, height, ring in RINGS:
            kind = "_nmos" if device == "nmos" else ""
            name = f"sweep_{well}ring{kind}_{width:g}x{height:g}_w{ring:g}".replace(".", "p")
            found.append((name, lambda layout, args=(width, height, ring), name=name, well=well, device=device:
                          ring_test(*args, name=name, layout=layout, well=well, device=device), ("ringed",)))
    return found


def channel(rng, index):
    """Name, strip slots, fingers and row x of one random router test cell: 2 to 12 strip slots above with a
    fifth of the inner ones empty, 1 to 8 fingers below with a quarter of their diffusions tied off, and the pins
    dealt at random into nets of two to four on random metals."""
    strips = rng.randint(2, 12)
    fingers = rng.randint(1, 8)
    sides = [(finger, side) for finger in range(fingers) for side in (0, 1) if rng.random() >= 0.25]
    # a fifth of the inner strips are left out, which opens columns for doglegs
    present = [strip for strip in range(strips) if strip in (0, strips - 1) or rng.random() >= 0.2]
    slots = [("top", strip) for strip in present] + [("bottom", side) for side in sides]
    rng.shuffle(slots)
    nets = {}
    count = 0
    while slots:
        size = rng.choice((2, 3))
        if len(slots) - size < 2:
            size = len(slots)
        for slot in slots[:size]:
            nets[slot] = (f"n{count}", rng.choice(METALS))
        slots = slots[size:]
        count += 1
    top = [nets.get(("top", strip)) for strip in range(strips)]
    bottom = [tuple(nets.get(("bottom", (finger, side))) for side in (0, 1)) for finger in range(fingers)]
    step = tech.grid_um()
    bottom_x = round(rng.uniform(-3.0, 3.0) / step) * step
    return f"sweep_route_random_{index:02d}", top, bottom, round(bottom_x, 3)


def config(folder, names, variant):
    cells = "".join(f'    "{name}",\n' for name in names)
    return CONFIG.format(folder=folder, cells=cells, variant=variant)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=Path("build/sweep"), type=Path)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)

    # the DAC-shaped channel of the fixed sweep, with its two rows of devices and its ring, five times after
    # one run that loads the kit's PCells
    times = []
    for _ in range(6):
        start = time.monotonic()
        catalogue()["route_dac"](tech.new_layout())
        times.append(time.monotonic() - start)
    print(f"route_dac: drawn and routed in {min(times[1:]):.2f} to {max(times[1:]):.2f} s (5 runs)")

    start = time.monotonic()
    rng = random.Random(SEED)
    routed, refusals, doglegs = [], Counter(), 0
    for index in range(CHANNELS):
        name, top, bottom, bottom_x = channel(rng, index)
        try:
            result = write(name, lambda layout, args=(top, bottom, name): route_test(*args, bottom_x=bottom_x,
                                                                                       layout=layout), args.out)
        except RouteError as error:
            # the same refusal with other nets counts once
            refusals[re.sub(r"\bn\d+\b", "n*", str(error))] += 1
            continue
        routed.append(name)
        doglegs += any("~" in segment for segment in result.routing.tracks)
    (args.out / "routes.toml").write_text(config(args.out, routed, "routes"))
    print(f"random channels (seed {SEED}): {CHANNELS} drawn, {len(routed)} routed ({doglegs} of them with a dogleg), "
          f"{sum(refusals.values())} refused with an error, in {time.monotonic() - start:.1f} s; the routed ones are "
          f"in {args.out / 'routes.toml'}")
    for reason, count in sorted(refusals.items()):
        print(f"    refused {count}: {reason}")

    start = time.monotonic()
    lists = {"matched": [], "ringed": []}
    names = []
    for name, builder, checks in variants():
        write(name, builder, args.out)
        names.append(name)
        for check in checks:
            lists[check].append(str(args.out / "gds" / f"{name}.gds"))
    elapsed = time.monotonic() - start

    (args.out / "gatebias.toml").write_text(config(args.out, names, "sweep"))
    for check, paths in lists.items():
        (args.out / f"{check}.txt").write_text("".join(f"{path}\n" for path in paths))
    print(f"sweep: {len(names)} cells drawn in {elapsed:.1f} s into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
