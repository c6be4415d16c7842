import ast
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from jonlay import build, draw, tech
from jonlay.cells import catalogue
from jonlay.checks import rings
from jonlay.primitives.guard_ring import guard_ring

ROOT = Path(__file__).resolve().parents[1]
PHRASE = "ring closure failed"
STEP = 0.005


def save(layout, path):
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.format = "GDS2"
    layout.write(str(path), options)
    return path


def ringed(layout, top, x=0.0, well="p", width=0.6, size=10.0, name=None):
    """A ring around (x, 0; x + size, size) in top, with a GatPoly box at its centre to guard."""
    name = name or f"ring_{well}_{len(list(layout.each_cell()))}"
    ring = guard_ring(x, 0.0, x + size, size, width=width, layout=layout, well=well, name=name, labels=False)
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    middle = size / 2
    draw.box(top, "GatPoly", x + middle - 1.0, middle - 1.0, x + middle + 1.0, middle + 1.0)
    return ring


def cut(cell, name, x1, y1, x2, y2):
    """Remove a box from the cell's own shapes on one layer."""
    shapes = cell.shapes(draw.layer_index(cell.layout(), name))
    kept = db.Region(shapes) - db.Region(db.Box(*(tech.to_dbu(value) for value in (x1, y1, x2, y2))))
    shapes.clear()
    shapes.insert(kept)


def left_gap(ring, name, size=STEP):
    """A gap of size um across the ring's left side, on one layer."""
    x1, y1, _x2, y2 = ring.inner
    middle = tech.snap((y1 + y2) / 2) / tech.DBU_PER_UM
    cut(ring.cell, name, x1 - ring.width - 1.0, middle, x1, middle + size)


def judged(layout, tmp_path, name="top.gds"):
    return rings.check(save(layout, tmp_path / name))


def failed(result, *words):
    assert not result.passed, result.line
    assert PHRASE in result.line
    for word in words:
        assert word in result.reason, result.line


# closed rings pass

@pytest.mark.parametrize("well", ["p", "n"])
@pytest.mark.parametrize("width", [0.3, 0.6, 1.2])
def test_closed_ring_passes(layout, tmp_path, well, width):
    top = layout.create_cell("top")
    ringed(layout, top, well=well, width=width)
    result = judged(layout, tmp_path)
    assert result.passed, result.line
    assert result.line.startswith("top: ring closure passed: 1 ring")
    assert ("ntap" if well == "n" else "ptap") in result.reason


def test_metal_narrower_than_the_diffusion_passes(layout, tmp_path):
    top = layout.create_cell("top")
    ring = ringed(layout, top, width=1.0)
    cut(ring.cell, "Metal1", -1.0, -1.0, 11.0, -1.0 + STEP)
    cut(ring.cell, "Metal1", -1.0, 11.0 - STEP, 11.0, 11.0)
    assert judged(layout, tmp_path).passed


def test_two_closed_rings_pass(layout, tmp_path):
    top = layout.create_cell("top")
    ringed(layout, top, x=0.0, well="p")
    ringed(layout, top, x=20.0, well="n")
    result = judged(layout, tmp_path)
    assert result.passed, result.line
    assert "2 rings (1 ptap, 1 ntap)" in result.reason


@pytest.mark.parametrize("name", [name for name in catalogue() if "ring" in name] + ["ladder"])
def test_built_ring_cells_pass(tmp_path, name):
    build.write(name, catalogue()[name], tmp_path)
    result = rings.check(tmp_path / "gds" / f"{name}.gds")
    assert result.passed, result.line
    assert result.cell == name


# open rings fail

@pytest.mark.parametrize("well", ["p", "n"])
def test_step_gap_in_diffusion_fails(layout, tmp_path, well):
    top = layout.create_cell("top")
    ring = ringed(layout, top, well=well)
    left_gap(ring, "Activ")
    failed(judged(layout, tmp_path), "diffusion", "open")


@pytest.mark.parametrize("well", ["p", "n"])
def test_step_gap_in_metal_fails(layout, tmp_path, well):
    top = layout.create_cell("top")
    ring = ringed(layout, top, well=well)
    left_gap(ring, "Metal1")
    failed(judged(layout, tmp_path), "Metal1", "open")


def test_step_gap_in_implant_fails(layout, tmp_path):
    top = layout.create_cell("top")
    ring = ringed(layout, top)
    left_gap(ring, "pSD")
    failed(judged(layout, tmp_path), "diffusion", "open")


def test_n_ring_without_its_well_fails(layout, tmp_path):
    top = layout.create_cell("top")
    ring = ringed(layout, top, well="n")
    ring.cell.shapes(draw.layer_index(layout, "NWell")).clear()
    failed(judged(layout, tmp_path), "no tap diffusion")


def test_metal_in_two_pieces_fails(layout, tmp_path):
    top = layout.create_cell("top")
    ring = ringed(layout, top)
    left_gap(ring, "Metal1")
    cut(ring.cell, "Metal1", 10.0, 5.0, 11.0, 5.0 + STEP)
    failed(judged(layout, tmp_path), "Metal1", "2 pieces")


def test_metal_with_a_slot_fails(layout, tmp_path):
    """A slot in a wide ring's Metal1 is a second hole; the Metal1 must be one plain loop."""
    top = layout.create_cell("top")
    ring = ringed(layout, top, width=2.0)
    cut(ring.cell, "Metal1", 4.0, -1.5, 6.0, -0.5)
    failed(judged(layout, tmp_path), "Metal1", "2 holes")


def test_no_metal_fails(layout, tmp_path):
    top = layout.create_cell("top")
    ring = ringed(layout, top)
    ring.cell.shapes(draw.layer_index(layout, "Metal1")).clear()
    failed(judged(layout, tmp_path), "Metal1", "none")


def test_metal_loop_that_misses_the_content_fails(layout, tmp_path):
    """A small Metal1 loop inside a wide ring's bottom side is closed but goes round nothing."""
    top = layout.create_cell("top")
    ring = ringed(layout, top, width=2.0)
    metal = ring.cell.shapes(draw.layer_index(layout, "Metal1"))
    metal.clear()
    loop = db.Region(db.Box(1000, -1800, 3000, -200)) - db.Region(db.Box(1500, -1300, 2500, -700))
    metal.insert(loop)
    failed(judged(layout, tmp_path), "Metal1", "does not go round")


def striped(layout, top, layers=("Activ", "pSD", "Metal1")):
    """A 0.6 um ring with a tie strip across it, drawn here box by box on the given layers, not by guard_ring."""
    ring = ringed(layout, top, width=0.6)
    for name in layers:
        draw.box(ring.cell, name, 0.0, 2.0, 10.0, 2.6)
    return ring


def test_tie_strip_across_the_ring_passes(layout, tmp_path):
    """A tie strip across the ring makes two bays, each closed in diffusion and Metal1."""
    striped(layout, layout.create_cell("top"))
    result = judged(layout, tmp_path)
    assert result.passed, result.line
    assert "2 bays" in result.line


def test_tie_strip_without_metal_fails(layout, tmp_path):
    striped(layout, layout.create_cell("top"), layers=("Activ", "pSD"))
    failed(judged(layout, tmp_path), "Metal1", "1 holes where its diffusion has 2")


def test_tie_strip_with_its_metal_cut_fails(layout, tmp_path):
    ring = striped(layout, layout.create_cell("top"))
    cut(ring.cell, "Metal1", 5.0, 1.0, 5.0 + STEP, 3.0)
    failed(judged(layout, tmp_path), "Metal1", "1 holes where its diffusion has 2")


def test_guarded_content_in_either_bay_passes(layout, tmp_path):
    top = layout.create_cell("top")
    ring = guard_ring(0.0, 0.0, 10.0, 10.0, width=0.6, layout=layout, name="ring_bays", labels=False, rows=[2.3])
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    shapes = top.shapes(draw.layer_index(layout, "GatPoly"))
    shapes.insert(db.Box(4000, 500, 5000, 1500))
    assert rings.check(save(layout, tmp_path / "lower.gds")).passed
    shapes.clear()
    shapes.insert(db.Box(4000, 5000, 5000, 6000))
    assert rings.check(save(layout, tmp_path / "upper.gds")).passed


def test_side_opened_into_an_empty_bay_fails(layout, tmp_path):
    """The content's bay stays closed by the strip, but the ring itself is open."""
    top = layout.create_cell("top")
    ring = guard_ring(0.0, 0.0, 10.0, 10.0, width=0.6, layout=layout, name="ring_bays", labels=False, rows=[2.3])
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    draw.box(top, "GatPoly", 4.0, 5.0, 5.0, 6.0)
    for name in ("Activ", "pSD", "Metal1"):
        cut(ring.cell, name, -1.0, 1.0, 0.0, 1.0 + STEP)
    failed(judged(layout, tmp_path), "diffusion", "not one rectangle outside")


def test_two_rings_that_touch_fail(layout, tmp_path):
    """Two rings of one height that abut make one rectangle with two bays, as a tie strip does; two of
    different heights do not."""
    top = layout.create_cell("top")
    ringed(layout, top, x=0.0)
    ringed(layout, top, x=10.6, size=8.0)
    failed(judged(layout, tmp_path), "diffusion", "touches another ring")


def test_content_outside_the_ring_fails(layout, tmp_path):
    top = layout.create_cell("top")
    ringed(layout, top)
    draw.box(top, "GatPoly", 12.0, 4.0, 13.0, 5.0)
    failed(judged(layout, tmp_path), "diffusion", "outside every ring")


def test_poly_onto_the_ring_fails(layout, tmp_path):
    """GatPoly that reaches the ring's Activ makes it a gated diffusion, so it is no tap."""
    top = layout.create_cell("top")
    ringed(layout, top)
    draw.box(top, "GatPoly", 9.0, 4.0, 10.0 + STEP, 5.0)
    failed(judged(layout, tmp_path), "no tap diffusion")


def test_poly_onto_one_of_two_rings_fails(layout, tmp_path):
    top = layout.create_cell("top")
    ringed(layout, top, x=0.0)
    ringed(layout, top, x=20.0)
    draw.box(top, "GatPoly", 29.0, 4.0, 30.0 + STEP, 5.0)
    failed(judged(layout, tmp_path), "outside every ring")


def test_ring_that_guards_nothing_fails(layout, tmp_path):
    top = layout.create_cell("top")
    ringed(layout, top, x=0.0)
    empty = guard_ring(20.0, 0.0, 30.0, 10.0, width=0.6, layout=layout, name="empty_ring", labels=False)
    top.insert(db.CellInstArray(empty.cell.cell_index(), db.Trans()))
    failed(judged(layout, tmp_path), "guards nothing")


@pytest.mark.parametrize("layer", ["Activ", "Metal1"])
@pytest.mark.parametrize("open_side", ["left", "right"])
@pytest.mark.parametrize("open_first", [True, False])
def test_one_of_two_rings_open_fails(layout, tmp_path, layer, open_side, open_first):
    top = layout.create_cell("top")
    positions = {"left": 0.0, "right": 20.0}
    other = "right" if open_side == "left" else "left"
    order = [open_side, other] if open_first else [other, open_side]
    drawn = {side: ringed(layout, top, x=positions[side], name=f"ring_{side}") for side in order}
    left_gap(drawn[open_side], layer)
    result = judged(layout, tmp_path)
    failed(result, "diffusion" if layer == "Activ" else "Metal1")
    assert f"at ({positions[open_side] - 0.6:g}," in result.reason


# inputs that cannot be judged fail

def test_ring_alone_guards_nothing(layout, tmp_path):
    top = layout.create_cell("top")
    ring = guard_ring(0.0, 0.0, 10.0, 10.0, width=0.6, layout=layout, labels=False)
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    failed(judged(layout, tmp_path), "nothing guarded")


def test_no_tap_fails(layout, tmp_path):
    top = layout.create_cell("top")
    draw.box(top, "GatPoly", 0.0, 0.0, 1.0, 1.0)
    failed(judged(layout, tmp_path), "no tap diffusion")


def test_empty_cell_fails(layout, tmp_path):
    layout.create_cell("top")
    failed(judged(layout, tmp_path), "no tap diffusion")


def test_no_cell_fails(layout, tmp_path):
    failed(judged(layout, tmp_path), "no top cell")


def test_two_top_cells_fail(layout, tmp_path):
    first = layout.create_cell("first")
    ringed(layout, first)
    layout.create_cell("second")
    failed(judged(layout, tmp_path), "2 top cells")


def test_missing_file_fails(tmp_path):
    failed(rings.check(tmp_path / "absent.gds"), "does not exist")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    failed(rings.check(path), "empty")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is no GDS stream\n")
    failed(rings.check(path), "not a GDS file")


def test_truncated_file_fails(layout, tmp_path):
    top = layout.create_cell("top")
    ringed(layout, top)
    whole = save(layout, tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    failed(rings.check(path), "cannot be read")


# command line

def run(*paths):
    return subprocess.run([sys.executable, "-m", "jonlay.checks.rings", *map(str, paths)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_command_line(layout, tmp_path):
    top = layout.create_cell("top")
    ring = ringed(layout, top)
    good = save(layout, tmp_path / "good.gds")
    left_gap(ring, "Activ")
    bad = save(layout, tmp_path / "bad.gds")

    passed = run(good)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout.splitlines() == [rings.check(good).line]
    assert passed.stdout.startswith("top: ring closure passed: ")

    mixed = run(good, bad, tmp_path / "absent.gds")
    assert mixed.returncode == 1, mixed.stdout + mixed.stderr
    lines = mixed.stdout.splitlines()
    assert len(lines) == 3
    assert "ring closure passed" in lines[0]
    assert lines[1].startswith(f"top: {PHRASE}: diffusion")
    assert lines[2].startswith(f"absent: {PHRASE}: ")


def test_command_line_needs_a_file():
    result = run()
    assert result.returncode != 0


def test_check_imports_no_generator():
    tree = ast.parse((ROOT / "jonlay" / "checks" / "rings.py").read_text())
    imported = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            imported.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            imported.update(f"{node.module}.{alias.name}" if node.module == "jonlay" else node.module
                            for alias in node.names)
    ours = {name for name in imported if name.startswith("jonlay")}
    assert ours <= {"jonlay.tech", "jonlay.draw", "jonlay.checks"}, ours


# planted fault

def test_opened_ring_fault(tmp_path):
    """The patch applies to a copy of the tree, and the check fails on the rebuilt ring cell there."""
    assert shutil.which("patch"), "patch is not on PATH"
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "jonlay", copy / "jonlay", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "guard_ring_opened.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    environment = dict(os.environ, PYTHONPATH=str(copy))

    def rebuilt():
        subprocess.run([sys.executable, "-m", "jonlay.build", "--out", "build", "ring_10x10_w0p6"], cwd=copy,
                       env=environment, check=True, capture_output=True, timeout=300)
        return subprocess.run([sys.executable, "-m", "jonlay.checks.rings", "build/gds/ring_10x10_w0p6.gds"],
                              cwd=copy, env=environment, capture_output=True, text=True, timeout=120)

    clean = rebuilt()
    assert clean.returncode == 0, clean.stdout + clean.stderr

    for arguments in (["--dry-run"], []):
        applied = subprocess.run(["patch", "-p1", *arguments, "-i", str(patch)], cwd=copy, capture_output=True,
                                 text=True, timeout=60)
        assert applied.returncode == 0, applied.stdout + applied.stderr
        assert "FAILED" not in applied.stdout and "offset" not in applied.stdout and "fuzz" not in applied.stdout

    opened = rebuilt()
    assert opened.returncode == 1, opened.stdout + opened.stderr
    assert opened.stdout.startswith(f"ring_10x10_w0p6: {PHRASE}: diffusion")
