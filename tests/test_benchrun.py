from pathlib import Path

import pytest

from jonlay.sizing import benchrun, kit

CASES = Path(__file__).parent / "cases" / "benchrun"
HALVER = (CASES / "halver.spice").read_text()


def test_ss_cold_deck_carries_its_corner():
    lines = benchrun.deck(CASES / "divider.sp", HALVER, "ss_cold", {"cload": "2p"}).splitlines()
    assert lines[0] == "* half of vdd from a resistor divider, at ss_cold"
    assert lines[1:5] == [".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs",
                          ".lib cornerCAP.lib cap_wcs", ".temp -40"]
    assert lines[5:9] == [".param vdd=1.08", ".param vref=0.5", ".param ib=1", ".param cload=2p"]
    assert ".subckt halver top bottom mid" in lines
    assert lines.index(".ends halver") < lines.index("Xhalf vdd 0 mid halver")


def test_seed_takes_the_mismatch_sections():
    text = benchrun.deck(CASES / "divider.sp", HALVER, "tt", {"vos": 0.0027}, seed=3)
    for line in (".lib cornerMOSlv.lib mos_tt_mismatch", ".lib cornerRES.lib res_typ_mismatch",
                 ".lib cornerCAP.lib cap_typ_mismatch", ".option seed=3", ".param vos=0.0027"):
        assert line in text.splitlines()


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(kit.KitFileError, match="corner 'slow_warm' is not in"):
        benchrun.run_bench(CASES / "divider.sp", HALVER, "slow_warm", {}, tmp_path)


def test_deck_without_one_thread_is_refused():
    with pytest.raises(benchrun.BenchError, match="set num_threads=1"):
        benchrun.deck(CASES / "threads.sp", HALVER, "tt")


def test_silent_bench_fails(tmp_path):
    with pytest.raises(benchrun.BenchError, match="printed no 'name = number' line at tt"):
        benchrun.run_bench(CASES / "silent.sp", HALVER, "tt", {}, tmp_path)


def test_divider_run_returns_its_value(tmp_path):
    found = benchrun.run_bench(CASES / "divider.sp", HALVER, "ss_cold", {}, tmp_path)
    assert found == {"half": pytest.approx(0.54, abs=1e-6)}
