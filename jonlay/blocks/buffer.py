"""The buffer's schematic, its op-amp, bias and decode subcircuits each from a template of its own and the sizes
file that the sizing step writes."""

import tomllib
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

from jonlay import devices
from jonlay.netlist import check_name, render, unique_subcircuits

SIZES = Path(__file__).resolve().parents[1] / "sizing" / "buffer_sizes.toml"
RESISTORS = ("rppd", "rhigh")
PORTS = ["vdd", "vss", "inp", "inn", "out", "d0", "d1", "d2", "d3", "ib0", "ib1", "en", "ibias"]
DECODE_PORTS = ["vdd", "vss", "en", "d0", "d1", "d2", "d3", "enb", "zero", "run"]
BIAS_PORTS = ["vdd", "vss", "en", "enb", "ib0", "ib1", "ibias"]
OTA_PORTS = ["vdd", "vss", "inp", "inn", "out", "ibias", "enb", "zero", "run"]


class SizesError(ValueError):
    pass


@dataclass
class Schematic:
    spice: str
    ports: list


def read_sizes(path=SIZES):
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"{path}: no sizes file (make sizing writes it)")
    try:
        sizes = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: {error}") from None
    for group in ("device", "resistor", "capacitor"):
        if group not in sizes:
            raise SizesError(f"{path}: no [{group}.*] tables")
    return sizes


def _device(name, entry, where):
    missing = [key for key in ("kind", "w", "l", "ng") if key not in entry]
    if missing:
        raise SizesError(f"{where}: device {name} has no {', '.join(missing)}")
    return SimpleNamespace(**entry)


def sized_devices(sizes, path=SIZES, required=()):
    missing = sorted(set(required) - set(sizes["device"]))
    if missing:
        raise SizesError(f"{path}: no sizes for {', '.join(missing)}")
    return {name: _device(name, entry, path) for name, entry in sizes["device"].items()}


def mos(name, drain, gate, source, bulk, device):
    values = devices.check(device.kind, {"w": device.w, "l": device.l, "ng": device.ng})
    return devices.spice_line(device.kind, name, (drain, gate, source, bulk), values)


def _subcircuit(name, path):
    sizes = read_sizes(path)
    sized = sized_devices(sizes, path, TEMPLATE_DEVICES[name])

    def resistors(label, top, bottom, body="vss"):
        entry = sizes["resistor"].get(label)
        if entry is None:
            raise SizesError(f"{path}: no resistor {label}")
        kind = entry.get("kind", "rppd")
        if kind not in RESISTORS:
            raise SizesError(f"{path}: resistor {label} is {kind!r}, not one of {', '.join(RESISTORS)}")
        units = int(entry["units"])
        values = devices.check(kind, {"w": entry["w"], "l": entry["l"]})
        nets = [top] + [check_name(f"{label}_{index}") for index in range(1, units)] + [bottom]
        return "\n".join(devices.spice_line(kind, f"{label}{index}", (nets[index], nets[index + 1], body), values)
                         for index in range(units))

    def cap(label, top, bottom):
        entry = sizes["capacitor"].get(label)
        if entry is None:
            raise SizesError(f"{path}: no capacitor {label}")
        values = devices.check("cmim", {"w": entry["w"], "l": entry["l"]})
        return devices.spice_line("cmim", label, (top, bottom), values)

    return render(f"{name}.sp.j2", d=SimpleNamespace(**sized), mos=mos, resistors=resistors, cap=cap,
                  source=Path(path).name)


def decode(path=SIZES):
    return Schematic(_subcircuit("decode", path), list(DECODE_PORTS))


def bias(path=SIZES):
    return Schematic(_subcircuit("bias", path), list(BIAS_PORTS))


def ota(path=SIZES):
    return Schematic(_subcircuit("ota", path), list(OTA_PORTS))


def buffer(path=SIZES):
    parts = [decode(path).spice, bias(path).spice, ota(path).spice, render("buffer.sp.j2")]
    return Schematic(unique_subcircuits(parts), list(PORTS))


# the sized devices that each subcircuit's template uses
TEMPLATE_DEVICES = {
    "decode": ("logic_n", "logic_p"),
    "bias": ("mr1", "mr2", "mr3", "mr4", "mrc", "me1", "me2", "me3", "ms1", "ms2", "ms3", "ms4", "ma0", "mw0", "ma1",
             "mw1", "ma2", "mw2"),
    "ota": ("logic_n", "logic_p", "mpb", "mt", "m1a1", "m1a2", "m1b1", "m1b2", "m3", "m4", "m5", "m5c", "m6", "m6c",
            "m7", "m8", "mcp", "mcb2", "mcb1", "mo", "ml", "mls", "mz", "mrp", "mrs", "mrd", "mps", "mpsp", "mbp",
            "mfl", "mfr"),
}
