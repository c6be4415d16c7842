import tomllib
from pathlib import Path

from jonlay.cells import catalogue, schematics

ROOT = Path(__file__).resolve().parents[1]


def test_signoff_lists_every_drawn_cell_and_the_block():
    config = tomllib.loads((ROOT / "signoff" / "gatebias.toml").read_text())
    listed = config["library"]["cells"]
    assert listed == list(catalogue())
    names = [cell["name"] for cell in config["cell"]]
    assert names[0] == "gatebias"
    assert sorted(names) == sorted(schematics())
    assert config["include"] == "signoff/gatebias.limits.toml"
