import os
import re
import shutil
import subprocess

import pytest

from jonlay import draw, tech
from jonlay.blocks import ladder as ladder_block

# rppd at the typical corner: sheet resistance, width grown by the model on each side, one head
SHEET_OHMS = 260.0
WIDTH_GROWTH_UM = 0.012
HEAD_OHMS = 35e-6 / (ladder_block.UNIT_WIDTH * 1e-6)


def hand_unit_ohms():
    squares = ladder_block.UNIT_LENGTH / (ladder_block.UNIT_WIDTH + WIDTH_GROWTH_UM)
    return SHEET_OHMS * squares + 2 * HEAD_OHMS


def test_ports_labelled_on_metal_in_the_top_cell(layout):
    block = ladder_block.ladder(layout=layout)
    found = {}
    for metal in ("Metal1", "Metal2"):
        index = draw.layer_index(layout, metal, "text")
        for shape in block.cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = metal
    assert sorted(found) == sorted(ladder_block.ports())
    assert found["vss"] == "Metal1"
    # subcells carry no labels of their own
    for child in block.cell.each_child_cell():
        sub = layout.cell(child)
        for metal in ("Metal1", "Metal2"):
            index = draw.layer_index(layout, metal, "text")
            assert not any(shape.is_text() for shape in sub.shapes(index).each())


def test_unit_is_about_62k5():
    assert hand_unit_ohms() == pytest.approx(62.5e3, rel=0.01)


def test_simulated_ladder_against_hand_calculation(layout, tmp_path):
    """ngspice on the ladder's netlist at tt gives the hand figure within 1 %, and the mid tap vref/2."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    block = ladder_block.ladder(layout=layout)
    (tmp_path / "ladder.spice").write_text(block.spice)
    kit = tech.kit_root() / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", tmp_path / ".spiceinit")
    taps = " ".join(f"t{tap}" for tap in range(1, ladder_block.UNITS))
    (tmp_path / "ladder.sp").write_text(f"""* ladder resistance at the typical corner
.lib cornerRES.lib res_typ
.include ladder.spice
Xladder 0 vref {taps} ladder
Vref vref 0 0.5
.control
set num_threads=1
op
print -i(Vref) v(t8) v(t1)
.endc
.end
""")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run([ngspice, "-b", "ladder.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=environment, timeout=120)
    assert run.returncode == 0, run.stderr
    values = dict(re.findall(r"^(\S+) = (\S+)$", run.stdout, re.M))
    for name in ("-i(vref)", "v(t8)", "v(t1)"):
        assert name in values, f"{name} missing from ngspice output:\n{run.stdout}"
    total = 0.5 / float(values["-i(vref)"])
    assert total == pytest.approx(ladder_block.UNITS * hand_unit_ohms(), rel=0.01)
    assert float(values["v(t8)"]) == pytest.approx(0.25, rel=1e-4)
    assert float(values["v(t1)"]) == pytest.approx(0.5 / 16, rel=1e-4)
