from pathlib import Path

import klayout.db as db
import pytest

from jonlay import devices, draw, tech
from jonlay.checks import antenna
from jonlay.primitives import mosrow

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "antenna"

# One NMOS of W = L = 1 um has 1 um2 of gate. Its gate contact takes a Metal1 plate 10 um wide, 19.5 um tall
# for 195 um2 (ratio 195) and 20.5 um tall for 205 um2 (ratio 205), against Ant.b = 200. The source and drain
# stay off the gate net, so the net has no diode.
GATE_SIDE = 1.0
PLATE_WIDTH = 10.0


def antenna_cell(path, ratio):
    """A cell named after path whose gate net carries ratio um2 of Metal1 per um2 of gate; returns the drawn
    gate and plate areas in um2."""
    layout = tech.new_layout()
    top = layout.create_cell(path.stem)
    side = devices.um_text(GATE_SIDE)
    placed = devices.place(top, "nmos", "m1", ("d", "g", "s", "vss"), w=side, l=side)
    part = mosrow.shape(layout, "nmos", GATE_SIDE, GATE_SIDE)
    finger = mosrow.Finger("m1", "nmos", GATE_SIDE, GATE_SIDE, 0.0, 0.0, part, ("d", "g", "s"), placed.spice)
    metal_top, _bottom = mosrow.gate_contact(top, finger)

    gate = draw.merged_region(top, "GatPoly") & draw.merged_region(top, "Activ")
    gate_area = gate.area() / tech.DBU_PER_UM**2
    height = tech.snap(ratio * gate_area / PLATE_WIDTH) / tech.DBU_PER_UM
    centre = finger.gate_centre
    plate = draw.box(top, "Metal1", centre - PLATE_WIDTH / 2, metal_top - height, centre + PLATE_WIDTH / 2,
                     metal_top)

    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return gate_area, plate.area() / tech.DBU_PER_UM**2


@pytest.fixture(scope="module")
def limit():
    return antenna.rule("Ant_b")


# the deck on cells just under and just past Ant.b

def test_just_under_the_ratio_passes(tmp_path, limit):
    gds = tmp_path / "under.gds"
    gate, plate = antenna_cell(gds, 0.975 * limit)
    assert gate == pytest.approx(GATE_SIDE**2)
    assert plate / gate == pytest.approx(0.975 * limit)
    result = antenna.run("under", gds, tmp_path / "run")
    assert result.passed, result.line
    assert result.line.startswith("under: PASS")


def test_just_past_the_ratio_fails(tmp_path, limit):
    gds = tmp_path / "past.gds"
    gate, plate = antenna_cell(gds, 1.025 * limit)
    assert plate / gate == pytest.approx(1.025 * limit)
    result = antenna.run("past", gds, tmp_path / "run")
    assert not result.passed, result.line
    # the ratio is cumulative, so every metal from Metal1 up carries it
    assert result.errors == {f"Ant.b_{metal}": 1 for metal in antenna.METALS}
    assert "past: FAIL, antenna errors Ant.b_Metal1 1" in result.line


def test_time_out_fails(tmp_path, limit):
    gds = tmp_path / "slow.gds"
    antenna_cell(gds, 0.975 * limit)
    result = antenna.run("slow", gds, tmp_path / "run", timeout=0.2)
    assert not result.passed
    assert "timed out" in result.reason


# runs that cannot be made

def test_missing_gds_fails(tmp_path):
    result = antenna.run("absent", tmp_path / "absent.gds", tmp_path / "run")
    assert not result.passed
    assert "no GDS" in result.line


def test_missing_runner_fails(tmp_path, limit):
    gds = tmp_path / "under.gds"
    antenna_cell(gds, 0.975 * limit)
    result = antenna.run("under", gds, tmp_path / "run", drc=tmp_path / "run_drc.py")
    assert not result.passed
    assert "runner" in result.reason and "does not exist" in result.reason


# reports; the cases are kept as .xml, since the repository never holds a .lyrdb

@pytest.mark.parametrize("name, words", [
    ("garbled_report.xml", "cannot be parsed"),
    ("one_category_report.xml", "lacks the categories Ant.c, Ant.b_Metal1"),
    ("absent.lyrdb", "does not exist"),
])
def test_bad_report_fails(name, words):
    with pytest.raises(antenna.ReportError, match=words):
        antenna.count(CASES / name)


# cell selection

def test_cells_with_a_layout_are_run(tmp_path, capsys, monkeypatch):
    config = CASES / "cells.toml"
    cells = antenna.laid_out(config)
    folder = Path("tests/cases/antenna")
    assert cells == [("first", folder / "first.gds"), ("second", folder / "second.gds"),
                     ("drawn", folder / "drawn.gds"), ("schematic_only", None)]

    monkeypatch.chdir(ROOT)
    assert antenna.main([str(config), "--out", str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "drawn: FAIL, no GDS at tests/cases/antenna/drawn.gds" in lines
    assert "schematic_only: no layout, not run" in lines
    assert lines[-1] == "antenna check failed: first, second, drawn"
