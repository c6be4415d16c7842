"""Output noise of the gate-bias generator at 100 kHz, code 8, estimated from its operating point."""

import argparse
import math
import sys
from pathlib import Path

from jonlay.sizing import benchrun, kit, spice

ROOT = Path(__file__).resolve().parents[2]
OP_DECK = ROOT / "benches" / "studies" / "noise_op.sp"
NOISE_BENCH = ROOT / "benches" / "noise.sp"
NETLIST = Path("build/spice/gatebias.spice")
CORNER = "tt"
CLOAD = "2p"
FREQUENCY = 1e5
TOLERANCE = 0.3

PAIR_A = ("m1a1", "m1a2")
PAIR_B = ("m1b1", "m1b2")
FIRST_STAGE = PAIR_A + PAIR_B + ("m3", "m4", "m5", "m6", "m7", "m8")
OUTPUT_STAGE = ("mo", "ml")
TREE = ("s1_8", "s2_4", "s3_2", "s4_1")
LOWER_STRIPS = tuple(f"r{index}" for index in range(1, 9))
UPPER_STRIPS = tuple(f"r{index}" for index in range(9, 17))


class OperatingPointError(ValueError):
    pass


def figures():
    """Every name the estimate reads from the operating point."""
    names = ["kelvin", "cc", "rz.r"]
    for device in FIRST_STAGE + OUTPUT_STAGE:
        names += [f"{device}.gm", f"{device}.id", f"{device}.sfl"]
    names += [f"{switch}.gds" for switch in TREE]
    names += [f"{strip}.r" for strip in LOWER_STRIPS + UPPER_STRIPS]
    return names


def check(point):
    """The operating point as a dict of floats; an error names every figure that is missing or unusable."""
    missing = [name for name in figures() if name not in point]
    if missing:
        raise OperatingPointError(f"the operating point has no {', '.join(missing)}")

    # A zero is refused as well as a negative value, since a figure that ngspice failed to fill in reads as zero.
    found = {}
    bad = []
    for name in figures():
        value = point[name]
        try:
            number = float(value)
        except (TypeError, ValueError):
            bad.append(f"{name} = {value!r}")
            continue
        if not math.isfinite(number) or number <= 0:
            bad.append(f"{name} = {value!r}")
            continue
        found[name] = number
    if bad:
        raise OperatingPointError(f"the operating point needs positive finite figures, not {', '.join(bad)}")
    return found


def read_point(text):
    """The operating point from the 'name = number' lines that the deck prints."""
    try:
        point = spice.values(text)
    except spice.SpiceError as error:
        raise OperatingPointError(str(error)) from None
    return check(point)


def parallel(first, second):
    return first * second / (first + second)


def shot(current):
    return 2 * kit.CHARGE * current


def estimate(point):
    """Density squared at out (V^2/Hz) at 100 kHz by source."""
    point = check(point)
    four_kt = 4 * kit.BOLTZMANN * point["kelvin"]
    omega = 2 * math.pi * FREQUENCY

    def gm(device):
        return point[f"{device}.gm"]

    # Drain thermal noise as 2qI_D, the weak-inversion form, as the first stage runs at gm/ID of 9 to 25. It reads
    # high for the loads, nearer moderate inversion, and low for the pair, whose PMOS cards set fnto = 1.85.
    def thermal(device):
        return shot(point[f"{device}.id"])

    # flicker from the model's 1 Hz density sfl, falling as 1/f (efo = 1)
    def flicker(device):
        return point[f"{device}.sfl"] / FREQUENCY

    # current gain from each drain to o1
    pmos_mirror = gm("m8") / gm("m7")
    side_a = gm("m5") / gm("m3") * pmos_mirror
    side_b = gm("m6") / gm("m4")
    gain = {"m1a1": side_a, "m1a2": side_a, "m3": side_a, "m5": pmos_mirror, "m7": pmos_mirror,
            "m1b1": side_b, "m1b2": side_b, "m4": side_b, "m6": 1.0, "m8": 1.0}

    # first stage, input-referred
    transconductance = (side_a * sum(map(gm, PAIR_A)) + side_b * sum(map(gm, PAIR_B))) / 2

    def first_stage(devices, density):
        return sum(gain[device] ** 2 * density(device) for device in devices) / transconductance ** 2

    # loop gain of the follower at 100 kHz, set by Cc
    loop = transconductance / (omega * point["cc"])

    # A current into out meets gm of the output device times the loop gain, as Cc ties o1 to out.
    def output_stage(density):
        return sum(density(device) for device in OUTPUT_STAGE) / (gm("mo") * loop) ** 2

    # ladder and switches, at the buffer's input
    tap = parallel(sum(point[f"{strip}.r"] for strip in LOWER_STRIPS),
                   sum(point[f"{strip}.r"] for strip in UPPER_STRIPS))
    switches = sum(1 / point[f"{switch}.gds"] for switch in TREE)

    # Rz in series with Cc, divided by the loop gain
    nulling = four_kt * point["rz.r"] / loop ** 2

    # The reference and bias line are left out, though ml mirrors them 10:1 onto out; so are the tail and cascodes.
    referred = {
        "ladder tap": four_kt * tap,
        "four tree switches": four_kt * switches,
        "input pair": first_stage(PAIR_A + PAIR_B, thermal),
        "NMOS load diodes": first_stage(("m3", "m4"), thermal),
        "NMOS mirrors": first_stage(("m5", "m6"), thermal),
        "PMOS mirror": first_stage(("m7", "m8"), thermal),
        "output stage": output_stage(thermal),
        "nulling resistor": nulling,
        "first-stage flicker": first_stage(FIRST_STAGE, flicker),
        "output-stage flicker": output_stage(flicker),
    }

    # closed-loop gain of the follower
    closed = loop ** 2 / (1 + loop ** 2)
    return {source: density * closed for source, density in referred.items()}


def total(sources):
    return sum(sources.values())


def nv(density_squared):
    return math.sqrt(density_squared) * 1e9


def simulate(netlist, folder, corner=CORNER):
    """The operating point from a run of the op deck on the gatebias netlist text."""
    found = benchrun.run_bench(OP_DECK, netlist, corner, {}, folder)
    try:
        return check(found)
    except OperatingPointError as error:
        raise OperatingPointError(f"{error}; see {Path(folder) / 'run.log'}") from None


def bench_nv(netlist, folder, corner=CORNER):
    """vn_100k of the noise bench, in nV/rtHz."""
    found = benchrun.run_bench(NOISE_BENCH, netlist, corner, {"cload": CLOAD}, folder)
    if "vn_100k" not in found:
        raise benchrun.BenchError(f"{NOISE_BENCH.name} printed no vn_100k; see {Path(folder) / 'run.log'}")
    return found["vn_100k"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--out", type=Path, default=Path("build/noise"))
    parser.add_argument("--bench", action="store_true", help="also run benches/noise.sp and compare")
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        parser.error(f"{args.netlist}: no such netlist")
    netlist = args.netlist.read_text()

    sources = estimate(simulate(netlist, args.out / "op"))
    width = max(map(len, sources))
    print(f"output noise at 100 kHz, code 8, {CORNER}, nV/rtHz")
    for source, density in sources.items():
        print(f"  {source:<{width}}  {nv(density):7.2f}")
    estimated = nv(total(sources))
    print(f"  {'total':<{width}}  {estimated:7.2f}")
    if not args.bench:
        return 0

    measured = bench_nv(netlist, args.out / "bench")
    ratio = estimated / measured
    print(f"  {'bench vn_100k':<{width}}  {measured:7.2f}")
    print(f"  {'estimate / bench':<{width}}  {ratio:7.3f}")
    if abs(ratio - 1) > TOLERANCE:
        print(f"estimate and bench differ by more than {TOLERANCE:.0%}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
