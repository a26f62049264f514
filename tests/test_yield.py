"""Yield draws from the model bench's records"""

import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nahrix import model

ROOT = Path(__file__).resolve().parent.parent


def load_yield():
    spec = importlib.util.spec_from_file_location("model_yield", ROOT / "tools" / "yield.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def records(steps, front=-0.2):
    result = []
    for step in steps:
        p = model.nominal_parameters(step=step)
        p.threshold_reset_ua = front + p.dac_ua[model.RESET_CODE]
        result.append(p)
    return result


def test_fit_keeps_reference_spread_in_the_lsb():
    yield_tool = load_yield()
    fitted = yield_tool.fit(records([0.40, 0.45, 0.50]))
    assert fitted["lsb_ua"][0] == pytest.approx(0.45)
    assert fitted["lsb_ua"][1] == pytest.approx(0.05)
    # a common scale leaves the bit ratios, the fixed sink and the front end unspread
    assert all(sigma == pytest.approx(0.0, abs=1e-12) for _, sigma in fitted["bit_ratio"])
    assert fitted["zero_lsb"][0] == pytest.approx(4.0)
    assert fitted["front_threshold_ua"] == pytest.approx((-0.2, 0.0), abs=1e-12)


def test_draws_repeat_with_the_seed_and_stay_centred():
    yield_tool = load_yield()
    fitted = yield_tool.fit(records([0.40, 0.45, 0.50]))
    first = yield_tool.corner_figures(fitted, 200, np.random.default_rng(7))
    second = yield_tool.corner_figures(fitted, 200, np.random.default_rng(7))
    assert first == second
    assert first["threshold_yield"] == 1.0
    assert abs(first["residual_worst_ua"]) <= 0.5 * 0.55


def test_missing_sample_runs_fail(tmp_path):
    yield_tool = load_yield()
    with pytest.raises(yield_tool.YieldError):
        yield_tool.read_records(tmp_path, "ss_cold")


# Known answers of the summary

CASES = ROOT / "tests" / "cases"


def case(name):
    return json.loads((CASES / name).read_text())


def summary_of(draws, order=1, sign=1, yield_tool=None):
    yield_tool = yield_tool or load_yield()
    return yield_tool.summarize([sign * value for value in draws["residuals_ua"][::order]],
                                draws["log10_ber_20u"][::order], draws["log10_ber_10u"][::order])


@pytest.mark.parametrize("order", [1, -1])
def test_summary_known_answer(order):
    print(f"summary of eight draws, order {order}")
    figures = summary_of(case("yield_draws.json"), order)
    assert figures["threshold_yield"] == pytest.approx(0.75)
    assert figures["residual_mean_ua"] == pytest.approx(0.075)
    assert figures["residual_sigma_ua"] == pytest.approx(1.3687847, rel=1e-6)
    assert figures["residual_worst_ua"] == pytest.approx(-2.1)
    assert figures["ber_20u"]["log10_worst"] == pytest.approx(-9.0)
    assert figures["ber_20u"]["worst"] == pytest.approx(1e-9)
    assert figures["ber_20u"]["log10_median"] == pytest.approx(-13.5)
    assert figures["ber_20u"]["below_target"] == pytest.approx(0.75)
    assert figures["ber_10u"]["log10_worst"] == pytest.approx(-3.5)
    assert figures["ber_10u"]["log10_median"] == pytest.approx(-5.5)
    assert figures["ber_10u"]["below_target"] == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_residual_keeps_its_sign(order):
    print(f"worst residual of the draws negated, order {order}")
    figures = summary_of(case("yield_draws.json"), order, sign=-1)
    assert figures["residual_worst_ua"] == pytest.approx(2.1)
    assert figures["threshold_yield"] == pytest.approx(0.75)


@pytest.mark.parametrize("name", ["yield_draws_garbled.json", "yield_draws_short.json"])
def test_garbled_draws_fail(name):
    print(f"summary of {name}")
    yield_tool = load_yield()
    with pytest.raises(yield_tool.YieldError):
        summary_of(case(name), yield_tool=yield_tool)
    with pytest.raises(yield_tool.YieldError):
        yield_tool.summarize([0.1], [-12.0], [-6.0])
    with pytest.raises(yield_tool.YieldError):
        yield_tool.summarize([0.1, float("nan")], [-12.0, -13.0], [-6.0, -7.0])


def test_yield_below_one_from_draws():
    # A 4 uA step with a wide spread of the front end's threshold leaves a residual spread evenly
    # over plus and minus 2 uA, so three quarters of the draws lie within 1.5 uA.
    print("yield of 4000 draws with a 4 uA step")
    yield_tool = load_yield()
    figures = yield_tool.corner_figures(case("yield_distribution_wide_step.json"), 4000, np.random.default_rng(11))
    assert figures["threshold_yield"] == pytest.approx(0.75, abs=0.03)
    assert 1.9 < abs(figures["residual_worst_ua"]) <= 2.0
    assert figures["residual_mean_ua"] == pytest.approx(0.0, abs=0.1)


def test_error_rates_at_their_own_swing():
    # Every draw ends on code 31 with a residual of -0.25 uA and 2 uA of noise:
    # 0.5 (Q(2.625) + Q(2.375)) at 10 uA pp and 0.5 (Q(5.125) + Q(4.875)) at 20 uA pp.
    print("error rates of draws without spread")
    yield_tool = load_yield()
    figures = yield_tool.corner_figures(case("yield_distribution_fixed.json"), 3, np.random.default_rng(1))
    assert figures["residual_worst_ua"] == pytest.approx(-0.25)
    assert figures["threshold_yield"] == 1.0
    assert figures["ber_10u"]["log10_worst"] == pytest.approx(-2.1835292, abs=1e-6)
    assert figures["ber_10u"]["median"] == pytest.approx(6.5534617e-3, rel=1e-6)
    assert figures["ber_20u"]["log10_worst"] == pytest.approx(-6.4604151, abs=1e-6)


# Commit of the block runs

SCRIPT = ROOT / "tools" / "yield.py"
CORNERS = ("ss_cold", "ss_cold_low_r", "ss_hot")


def reused_runs(work, revisions):
    """Lay out 40 copies of model_record_good.json a corner, each corner's revision record from tests/cases."""
    for corner in CORNERS:
        for sample in range(40):
            run = work / f"runs_{corner}" / "spec" / "model" / f"{corner}_sample_{sample}"
            run.mkdir(parents=True)
            (run / "model_record.json").write_text((CASES / "model_record_good.json").read_text())
        if revisions.get(corner):
            (work / f"runs_{corner}.revision").write_text((CASES / revisions[corner]).read_text())


def run_reuse(tmp_path):
    command = [sys.executable, str(SCRIPT), "-n", "2", "--reuse", "--work", str(tmp_path / "work"),
               "--report", str(tmp_path / "yield.md"), "--summary", str(tmp_path / "summary.json")]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def head():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()


def test_reuse_names_the_commit_of_the_runs(tmp_path):
    print("make yield --reuse on runs recorded as made on commit c82769d")
    reused_runs(tmp_path / "work", dict.fromkeys(CORNERS, "yield_runs_older.revision"))
    result = run_reuse(tmp_path)
    assert result.returncode == 0, result.stderr
    source = json.loads((tmp_path / "summary.json").read_text())["source"]
    assert source == "model bench, 40 samples at ss_cold, ss_cold_low_r, ss_hot, commit c82769d"
    report = (tmp_path / "yield.md").read_text()
    assert f"Block runs: {source}." in report
    assert head() != "c82769d" and head() not in report


def test_reuse_names_each_corners_commit(tmp_path):
    print("make yield --reuse on runs of two revisions")
    reused_runs(tmp_path / "work", {"ss_cold": "yield_runs_older.revision", "ss_cold_low_r": "yield_runs_older.revision",
                                    "ss_hot": None})
    (tmp_path / "work" / "runs_ss_hot.revision").write_text(f"commit {head()}\n")
    result = run_reuse(tmp_path)
    assert result.returncode == 0, result.stderr
    source = json.loads((tmp_path / "summary.json").read_text())["source"]
    assert source == (f"model bench, 40 samples a corner, ss_cold on commit c82769d, ss_cold_low_r on commit "
                      f"c82769d and ss_hot on commit {head()}")


@pytest.mark.parametrize("record, message", [
    (None, "runs_ss_cold_low_r.revision is missing"),
    ("yield_runs_garbled.revision", "cannot read 'commit c82769d plus' as a revision"),
])
def test_reuse_without_a_readable_commit_fails(tmp_path, record, message):
    print(f"make yield --reuse with ss_cold_low_r's revision record {record}")
    reused_runs(tmp_path / "work", {"ss_cold": "yield_runs_older.revision", "ss_cold_low_r": record,
                                    "ss_hot": "yield_runs_older.revision"})
    result = run_reuse(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "yield.md").exists() and not (tmp_path / "summary.json").exists()
