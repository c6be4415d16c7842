import math
import re
from pathlib import Path

import pytest

from jonlay import tech
from jonlay.sizing import gmid, spice

CASES = Path(__file__).parent / "cases" / "gmid"
SMALL_LENGTHS = (1.0, 2.0)
SMALL_DRAINS = (0.47,)
EPSILON_0 = 8.8541878128e-12


def small(name="small.csv", lengths=SMALL_LENGTHS):
    return gmid.read(CASES / name, lengths=lengths, drains=SMALL_DRAINS)


# Malformed tables

def test_missing_file(tmp_path):
    with pytest.raises(gmid.TableError, match=r"nmos_tt\.csv: no such table"):
        gmid.load("nmos", "tt", tmp_path)


@pytest.mark.parametrize("name, message", [
    ("empty.csv", r"empty\.csv:1: empty file"),
    ("no_generator.csv", r"no_generator\.csv:1: first line does not name"),
    ("wrong_columns.csv", r"wrong_columns\.csv:2: expected the columns"),
    ("garbled.csv", r"garbled\.csv:4: cannot read"),
    ("short_row.csv", r"short_row\.csv:4: 13 fields, expected 14"),
    ("nan.csv", r"nan\.csv:5: gm_id is nan"),
    ("missing_length.csv", r"missing_length\.csv:6: no rows for L = 2 um, VDS = 0.47 V"),
])
def test_malformed_table_is_refused(name, message):
    with pytest.raises(gmid.TableError, match=message):
        small(name)


def test_length_outside_the_sweep_is_refused():
    with pytest.raises(gmid.TableError, match=r"small\.csv:7: L = 2 um, VDS = 0.47 V is not in the sweep"):
        small(lengths=(1.0,))


def test_table_of_another_device_is_refused():
    with pytest.raises(gmid.TableError, match="not a table of sg13_lv_pmos"):
        gmid.read(CASES / "small.csv", "pmos", lengths=SMALL_LENGTHS, drains=SMALL_DRAINS)


# Lookups on the small table

def test_at_interpolates_in_vgs():
    row = small().at(1, 0.47, 0.45)
    assert row.gm_id == pytest.approx(20)
    assert row.id_w == pytest.approx(5.5e-7)
    assert row.cgg_w == pytest.approx(2.4e-15, abs=0)
    assert small().at(2, 0.47, 0.35).gm_gds == pytest.approx(85)


def test_by_gm_id_takes_the_falling_branch():
    table = small()
    assert table.by_gm_id(1, 0.47, 13).vgs == pytest.approx(0.55)
    assert table.by_gm_id(1, 0.47, 13).id_w == pytest.approx(2.5e-6)

    # 22 /V is also met at 0.35 V on the rising side, below the peak
    assert table.by_gm_id(1, 0.47, 22).vgs == pytest.approx(0.425)
    assert table.gm_id_range(1, 0.47) == (10, 24)


def test_by_id_w_interpolates_in_log():
    table = small()
    density = math.sqrt(1e-7 * 1e-6)
    row = table.by_id_w(1, 0.47, density)
    assert row.vgs == pytest.approx(0.45)
    assert row.gm_id == pytest.approx(20)
    assert row.id_w == density
    assert row.id == pytest.approx(2 * density)
    assert table.vgs_for(2, 0.47, 5e-8) == pytest.approx(0.4)


def test_range_edges():
    table = small()
    table.at(1, 0.47, 0.6 - 1e-9)
    table.by_gm_id(1, 0.47, 24 - 1e-6)
    table.by_gm_id(1, 0.47, 10 + 1e-6)
    table.by_id_w(1, 0.47, 1e-8 * (1 + 1e-6))
    table.by_id_w(1, 0.47, 4e-6 * (1 - 1e-6))
    refused = [
        lambda: table.at(1, 0.47, 0.6 + 1e-9),
        lambda: table.at(1, 0.47, 0.3 - 1e-9),
        lambda: table.by_gm_id(1, 0.47, 24 + 1e-6),
        lambda: table.by_gm_id(1, 0.47, 10 - 1e-6),
        lambda: table.by_id_w(1, 0.47, 1e-8 * (1 - 1e-6)),
        lambda: table.by_id_w(1, 0.47, 4e-6 * (1 + 1e-6)),
        lambda: table.at(1.5, 0.47, 0.4),
        lambda: table.at(1, 0.3, 0.4),
    ]
    for lookup in refused:
        with pytest.raises(gmid.TableError):
            lookup()


# Real sweep against a second calculation

@pytest.fixture(scope="module")
def nmos_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    counts = gmid.write_tables(folder, swept=(("nmos", gmid.WIDTH_UM),), corner_names=("tt",))
    assert list(counts.values()) == [len(gmid.LENGTHS_UM) * len(gmid.DRAINS_V) * gmid.GATE_POINTS]
    return gmid.load("nmos", "tt", folder)


@pytest.mark.parametrize("vgs", [0.3, 0.5, 0.8])
def test_gm_id_against_the_slope_of_log_id(nmos_tt, vgs):
    below, row, above = (nmos_tt.at(1, 0.47, vgs + step) for step in (-0.01, 0, 0.01))
    slope = (math.log(above.id) - math.log(below.id)) / 0.02
    assert row.gm_id == pytest.approx(slope, rel=0.05)


def test_cgg_against_oxide_capacitance(nmos_tt):
    model = tech.kit_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib"
    match = re.search(r"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_nmos_toxo'", model.read_text())
    assert match, f"no NMOS toxo in {model}"
    cox = 3.9 * EPSILON_0 / float(match.group(1))

    # linear region, where the whole channel couples to the gate
    row = nmos_tt.at(1, 0.03, 1.2)
    assert row.cgg_w == pytest.approx(cox * 1e-6 * 1e-6, rel=0.3)


def test_flicker_against_a_noise_run(nmos_tt, tmp_path):
    probes = " ".join(f"@n.xm1.nsg13_lv_nmos[{name}]" for name in ("gm", "sid"))
    text = spice.run(f"""* input-referred noise of one 1 um wide device
.lib cornerMOSlv.lib mos_tt
.temp 27
XM1 d g 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
Vg g 0 dc 0.6 ac 1
Vd supply 0 0.47
Vsense supply d 0
Hout out 0 Vsense 1
.control
set num_threads=1
op
print {probes}
noise v(out) Vg lin 1 100k 100k
setplot noise1
print inoise_spectrum
.endc
.end
""", tmp_path)
    found = spice.values(text)
    gm, sid = (found[f"@n.xm1.nsg13_lv_nmos[{name}]"] for name in ("gm", "sid"))

    # take the channel's white noise out of the total
    flicker = math.sqrt(found["inoise_spectrum"] ** 2 - sid / gm ** 2) * 1e9
    assert nmos_tt.at(1, 0.47, 0.6).vn_flicker_100k == pytest.approx(flicker, rel=0.1)


# Runner

def test_runner_refuses_an_unknown_subcircuit(tmp_path):
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run("* bad\nX1 a 0 nokit_cell\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", tmp_path)


def test_runner_refuses_an_error_line(tmp_path):
    with pytest.raises(spice.SpiceError, match="reported"):
        spice.run("* bad\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nprint v(nokit)\n.endc\n.end\n", tmp_path)


def test_runner_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run("* empty\n.end\n", tmp_path)


def test_values_refuses_a_word():
    assert spice.values("v(a) = 1.000000e+00\ntdelay = 2.5e-06 targ= 3e-06 trig= 5e-07\n") == {
        "v(a)": 1.0, "tdelay": 2.5e-6}
    with pytest.raises(spice.SpiceError, match="line 2"):
        spice.values("v(a) = 1\ntsettle = failed\n")


def test_runner_passes_a_figure_named_like_an_error(tmp_path):
    text = spice.run("* figure\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nlet end_error = 0.1\necho \"end_error = $&end_error\"\n"
                     ".endc\n.end\n", tmp_path)
    assert spice.values(text) == {"end_error": 0.1}


def test_runner_passes_the_warnings_that_gmin_stepping_gets_past():
    for line in ("Warning: singular matrix:  check nodes n.xdut.xrr21.nr1#i2 and xdut.rr_3",
                 "Warning: spfactor.c, 230, Pivot for step = 382 not found"):
        assert not spice.is_error(line)
    assert spice.is_error("Warning from checkvalid: vector nokit is not available or has zero length.")
    assert spice.is_error("Error: no such vector nokit")
