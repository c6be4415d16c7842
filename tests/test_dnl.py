"""The independent DNL script on hand-made chains, broken netlists and the built ladder_dac schematic."""

from pathlib import Path

import pytest

from jonlay.analysis import dnl
from jonlay.sizing import kit

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "dnl"
SCHEMATIC = ROOT / "build" / "spice" / "ladder_dac.spice"


def chain(name):
    return dnl.analyse(CASES / name, cell="chain", taps=3)


# Three 10k units and one 5k unit, taps t1 to t3. With the 5k unit at the bottom the taps sit at 5k, 15k and
# 25k of 35k, so V1 = 1/7, V2 = 3/7, V3 = 5/7 of vref. The end-point LSB is V3/3 = 5/21, and
# DNL1 = (1/7)/(5/21) - 1 = 3/5 - 1 = -0.4, DNL2 = DNL3 = (2/7)/(5/21) - 1 = +0.2.
# The half unit is -0.5 against the 10k unit but -0.4 against the end-point LSB, and no place of the half unit
# in this chain gives -0.5 (at the top, above t3, every DNL is 0), so we check -0.4, the figure that the
# definition gives. The full ladder has the same effect: 0.5/(14.5/15) - 1 = -0.483 rather than -0.5.
HALF_BOTTOM = [-0.4, 0.2, 0.2]


@pytest.mark.parametrize("name", ["half_bottom.sp", "half_bottom_reversed.sp"])
def test_half_unit_at_the_bottom(name):
    result = chain(name)
    assert result.dnl == pytest.approx(HALF_BOTTOM, abs=1e-12)
    assert result.lsb == pytest.approx(5 / 21, rel=1e-12)
    assert (result.dnl_max, result.dnl_worst, result.worst_code) == (pytest.approx(0.4), pytest.approx(-0.4), 1)


def test_both_orders_give_the_same_result():
    forward, reverse = chain("half_bottom.sp"), chain("half_bottom_reversed.sp")
    assert reverse.voltages == pytest.approx(forward.voltages, abs=1e-15)
    assert reverse.worst_code == forward.worst_code


def test_half_unit_at_the_top_tap():
    # V = 2/7, 4/7, 5/7: the same LSB of 5/21, so the worst is -0.4 at code 3
    result = chain("half_top.sp")
    assert result.dnl == pytest.approx([0.2, 0.2, -0.4], abs=1e-12)
    assert (result.dnl_worst, result.worst_code) == (pytest.approx(-0.4), 3)


def test_a_positive_worst_is_kept_with_its_sign():
    # 10k, 15k, 10k below t3: V3 = 35/45, LSB = 35/135, DNL2 = 15/35 x 3 - 1 = +2/7 against -1/7 at codes 1, 3
    result = chain("long_unit.sp")
    assert result.dnl == pytest.approx([-1 / 7, 2 / 7, -1 / 7], abs=1e-12)
    assert (result.dnl_worst, result.worst_code) == (pytest.approx(2 / 7), 2)


def test_extracted_form_reads_the_tap_piece():
    # t1 itself is 10k above vss, t1__1 is 12k, so reading the wrong piece would give +0.2 at code 1
    result = dnl.analyse(CASES / "extracted_style.spice", cell="chain", taps=3)
    assert result.dnl == pytest.approx([0.0, 0.0, 0.0], abs=1e-4)
    assert (result.rppd_count, result.plain_count) == (1, 8)


@pytest.mark.parametrize("name, message", [
    ("missing_tap.sp", "no tap net t2"),
    ("unjoined_tap.sp", "tap t2 of chain is not joined to the resistor chain"),
    ("garbled_value.sp", r"line 4 \(r2\): cannot read '10kk'"),
    ("source.sp", "line 7 .*element kind V is not understood"),
    ("rppd_no_length.sp", r"line 4 \(x2\): rppd without l"),
])
def test_a_broken_netlist_fails(name, message):
    with pytest.raises(dnl.NetlistError, match=message):
        chain(name)


def test_command_line_prints_the_figures(capsys):
    assert dnl.main([str(CASES / "half_bottom.sp"), "--cell", "chain", "--taps", "3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3:] == ["dnl_max = 0.4", "dnl_worst = -0.4", "dnl_code = 1"]


def test_a_missing_file_fails(tmp_path, capsys):
    missing = tmp_path / "ladder_dac.spice"
    with pytest.raises(dnl.NetlistError, match="no such netlist"):
        dnl.analyse(missing)
    assert dnl.main([str(missing)]) == 1
    assert "no such netlist" in capsys.readouterr().err


def test_a_missing_cell_fails():
    with pytest.raises(dnl.NetlistError, match="has no .subckt ladder_dac"):
        dnl.analyse(CASES / "half_bottom.sp")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    dnl.rppd_model.cache_clear()
    try:
        with pytest.raises(kit.KitFileError, match="does not exist"):
            dnl.rppd_model()
    finally:
        dnl.rppd_model.cache_clear()


def test_unit_resistance_at_tt():
    # a factor of 2 anywhere in the model reading lands far outside 2%
    expected = 260 * 122.8 / 0.512 + 2 * 70
    assert dnl.rppd_model().ohms({"w": 0.5e-6, "l": 122.8e-6}) == pytest.approx(expected, rel=0.02)


def test_schematic_ladder_is_linear():
    result = dnl.analyse(SCHEMATIC)
    assert result.rppd_count == 18
    assert result.lsb == pytest.approx(1 / 16, rel=1e-9)
    assert result.dnl_max < 1e-9


def test_schematic_with_unit_8_at_half_length(tmp_path):
    text = SCHEMATIC.read_text()
    unit = "XR8 t8 t7 vss rppd w=0.5u l=122.8u"
    assert text.count(unit) == 1
    halved = tmp_path / "ladder_dac.spice"
    halved.write_text(text.replace(unit, "XR8 t8 t7 vss rppd w=0.5u l=61.4u"))
    result = dnl.analyse(halved)
    assert result.worst_code == 8
    assert result.dnl_worst == pytest.approx(0.5 / (14.5 / 15) - 1, abs=0.005)
