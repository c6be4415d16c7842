"""The noise estimate against cases computed from first principles, faulty operating points and the noise bench."""

import math
from pathlib import Path

import pytest

from jonlay.analysis import noise
from jonlay.sizing import kit, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "noise"
NETLIST = ROOT / "build" / "spice" / "gatebias.spice"


def case(name):
    return (CASES / name).read_text()


def replace(text, name, value):
    lines = [f"{name} = {value}" if line.startswith(f"{name} = ") else line for line in text.splitlines()]
    assert lines != text.splitlines(), f"{name} is not in the case"
    return "\n".join(lines) + "\n"


def total_nv(text):
    return noise.nv(noise.total(noise.estimate(noise.read_point(text))))


@pytest.mark.parametrize("name", ["ladder_only.out", "switch_only.out"])
def test_a_single_resistor_gives_4ktr(name):
    expected = math.sqrt(4 * kit.BOLTZMANN * 300.15 * 250e3) * 1e9
    assert total_nv(case(name)) == pytest.approx(expected, rel=0.01)


def test_the_ladder_is_its_own_source():
    sources = noise.estimate(noise.read_point(case("ladder_only.out")))
    assert noise.nv(sources["ladder tap"]) == pytest.approx(noise.nv(noise.total(sources)), rel=1e-6)


def test_one_pair_device_gives_2qi_over_the_side_gm():
    # m1a1 at 1 uA, both devices of its side at 10 uS, every mirror at unity
    expected = math.sqrt(2 * kit.CHARGE * 1e-6) / 20e-6 * 1e9
    sources = noise.estimate(noise.read_point(case("pair_device_only.out")))
    assert noise.nv(noise.total(sources)) == pytest.approx(expected, rel=0.01)
    assert noise.nv(sources["input pair"]) == pytest.approx(expected, rel=0.01)


def test_a_missing_figure_is_refused():
    text = "".join(line for line in case("pair_device_only.out").splitlines(keepends=True)
                   if not line.startswith("m4.gm = "))
    with pytest.raises(noise.OperatingPointError, match="no m4.gm"):
        noise.read_point(text)


@pytest.mark.parametrize("name, value", [("m1a1.gm", "nan"), ("r8.r", "abc"), ("cc", "inf")])
def test_a_garbled_figure_is_refused(name, value):
    with pytest.raises(noise.OperatingPointError, match=name):
        noise.read_point(replace(case("pair_device_only.out"), name, value))


@pytest.mark.parametrize("name, value", [("m3.gm", "-8.3e-06"), ("r12.r", "-62500"), ("s2_4.gds", "-0.00083"),
                                         ("m8.id", "0")])
def test_a_negative_or_zero_figure_is_refused(name, value):
    with pytest.raises(noise.OperatingPointError, match=name):
        noise.read_point(replace(case("pair_device_only.out"), name, value))


@pytest.mark.parametrize("value", [float("nan"), -1.0, "abc", None])
def test_a_mapping_with_a_bad_figure_is_refused(value):
    point = noise.read_point(case("ladder_only.out"))
    point["mo.gm"] = value
    with pytest.raises(noise.OperatingPointError, match="mo.gm"):
        noise.estimate(point)


def test_a_failing_simulation_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        noise.simulate("* no gatebias here\n", tmp_path)


def test_the_estimate_against_the_noise_bench(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing; python -m jonlay.build --out build gatebias writes it")
    netlist = NETLIST.read_text()
    sources = noise.estimate(noise.simulate(netlist, tmp_path / "op"))
    estimated = noise.nv(noise.total(sources))
    measured = noise.bench_nv(netlist, tmp_path / "bench")
    ratio = estimated / measured
    print(f"estimate {estimated:.2f} nV/rtHz, bench vn_100k {measured:.2f} nV/rtHz, ratio {ratio:.3f}")
    assert estimated == pytest.approx(measured, rel=noise.TOLERANCE), (
        f"estimate {estimated:.2f} against bench {measured:.2f} nV/rtHz, ratio {ratio:.3f}")
