"""The own checks on every cell of the fixed sweep, and the planted faults of the primitives."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from jonlay import build, draw, tech
from jonlay.cells import catalogue, matched, ringed
from jonlay.checks import centroid, rings

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    for name in sorted({name.split(":")[0] for name in matched()} | set(ringed())):
        build.write(name, catalogue()[name], folder)
    return folder


@pytest.mark.parametrize("name", matched())
def test_every_matched_group_passes_the_centroid_check(built, name):
    cell, _colon, subcell = name.partition(":")
    result = centroid.check(built / "gds" / f"{cell}.gds", subcell or None)
    assert result.passed, result.line


@pytest.mark.parametrize("name", ringed())
def test_every_ringed_cell_passes_the_ring_check(built, name):
    result = rings.check(built / "gds" / f"{name}.gds")
    assert result.passed, result.line


def patched_copy(tmp_path, fault):
    """A copy of the package with the fault applied; the patch must apply without offset or fuzz."""
    assert shutil.which("patch"), "patch is not on PATH"
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "jonlay", copy / "jonlay", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True,
                             timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "offset" not in applied.stdout and "fuzz" not in applied.stdout
    return copy


def build_in(copy, name):
    environment = dict(os.environ, PYTHONPATH=str(copy))
    subprocess.run([sys.executable, "-m", "jonlay.build", "--out", "build", name], cwd=copy, env=environment,
                   check=True, capture_output=True, timeout=300)
    return copy / "build" / "gds" / f"{name}.gds"


def test_pair_aabb_fails_the_centroid_check(tmp_path):
    name = matched()[0]
    copy = patched_copy(tmp_path, "pair_aabb")
    result = centroid.check(build_in(copy, name))
    assert not result.passed
    assert "centroids apart" in result.reason


def test_spacing_cut_puts_fingers_under_the_activ_space(tmp_path):
    """The patched pair has Activ gaps under Act.b, where the clean one has none (signoff's drc judges it)."""
    name = matched()[0]
    space = tech.to_dbu(tech.rule("Act_b"))

    def gaps_under_rule(path):
        layout = db.Layout()
        layout.read(str(path))
        return draw.merged_region(layout.top_cell(), "Activ").space_check(space).count()

    clean = tmp_path / "clean"
    build.write(name, catalogue()[name], clean)
    assert gaps_under_rule(clean / "gds" / f"{name}.gds") == 0
    copy = patched_copy(tmp_path, "spacing_cut")
    assert gaps_under_rule(build_in(copy, name)) > 0


def test_router_via_removed_takes_out_one_stack_of_one_route(tmp_path):
    """The patched router draws every cut of the clean one but those of one stack at one place (signoff's lvs
    judges the open)."""
    name = "route_three"

    def cuts(path):
        layout = db.Layout()
        layout.read(str(path))
        found = []
        for cut in ("Via1", "Via2"):
            region = draw.merged_region(layout.top_cell(), cut)
            found += [(cut, box.center().x, box.center().y) for box in (polygon.bbox() for polygon in region.each())]
        return found

    clean = tmp_path / "clean"
    build.write(name, catalogue()[name], clean)
    before = cuts(clean / "gds" / f"{name}.gds")
    after = cuts(build_in(patched_copy(tmp_path, "router_via_removed"), name))
    missing = sorted(set(before) - set(after))
    assert set(after) < set(before)
    assert [cut for cut, _x, _y in missing] == ["Via1", "Via2"]
    assert len({(x, y) for _cut, x, y in missing}) == 1
