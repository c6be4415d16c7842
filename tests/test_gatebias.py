import re
from pathlib import Path

import pytest

from jonlay.blocks import buffer, gatebias
from jonlay.sizing import benchrun

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "crosscheck"
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim"}
START_UP_BUDGET = 20e-9
FLAG_BUDGET = 5e-9


def subcircuits(text):
    found = {}
    for match in re.finditer(r"(?ms)^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends \1", text):
        lines = [line for line in match.group(3).splitlines() if line.strip() and not line.startswith("*")]
        found[match.group(1)] = (match.group(2).split(), lines)
    return found


@pytest.fixture(scope="module")
def netlist():
    return gatebias.gatebias().spice


def test_ports_in_their_fixed_order(netlist):
    cells = subcircuits(netlist)
    assert cells["gatebias"][0] == ["vdd", "vss", "vref", "d0", "d1", "d2", "d3", "ib0", "ib1", "en", "out"]
    assert cells["ladder_dac"][0] == ["vss", "vdd", "vref", "d0", "d1", "d2", "d3", "dac"]


def test_follower_closed_and_probe_nets_named(netlist):
    _ports, lines = subcircuits(netlist)["gatebias"]
    calls = {line.split()[0]: line.split() for line in lines}
    assert calls["Xdac"][-2:] == ["dac", "ladder_dac"]
    assert calls["Xbuffer"][1:-1] == ["vdd", "vss", "dac", "out", "out", "d0", "d1", "d2", "d3", "ib0", "ib1", "en",
                                      "ibias"]


def test_no_ideal_element(netlist):
    cells = subcircuits(netlist)
    assert set(cells) == {"gatebias", "ladder_dac", "ladder", "ladder_array", "buffer", "ota", "bias", "decode"}
    for name, (_ports, lines) in cells.items():
        for line in lines:
            fields = line.split()
            assert fields[0].startswith("X"), f"{name}: not a subcircuit call: {line}"
            called = set(fields[1:]) & (MODELS | set(cells))
            assert len(called) == 1, f"{name}: calls no kit device or cell: {line}"


def test_ladder_has_sixteen_units_and_two_dummies(netlist):
    _ports, lines = subcircuits(netlist)["ladder_array"]
    strips = [line.split() for line in lines if "rppd" in line.split()]
    assert len(strips) == 18
    assert sum(1 for strip in strips if strip[1:4] == ["vss", "vss", "vss"]) == 2
    assert {strip[6] for strip in strips} == {"l=122.8u"}


def closed_switches(lines, code):
    switches = []
    for line in lines:
        fields = line.split()
        if not fields[0].startswith("Xs"):
            continue
        upper, gate, lower = fields[1:4]
        bit = int(gate[1])
        high = (code >> bit) & 1
        if gate.endswith("b") != bool(high):
            switches.append((upper, lower))
    return switches


@pytest.mark.parametrize("code", range(16))
def test_tree_selects_one_tap(netlist, code):
    _ports, lines = subcircuits(netlist)["ladder_dac"]
    assert sum(1 for line in lines if line.startswith("Xs")) == 30

    # walk the closed switches from dac up to the taps
    closed = closed_switches(lines, code)
    reached, frontier, hops = {"dac"}, {"dac"}, 0
    while frontier:
        frontier = {upper for upper, lower in closed if lower in frontier} - reached
        reached |= frontier
        hops += 1 if frontier else 0
    taps = {node for node in reached if node == "vss" or re.fullmatch(r"t\d+", node)}
    assert taps == {"vss" if code == 0 else f"t{code}"}
    assert hops == 4


def test_missing_tree_size_fails(tmp_path):
    text = buffer.SIZES.read_text()
    start = text.index("[device.tree]")
    end = text.index("[", start + 1)
    path = tmp_path / "sizes.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(buffer.SizesError, match="tree"):
        gatebias.ladder_dac(path)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"])
def test_start_up_branch_current_after_start(tmp_path, netlist, corner):
    found = benchrun.run_bench(CASES / "startup_branch.sp", netlist, corner, {}, tmp_path)

    # the reference runs and the follower sits at code 8
    assert found["reference"] > 0.1e-6
    assert found["vout"] == pytest.approx(0.25, abs=0.005)
    assert found["injector"] + found["release"] < START_UP_BUDGET


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"])
def test_settle_flag_draws_nothing_and_opens_the_bypass(tmp_path, netlist, corner):
    found = benchrun.run_bench(CASES / "settle_flag.sp", netlist, corner, {}, tmp_path)

    # rdy sits near vdd, where the flag source only feeds the leakage of its reset switch
    assert found["ready"] > 0.9 * found["supply"]
    assert found["gate"] == pytest.approx(found["supply"], abs=0.01)
    assert found["flag"] < FLAG_BUDGET
    assert found["bypass"] < FLAG_BUDGET
