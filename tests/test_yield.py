"""Yield draws from the model bench's records"""

import importlib.util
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
