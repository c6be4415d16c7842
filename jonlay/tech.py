"""Rules, layers and PCell library of the IHP SG13G2 kit, read from the kit itself."""

import json
import math
import os
import re
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
PCELL_LIBRARY = "SG13_dev"

# the kit's grid in database units (1 nm)
DBU_PER_UM = 1000


class KitError(RuntimeError):
    pass


def kit_root(kit=None):
    kit = kit or os.environ.get("PDK") or KIT
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported; jonlay draws for {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit folder {root} does not exist")
    return root


def klayout_folder(kit=None):
    return kit_root(kit) / "libs.tech" / "klayout"


@lru_cache(maxsize=None)
def _tech_params(path):
    with open(path) as handle:
        return json.load(handle)["techParams"]


def tech_params(kit=None):
    path = klayout_folder(kit) / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    if not path.is_file():
        raise KitError(f"tech file {path} does not exist")
    return _tech_params(str(path))


def parse_si(text):
    """A kit value such as '0.78u', '10m' or '0.18' as a float in SI units."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[fpnumk])?\s*", str(text))
    if not match:
        raise ValueError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def rule(name, kit=None):
    """A design rule in um, by its name in the kit's tech file (M1_b, Cnt_a, ...)."""
    params = tech_params(kit)
    if name not in params:
        raise KitError(f"rule {name} is not in the kit's tech file")
    value = params[name]
    if isinstance(value, (int, float)):
        return float(value)
    return parse_si(value)


def rule_um(name, kit=None):
    """A length from the tech file that carries its own unit ('0.50u'), in um."""
    return parse_si(tech_params(kit)[name]) * 1e6


def param(name, kit=None):
    params = tech_params(kit)
    if name not in params:
        raise KitError(f"parameter {name} is not in the kit's tech file")
    return params[name]


@lru_cache(maxsize=None)
def _layer_table(path):
    table = {}
    for properties in ElementTree.parse(path).getroot().iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source:
            continue
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source.strip())
        if match:
            table[name.strip()] = (int(match.group(1)), int(match.group(2)))
    return table


def layer(name, purpose="drawing", kit=None):
    """GDS layer and datatype of a kit layer, from its layer properties file."""
    path = klayout_folder(kit) / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise KitError(f"layer properties file {path} does not exist")
    table = _layer_table(str(path))
    key = f"{name}.{purpose}"
    if key not in table:
        raise KitError(f"layer {key} is not in the kit's layer table")
    return table[key]


def grid_um(kit=None):
    return rule("grid", kit)


def to_dbu(value_um):
    return int(round(value_um * DBU_PER_UM))


def snap(value_um, kit=None):
    """Round a length in um down to the manufacturing grid, in database units."""
    step = to_dbu(grid_um(kit))
    return (to_dbu(value_um) // step) * step


def snap_up(value_um, kit=None):
    """Round a length in um up to the manufacturing grid, in database units. The value is not rounded to a
    database unit first, which would take 0.31034 um down to 0.310 um; a float's last bits are ignored."""
    step = to_dbu(grid_um(kit))
    return math.ceil(value_um * DBU_PER_UM / step - 1e-6) * step


def on_grid(value_um, step_um=None, kit=None):
    """Whether a length in um is a whole number of grid steps (or of step_um)."""
    step = to_dbu(step_um if step_um is not None else grid_um(kit))
    dbu = value_um * DBU_PER_UM
    return abs(dbu - round(dbu)) <= 1e-6 and round(dbu) % step == 0


@lru_cache(maxsize=None)
def pcell_library(kit=None):
    """Load the kit's SG13_dev PCells into the klayout module and return the library."""
    folder = klayout_folder(kit) / "python"
    for path in (folder / "pycell4klayout-api" / "source" / "python", folder):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    os.environ.setdefault("KLAYOUT_PATH", str(klayout_folder(kit)))

    import klayout.db as db

    # The kit's library writes each preprocessed PCell module under one fixed name in the temp folder and
    # deletes it after loading, so two processes that load it at once can delete each other's file (seen in a
    # signoff fault build next to a pytest run). Each load here gets a folder of its own.
    private = tempfile.mkdtemp(prefix="jonlay-pcells-")
    saved, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)

    library = db.Library.library_by_name(PCELL_LIBRARY)
    if library is None:
        raise KitError(f"PCell library {PCELL_LIBRARY} did not load")
    return library


def new_layout():
    import klayout.db as db

    pcell_library()
    layout = db.Layout()
    layout.dbu = 1.0 / DBU_PER_UM
    layout.technology_name = TECHNOLOGY
    return layout
