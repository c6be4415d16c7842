"""Corners, rppd, rhigh, cmim and mismatch figures read from the kit's model files and the locked limits."""

import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "gatebias.limits.toml"
TNOM_C = 27.0
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class KitFileError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict, hash=False, compare=False)

    @property
    def vref(self):
        return float(self.params["vref"])

    @property
    def ib(self):
        return int(self.params["ib"])

    @property
    def mos_section(self):
        return f"mos_{self.process}"

    def libraries(self, mismatch=False):
        suffix = "_mismatch" if mismatch else ""
        return (("cornerMOSlv.lib", f"mos_{self.process}{suffix}"),
                ("cornerRES.lib", f"res_{self.res}{suffix}"),
                ("cornerCAP.lib", f"cap_{self.cap}{suffix}"))

    @property
    def kelvin(self):
        return self.temp + 273.15

    @property
    def thermal_voltage(self):
        return BOLTZMANN * self.kelvin / CHARGE


def corners(path=LIMITS):
    """The locked specification's corners, in their order there."""
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get("corner")
    if not entries:
        raise KitFileError(f"{path} names no corner")
    found = []
    for entry in entries:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        params = entry.get("params", {})
        missing += [key for key in ("vref", "ib") if key not in params]
        if missing:
            raise KitFileError(f"{path}: corner {entry.get('name', '?')} has no {', '.join(missing)}")
        found.append(Corner(entry["name"], entry["process"], entry.get("res", "typ"), entry.get("cap", "typ"),
                            float(entry["vdd"]), float(entry["temp"]), dict(params)))
    return found


def corner(name, path=LIMITS):
    known = corners(path)
    for entry in known:
        if entry.name == name:
            return entry
    raise KitFileError(f"corner {name!r} is not in {path} (it has {', '.join(entry.name for entry in known)})")


def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitFileError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise KitFileError(f"model folder {folder} does not exist")
    return folder


def _text(name):
    path = models_folder() / name
    if not path.is_file():
        raise KitFileError(f"model file {path} does not exist")
    return path, path.read_text()


def _section(name, section):
    path, text = _text(name)
    match = re.search(rf"(?ims)^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\s+{re.escape(section)}\b", text)
    if match is None:
        raise KitFileError(f"{path} has no section {section}")
    return path, match.group(1)


def _number(path, text, name):
    match = re.search(rf"(?i)(?<![\w.]){re.escape(name)}\s*=\s*([-+0-9.eE*]+)", text)
    if match is None:
        raise KitFileError(f"{path} gives no {name}")
    value = 1.0
    for factor in match.group(1).split("*"):
        try:
            value *= float(factor)
        except ValueError:
            raise KitFileError(f"{path}: cannot read {name} = {match.group(1)}") from None
    return value


# rppd and rhigh

@dataclass(frozen=True)
class PolyResistor:
    sheet: float
    growth_um: float
    head_ohm_um: float
    tc1: float
    tc2: float
    tc1_head: float
    head_um: float = 0.0
    area_farads_um2: float = 0.0
    edge_farads_um: float = 0.0

    def ohms(self, width_um, length_um, temp_c):
        """One straight strip: body over the grown width plus a head at each end."""
        delta = temp_c - TNOM_C
        body = self.sheet * length_um / (width_um + self.growth_um) * (1 + self.tc1 * delta + self.tc2 * delta ** 2)
        heads = 2 * self.head_ohm_um / width_um * (1 + self.tc1_head * delta)
        return body + heads

    def body_farads(self, width_um, length_um):
        """Capacitance of one straight strip to its body terminal, half at each end as the subcircuit puts it."""
        span = length_um + self.head_um
        return 2 * (self.area_farads_um2 * 0.5 * span * width_um + self.edge_farads_um * (span + width_um))


@lru_cache(maxsize=None)
def poly_resistor(kind, res):
    if kind not in ("rppd", "rhigh"):
        raise KitFileError(f"{kind!r} is not a poly resistor of the kit")
    path, section = _section("cornerRES.lib", f"res_{res}")
    sheet = _number(path, section, f"rsh_{kind}")
    model_path, text = _text("resistors_mod.lib")
    block = re.search(rf"(?ms)^\.subckt {kind} .*?^\.ends {kind}", text)
    if block is None:
        raise KitFileError(f"{model_path} has no {kind} subcircuit")
    body = block.group(0)

    # The subcircuit grows or narrows the strip (rppd by 6 nm, rhigh by -40 nm), and the r3_cmc card by xw once
    # more.
    grown = re.search(r"weff\s*=\s*w\s*([-+])\s*([0-9.eE-]+)", body)
    if grown is None:
        raise KitFileError(f"{model_path}: {kind} gives no weff")
    sign = 1 if grown.group(1) == "+" else -1
    growth_um = sign * float(grown.group(2)) * 1e6 + _number(model_path, body, "xw")
    return PolyResistor(sheet, growth_um, _number(model_path, body, "rzspec") * 1e6, _number(model_path, body, "tc1"),
                        _number(model_path, body, "tc2"), _number(model_path, body, "tc1rc"),
                        _number(model_path, body, "lhead") * 1e6, _number(model_path, body, "cax"),
                        _number(model_path, body, "cpx"))


def rppd(res):
    return poly_resistor("rppd", res)


def rhigh(res):
    return poly_resistor("rhigh", res)


# cmim

@lru_cache(maxsize=None)
def cmim_per_um2(cap):
    path, section = _section("cornerCAP.lib", f"cap_{cap}")
    return _number(path, section, "cap_carea")


@lru_cache(maxsize=None)
def cmim_per_um():
    path, text = _text("capacitors_mod.lib")
    return _number(path, text, "CJSW")


def cmim_farads(width_um, length_um, cap):
    return cmim_per_um2(cap) * width_um * length_um + cmim_per_um() * 2 * (width_um + length_um)


# mismatch

@dataclass(frozen=True)
class Mismatch:
    vth_v_um: float
    beta_um: float


@lru_cache(maxsize=None)
def mismatch(device):
    path, text = _text("sg13g2_moslv_mismatch.lib")
    prefix = f"sg13g2_lv_{device}"
    return Mismatch(_number(path, text, f"{prefix}_delvto_mm"), _number(path, text, f"{prefix}_factuo_mm"))


def sigma_vth(device, width_um, length_um):
    """Threshold sigma of one device, from the kit's delvto over the square root of its gate area."""
    return mismatch(device).vth_v_um / math.sqrt(width_um * length_um)


def sigma_beta(device, width_um, length_um):
    return mismatch(device).beta_um / math.sqrt(width_um * length_um)


# statistics

def gamma_lower(a, x):
    """Regularized lower incomplete gamma P(a, x), by its series below a + 1 and its continued fraction above."""
    if a <= 0:
        raise ValueError(f"gamma_lower needs a above 0, not {a}")
    if x <= 0:
        return 0.0
    front = math.exp(a * math.log(x) - x - math.lgamma(a))

    if x < a + 1:
        term = total = 1 / a
        denominator = a
        for _ in range(10000):
            denominator += 1
            term *= x / denominator
            total += term
            if abs(term) < abs(total) * 1e-16:
                return total * front
        raise ArithmeticError(f"gamma series did not converge at a = {a}, x = {x}")

    tiny = 1e-300
    b = x + 1 - a
    c = 1 / tiny
    d = 1 / b
    fraction = d
    for i in range(1, 10000):
        an = -i * (i - a)
        b += 2
        d = an * d + b
        d = d if abs(d) > tiny else tiny
        c = b + an / c
        c = c if abs(c) > tiny else tiny
        d = 1 / d
        fraction *= d * c
        if abs(d * c - 1) < 1e-16:
            return 1 - front * fraction
    raise ArithmeticError(f"gamma continued fraction did not converge at a = {a}, x = {x}")


def chi2_quantile(probability, dof):
    """Chi-square value below which the given probability lies, by bisection on the regularized gamma."""
    if not 0 < probability < 1:
        raise ValueError(f"probability {probability} is outside 0 to 1")
    if dof < 1:
        raise ValueError(f"{dof} degrees of freedom")

    def cdf(x):
        return gamma_lower(dof / 2, x / 2)

    low, high = 0.0, max(1.0, 2.0 * dof)
    while cdf(high) < probability:
        low, high = high, 2 * high
    for _ in range(200):
        middle = (low + high) / 2
        if middle in (low, high):
            break
        if cdf(middle) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_upper_bound(sigma, samples, confidence=0.95):
    """Upper confidence bound of a sigma estimated from that many samples."""
    dof = samples - 1
    return sigma * math.sqrt(dof / chi2_quantile(1 - confidence, dof))
