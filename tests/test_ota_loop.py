"""The ota_loop bench: its bias current by corner and setting, its figures on a stand-in ota, and the real ota
against the buffer's own loop from an ideal input."""

import math
from pathlib import Path

import pytest

from jonlay.blocks import buffer as schematic
from jonlay.sizing import benchrun, buffer, kit

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "gmid"
DECK = ROOT / "benches" / "ota_loop.sp"
OTA = ROOT / "build" / "spice" / "ota.spice"
CASES = Path(__file__).parent / "cases"
STUB = (CASES / "ota_loop" / "stub_ota.spice").read_text()
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def run(tmp_path, corner, netlist=STUB, **params):
    return benchrun.run_bench(DECK, netlist, corner, {"cload": "2p", "ib": 1, **params}, tmp_path)


@pytest.fixture(scope="module")
def sizes():
    if not (TABLES / ".done").is_file():
        pytest.fail("build/gmid holds no tables; make tables writes them")
    return buffer.size(TABLES)


@pytest.mark.parametrize("corner", CORNERS)
def test_bias_current_is_the_reference_current_at_the_default_setting(tmp_path, sizes, corner):
    # the deck holds the sizing report's figures to three places
    tables = buffer.Tables(kit.corner(corner), TABLES)
    reference = buffer.estimate(sizes, tables)["iref"]
    assert run(tmp_path, corner)["ibias_ua"] == pytest.approx(reference * 1e6, rel=0.005)


@pytest.mark.parametrize("setting", [0, 1, 2, 3])
def test_bias_current_scales_with_the_enabled_legs(tmp_path, sizes, setting):
    # ma0 on en, ma1 on ib0 and ma2 on ib1, all 10 um long, against mr1: 0.15, 0.15 and 0.3 um against 0.3 um,
    # so the settings give 0.5, 1, 1.5 and 2 times the reference current
    devices = sizes.devices
    legs = devices["ma0"].w + (setting % 2) * devices["ma1"].w + (setting // 2) * devices["ma2"].w
    assert {devices[name].l for name in ("ma0", "ma1", "ma2", "mr1")} == {10.0}
    assert legs / devices["mr1"].w == [0.5, 1, 1.5, 2][setting]
    found = run(tmp_path, "ss_cold", ib=setting)
    assert found["ibias_ua"] == pytest.approx(0.311 * legs / devices["mr1"].w, rel=1e-9)


@pytest.mark.parametrize("corner, params", [
    ("tt", {"vdd": 1.0}),
    ("ss_hot", {"vdd": 1.2}),
    ("ss_cold", {"vdd": 1.2}),
    ("tt", {"ib": 4}),
    ("tt", {"ib": -1}),
    ("tt", {"ib": 1.5}),
])
def test_an_unknown_corner_or_setting_gives_no_figure(tmp_path, corner, params):
    # vdd 1.2 V is tt's, but no corner has it at 125 C or at -40 C
    with pytest.raises(benchrun.BenchError, match="printed no 'name = number' line"):
        run(tmp_path, corner, **params)
    assert "no figures: no bias current" in (tmp_path / "run.log").read_text()


def test_a_closed_bypass_gives_no_margin_or_offset(tmp_path):
    found = run(tmp_path, "tt", (CASES / "ota_loop" / "bypass_closed.spice").read_text())
    assert not {"pm", "vos_abs", "pm_1", "pm_8", "pm_15", "vos_1", "vos_8", "vos_15"} & set(found)
    assert "the filter's bypass is closed" in (tmp_path / "run.log").read_text()


def test_figures_of_a_one_pole_stand_in(tmp_path):
    # A gain of 1000 through 1 kOhm into 1 nF and the 2 pF load: the loop gain crosses 0 dB at
    # 1000 / (2 pi x 1 kOhm x 1.002 nF) = 158.8 MHz with 90 degrees of margin, and the follower's out sits
    # vin/1001 below inp, which is -0.24975 mV at code 8 (250 mV).
    found = run(tmp_path, "tt")
    assert found["ugf_8_hz"] == pytest.approx(1000 / (2 * math.pi * 1e3 * 1.002e-9), rel=0.01)
    assert found["pm"] == pytest.approx(90, abs=0.5)
    for code in (1, 8, 15):
        assert found[f"vos_{code}"] == pytest.approx(-code * 500 / 16 / 1001, rel=1e-3)
    assert found["vos_abs"] == pytest.approx(15 * 500 / 16 / 1001, rel=1e-3)
    assert found["pm"] == min(found["pm_1"], found["pm_8"], found["pm_15"])


@pytest.mark.parametrize("worst, name", [(1, "worst_at_code_1.spice"), (15, "worst_at_code_15.spice")])
def test_least_margin_and_greatest_offset_in_both_orders(tmp_path, worst, name):
    # with 0.5 mV at the input, code 1 gives (1000 x 0.5005 - 31.25)/1001 = 0.4688 mV; without, code 15 gives
    # -468.75/1001 = -0.4683 mV
    found = run(tmp_path, "tt", (CASES / "ota_loop" / name).read_text())
    others = [code for code in (1, 8, 15) if code != worst]
    assert found["pm"] == found[f"pm_{worst}"]
    assert all(found[f"pm_{code}"] > found["pm"] + 10 for code in others)
    assert found["vos_abs"] == abs(found[f"vos_{worst}"])
    assert found["vos_abs"] == pytest.approx(0.4688, abs=1e-3)
    assert all(abs(found[f"vos_{code}"]) < found["vos_abs"] - 0.2 for code in others)


@pytest.mark.parametrize("setting", [1, 3])
def test_real_ota_against_the_buffers_loop(tmp_path, setting):
    """At tt the sizing model's reference current is within 0.6% of the buffer schematic's bias diode current
    at every setting, so the ota alone must give the buffer's own unity-gain frequency and margin from an ideal
    input. Half or twice the current moves the unity-gain frequency by a factor of about 1.6 to 2."""
    if not OTA.is_file():
        pytest.fail(f"{OTA} does not exist; make writes it")
    alone = run(tmp_path / "ota", "tt", OTA.read_text(), ib=setting)
    whole = benchrun.run_bench(ROOT / "benches" / "studies" / "loop_ideal_input.sp", schematic.buffer().spice,
                               "tt", {"cload": "2p", "ib": setting}, tmp_path / "buffer")
    for code in (1, 8, 15):
        assert alone[f"ugf_{code}_hz"] == pytest.approx(whole[f"ugf_{code}_hz"], rel=0.03)
        assert alone[f"pm_{code}"] == pytest.approx(whole[f"pm_{code}"], abs=1)


def test_real_ota_offset_against_the_buffer(tmp_path):
    # the buffer as a follower from an ideal input at code 8, tt, the default setting
    if not OTA.is_file():
        pytest.fail(f"{OTA} does not exist; make writes it")
    alone = run(tmp_path / "ota", "tt", OTA.read_text())
    whole = benchrun.run_bench(CASES / "crosscheck" / "follower_op.sp", schematic.buffer().spice, "tt", {},
                               tmp_path / "buffer")
    assert alone["vos_8"] == pytest.approx(whole["offset"] * 1e3, abs=0.02)
