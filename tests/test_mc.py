import math
import re
from pathlib import Path

import numpy as np
import pytest

from jonlay.analysis import mc
from jonlay.sizing import kit, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "mc"
NETLIST = ROOT / "build" / "spice" / "gatebias.spice"


def offset_sample(vos_1, vos_8, vos_15):
    return {"vos_1": vos_1, "vos_8": vos_8, "vos_15": vos_15, "vos_abs": max(map(abs, (vos_1, vos_8, vos_15)))}


def sample(dnl_max, vos_1=0.1, vos_8=0.2, vos_15=0.3):
    return {"dnl_max": dnl_max, **offset_sample(vos_1, vos_8, vos_15)}


# Worst samples

def test_greatest_dnl_first_and_last():
    assert mc.greatest_dnl({1: sample(0.21), 2: sample(0.05), 3: sample(0.12)}) == mc.Pick(0.21, 1)
    assert mc.greatest_dnl({1: sample(0.05), 2: sample(0.12), 3: sample(0.21)}) == mc.Pick(0.21, 3)


def test_greatest_vos_first_and_last():
    first = {1: sample(0.1, 2.5, 0.4, -0.3), 2: sample(0.1, 1.1, -0.9, 0.2), 3: sample(0.1, 0.3, 0.2, 1.9)}
    assert mc.greatest_vos(first) == mc.Pick(2.5, 1, 1)
    last = {1: sample(0.1, 0.3, 0.2, 1.9), 2: sample(0.1, 1.1, -0.9, 0.2), 3: sample(0.1, 0.4, -0.3, 2.5)}
    assert mc.greatest_vos(last) == mc.Pick(2.5, 3, 15)


def test_greatest_vos_keeps_the_sign_of_a_negative_one():
    samples = {1: sample(0.1, 1.2, 2.0, 0.6), 2: sample(0.1, 0.5, -3.4, 3.1), 3: sample(0.1, -1.0, 0.8, 2.9)}
    assert mc.greatest_vos(samples) == mc.Pick(-3.4, 2, 8)


# Spread

def test_sigma_and_bound_from_the_definition():
    # Three samples leave two degrees of freedom, where the chi-square cdf is 1 - exp(-x/2).
    found = mc.spread([1.0, 2.0, 4.0])
    mean = 7 / 3
    sigma = math.sqrt(((1 - mean) ** 2 + (2 - mean) ** 2 + (4 - mean) ** 2) / 2)
    chi2 = -2 * math.log(0.95)
    assert found.mean == pytest.approx(mean, rel=1e-12)
    assert found.sigma == pytest.approx(math.sqrt(7 / 3), rel=1e-12)
    assert found.sigma == pytest.approx(sigma, rel=1e-12)
    assert found.sigma_bound == pytest.approx(sigma * math.sqrt(2 / chi2), rel=1e-9)


def test_one_sample_gives_no_sigma():
    with pytest.raises(mc.StudyError, match="no sigma"):
        mc.spread([0.3])


def test_spreads_cover_every_code_and_dnl():
    samples = {1: sample(0.02, 1.0, -1.0, 0.5), 2: sample(0.04, 3.0, -2.0, 0.5)}
    found = mc.spreads(samples)
    assert list(found) == ["offset.vos_1", "offset.vos_8", "offset.vos_15", "dc.dnl_max"]
    assert found["offset.vos_8"].mean == pytest.approx(-1.5)
    assert found["offset.vos_1"].sigma == pytest.approx(math.sqrt(2))
    assert found["offset.vos_15"].sigma == 0
    assert found["dc.dnl_max"].mean == pytest.approx(0.03)


# Chi-square quantile

def quadrature_quantile(probability, dof):
    """The quantile by trapezoid integration of the chi-square density, apart from the gamma series of kit."""
    x = np.linspace(0, 2 * dof, 2_000_001)
    with np.errstate(divide="ignore"):
        density = np.exp((dof / 2 - 1) * np.log(x) - x / 2 - dof / 2 * math.log(2) - math.lgamma(dof / 2))
    density[0] = 0
    cdf = np.concatenate([[0], np.cumsum((density[1:] + density[:-1]) / 2 * np.diff(x))])
    return float(np.interp(probability, cdf, x))


def test_chi_square_quantile_against_the_table():
    # 25.695 is the lower-tail 0.05 value for 39 degrees of freedom in the NIST/SEMATECH e-Handbook of
    # Statistical Methods, section 1.3.6.7.4.
    assert kit.chi2_quantile(0.05, 39) == pytest.approx(25.695, abs=5e-4)


def test_chi_square_quantile_against_quadrature():
    # Quadrature gives 448.199 at 499 degrees of freedom.
    for dof in (39, 499):
        assert kit.chi2_quantile(0.05, dof) == pytest.approx(quadrature_quantile(0.05, dof), rel=1e-6)
    assert kit.chi2_quantile(0.05, 499) == pytest.approx(448.199, abs=5e-4)


def test_chi_square_quantile_against_closed_forms():
    assert kit.chi2_quantile(0.05, 2) == pytest.approx(-2 * math.log(0.95), rel=1e-12)
    x = kit.chi2_quantile(0.05, 3)
    assert math.erf(math.sqrt(x / 2)) - math.sqrt(2 * x / math.pi) * math.exp(-x / 2) == pytest.approx(0.05,
                                                                                                      rel=1e-10)
    assert kit.chi2_quantile(0.95, 1) == pytest.approx(1.959963984540054 ** 2, rel=1e-10)


# Missing and garbled figures

def test_missing_figure_names_its_seed():
    found = {"vos_1": 0.18, "vos_8": 0.11, "vos_abs": 0.18}
    with pytest.raises(mc.StudyError, match="offset seed 7 printed no vos_15"):
        mc.figures("offset", 7, found, mc.FIGURES["offset"])


@pytest.mark.parametrize("value", ["0.1056.78", None, math.nan, math.inf, -math.inf, True])
def test_garbled_figure_names_its_seed(value):
    found = {"vos_1": 0.18, "vos_8": value, "vos_15": 0.09, "vos_abs": 0.18}
    with pytest.raises(mc.StudyError, match="offset seed 12 gives vos_8 = "):
        mc.figures("offset", 12, found, mc.FIGURES["offset"])


@pytest.fixture
def canned(monkeypatch):
    """ngspice replaced by stored outputs, chosen by bench and seed; the rest of the run path is the real one."""
    outputs = {}

    def run(deck, folder, name="run"):
        seed = int(re.search(r"^\.option seed=(\d+)$", deck, re.MULTILINE).group(1))
        bench = "dc" if "static transfer" in deck.partition("\n")[0] else "offset"
        return (CASES / outputs.get((bench, seed), f"{bench}.out")).read_text()

    monkeypatch.setattr(spice, "run", run)
    return outputs


def test_study_merges_both_benches(canned, tmp_path):
    samples = mc.run_study("* no netlist\n", 3, tmp_path, jobs=2)
    assert sorted(samples) == [1, 2, 3]
    assert samples[2] == {"dnl_max": 0.0114411, "vos_1": 0.438524, "vos_8": 0.35942, "vos_15": 0.341854,
                          "vos_abs": 0.438524}


@pytest.mark.parametrize(("bench", "output", "message"), [
    ("dc", "dc_failed_op.out", "dc seed 2: .* printed no 'name = number' line"),
    ("offset", "offset_one_code.out", "offset seed 2 printed no vos_15"),
    ("offset", "offset_garbled.out", "offset seed 2: .* gives vos_8 no number"),
    ("offset", "offset_nan.out", "offset seed 2: .* gives vos_8 = nan"),
])
def test_bad_sample_fails_the_study(canned, tmp_path, bench, output, message):
    canned[(bench, 2)] = output
    with pytest.raises(mc.StudyError, match=message):
        mc.run_study("* no netlist\n", 3, tmp_path, jobs=2)


# Rows

def test_rows_come_from_the_locked_limits():
    dnl, offset = mc.rows()
    assert (dnl.name, dnl.figure, dnl.limit, dnl.samples) == ("dnl_mc", "dc.dnl_max", 0.25, 40)
    assert (offset.name, offset.figure, offset.limit, offset.samples) == ("offset_mc", "offset.vos_abs", 6, 40)


def test_rows_just_inside_and_just_past_their_limits():
    dnl, offset = mc.rows()
    inside = {1: sample(0.25, 6.0, -1.0, 2.0), 2: sample(0.2499, -5.999, 0.5, 0.1)}
    assert mc.judge(dnl, inside).held
    assert mc.judge(offset, inside).held

    past = {1: sample(0.25, 6.0, -1.0, 2.0), 2: sample(0.2501, 0.1, -6.001, 0.1), 41: sample(0.26, 6.2, 0.1, 0.1)}
    dnl_verdict = mc.judge(dnl, past)
    offset_verdict = mc.judge(offset, past)
    assert not dnl_verdict.held and dnl_verdict.failing == (2, 41) and dnl_verdict.failing_in_row == (2,)
    assert not offset_verdict.held and offset_verdict.failing == (2, 41) and offset_verdict.failing_in_row == (2,)


# Report

def test_report_names_its_run_and_its_figures():
    samples = {1: sample(0.02, 0.4, -0.2, 0.1), 2: sample(0.31, -2.6, 0.3, 0.2), 3: sample(0.05, 0.1, 0.2, 0.3)}
    run = {"date": "2025-01-01 00:00 UTC", "revision": ("0" * 40, True), "seconds": 75.2,
           "command": "python -m jonlay.analysis.mc --netlist build/spice/gatebias.spice --samples 3"}
    text = mc.markdown(samples, run, mc.rows())
    lines = text.splitlines()
    assert lines[0] == "# Mismatch study of the gate-bias generator"
    assert lines[2].startswith(f"Generated by `{run['command']}`")
    assert f"| commit | {'0' * 40}, with uncommitted changes |" in lines
    assert "| wall time | 1 min 15 s |" in lines
    assert "| samples | 3 per bench, seeds 1 to 3 |" in lines
    assert "| dnl_mc | dc.dnl_max | 0.25 LSB | 1 of 3 | 1 of 3 | no |" in lines
    assert "| offset_mc | offset.vos_abs | 6 mV | 0 of 3 | 0 of 3 | yes |" in lines
    assert "Seeds past the dnl_mc limit: 2." in lines
    assert "| greatest \\|DNL\\| (dc.dnl_max) | 0.3100 LSB | 2 |  |" in lines
    assert "| greatest \\|Vos\\| (offset.vos_k) | -2.600 mV | 2 | 1 |" in lines


def test_two_samples_end_to_end(tmp_path):
    if not NETLIST.is_file():
        pytest.fail("build/spice holds no gatebias.spice; make all writes it")
    report = tmp_path / "mc.md"
    assert mc.main(["--netlist", str(NETLIST), "--samples", "2", "--out", str(tmp_path / "runs"),
                    "--report", str(report), "--jobs", "2"]) == 0
    text = report.read_text()
    assert "| samples | 2 per bench, seeds 1 to 2 |" in text
    assert "| offset_mc | offset.vos_abs | 6 mV | " in text
