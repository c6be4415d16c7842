import os
import random
import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest

from jonlay import build, draw, render, tech
from jonlay.cells import catalogue

ROOT = Path(__file__).resolve().parent.parent

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
# the kit's Metal1.drawing fill colour in its layer properties file
METAL1 = 0x39BFFF
WHITE = 0xFFFFFF


def size(path):
    """Width and height from the PNG's own header."""
    data = Path(path).read_bytes()
    assert data[:8] == PNG_SIGNATURE
    assert data[12:16] == b"IHDR"
    return struct.unpack(">II", data[16:24])


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "jonlay.render", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ), timeout=300)


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    name = "pair_pmos_ab_ba_n2_w10_l3"
    build.write(name, catalogue()[name], folder)
    return folder / "gds" / f"{name}.gds"


@pytest.mark.parametrize("width", [800, 317])
def test_pair(tmp_path, pair, width):
    out = tmp_path / "pair.png"
    done = run(pair, out, "--width", width)
    assert done.returncode == 0, done.stdout + done.stderr
    assert size(out)[0] == width
    assert out.stat().st_size < 200 * 1024

    # height from the cell's own box with 2% of its width added on every side
    layout = db.Layout()
    layout.read(str(pair))
    box = layout.top_cell().dbbox()
    margin = 0.02 * box.width()
    assert size(out)[1] == round(width * (box.height() + 2 * margin) / (box.width() + 2 * margin))


# A Metal1 plate of 8 x 4 um drawn alone: every coloured pixel is in the kit's Metal1 colour, and
# lies inside the plate, which starts 0.16 um (7.7 px) in from each side.
def test_kit_colours(tmp_path):
    layout = tech.new_layout()
    draw.box(layout.create_cell("plate"), "Metal1", 0.0, 0.0, 8.0, 4.0)
    path = tmp_path / "plate.gds"
    layout.write(str(path))
    out = tmp_path / "plate.png"
    height = render.render(path, out, width=400)
    assert size(out) == (400, height)
    assert height == round(400 * 4.32 / 8.32)

    image = lay.PixelBuffer.read_png(str(out))
    colours = {(x, y): image.pixel(x, y) & 0xFFFFFF for x in range(400) for y in range(height)}
    coloured = [point for point, colour in colours.items() if colour != WHITE]
    assert {colours[point] for point in coloured} == {METAL1}
    assert len(coloured) > 0.03 * len(colours)
    edge = 400 * 0.16 / 8.32
    xs = [x for x, _y in coloured]
    ys = [y for _x, y in coloured]
    assert abs(min(xs) - edge) <= 1.5 and abs(max(xs) - (400 - edge)) <= 1.5
    assert abs(min(ys) - edge) <= 1.5 and abs(max(ys) - (height - edge)) <= 1.5


def test_named_cell(tmp_path, pair):
    out = tmp_path / "named.png"
    layout = db.Layout()
    layout.read(str(pair))
    name = layout.top_cell().name
    done = run(pair, out, "--cell", name, "--width", 120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert size(out)[0] == 120

    done = run(pair, tmp_path / "nosuch.png", "--cell", "nosuch")
    assert done.returncode == 1
    assert "file has no cell nosuch" in done.stderr
    assert not (tmp_path / "nosuch.png").exists()


def garbled(path):
    path.write_bytes(random.Random(7).randbytes(4096))


def truncated(path):
    layout = tech.new_layout()
    draw.box(layout.create_cell("plate"), "Metal1", 0.0, 0.0, 8.0, 4.0)
    layout.write(str(path))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])


def empty_cell(path):
    layout = tech.new_layout()
    layout.create_cell("nothing")
    layout.write(str(path))


BAD = {
    "missing": (lambda path: None, "file does not exist"),
    "empty": (lambda path: path.write_bytes(b""), "file is empty"),
    "garbled": (garbled, "file is not a GDS file"),
    "text": (lambda path: path.write_text("ladder_dac\n"), "file is not a GDS file"),
    "truncated": (truncated, "file cannot be read"),
    "empty_cell": (empty_cell, "cell nothing is empty"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input(tmp_path, case):
    make, reason = BAD[case]
    path = tmp_path / f"{case}.gds"
    make(path)
    out = tmp_path / f"{case}.png"
    done = run(path, out)
    assert done.returncode == 1
    assert done.stderr.startswith("render failed: ")
    assert reason in done.stderr
    assert not out.exists()


def test_width_too_small(tmp_path, pair):
    done = run(pair, tmp_path / "small.png", "--width", 8)
    assert done.returncode == 1
    assert "width 8 px is too small" in done.stderr
