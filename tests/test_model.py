"""Calibration model and its parameter extraction"""

import importlib.util
import math
from pathlib import Path

import pytest

from nahrix import model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "tools" / "model_bench.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def linear(step=0.5, threshold_reset=15.0, offset_mv=0.0, half=None):
    dac = [step * (4 + code) for code in range(model.CODES)]
    return model.Parameters(dac_ua=dac, half_ua=step / 2 if half is None else half,
                            threshold_reset_ua=threshold_reset, offset_mv=offset_mv, gain_kohm=100.0,
                            noise_na=100.0, comparator_noise_uv=150.0)


# Known codes

def test_known_transfer_gives_known_code():
    p = linear(threshold_reset=16.3)
    code, _ = model.search(p)
    assert code == 29
    assert model.residual_ua(p, code) == pytest.approx(0.05)


def test_balance_at_reset_code_ends_one_below():
    p = linear()
    code, margins = model.search(p)
    assert code == 31
    assert model.residual_ua(p, code) == pytest.approx(-0.25)
    assert margins[0] == pytest.approx(0.0)


def test_comparator_offset_moves_code_down():
    # 25 mV over 100 kohm is 0.25 uA, which crosses the threshold of code 29, 0.2 uA below the mean
    assert model.search(linear(threshold_reset=16.3))[0] == 29
    assert model.search(linear(threshold_reset=16.3, offset_mv=25.0))[0] == 28
    assert model.search(linear(threshold_reset=16.3, offset_mv=-40.0))[0] == 30


# Step errors

@pytest.mark.parametrize("threshold_reset, sign", [(9.1, -1), (20.9, 1)])
def test_larger_step_moves_code_towards_reset(threshold_reset, sign):
    nominal = model.search(linear(step=0.5, threshold_reset=threshold_reset))[0]
    larger = model.search(linear(step=0.6, threshold_reset=threshold_reset))[0]
    assert (nominal, larger) == ((43, 41) if sign < 0 else (20, 22))


def test_weak_msb_moves_code_down():
    p = linear(threshold_reset=15.2)
    assert model.search(p)[0] == 31
    weak = [value - (0.6 if code >= 32 else 0.0) for code, value in enumerate(p.dac_ua)]
    q = model.Parameters(dac_ua=weak, half_ua=p.half_ua, threshold_reset_ua=15.2, offset_mv=0.0,
                         gain_kohm=100.0, noise_na=100.0, comparator_noise_uv=150.0)
    assert model.search(q)[0] == 30


def test_dnl_of_known_transfer():
    p = linear()
    dac = list(p.dac_ua)
    for code in range(32, model.CODES):
        dac[code] += 0.1
    q = model.Parameters(dac_ua=dac, half_ua=0.25, threshold_reset_ua=15.0, offset_mv=0.0,
                         gain_kohm=100.0, noise_na=100.0, comparator_noise_uv=150.0)
    dnl = model.dac_dnl_lsb(q)
    lsb = (dac[-1] - dac[0]) / 63
    assert dnl[31] == pytest.approx((0.6 - lsb) / lsb)
    assert dnl[0] == pytest.approx((0.5 - lsb) / lsb)


# Half step

def test_half_step_centres_residual():
    assert model.residual_worst_lsb(linear()) == pytest.approx(0.5, abs=0.01)
    # the photocurrent grid of 0.01 uA stops just short of a whole step
    assert model.residual_worst_lsb(linear(half=0.5)) == pytest.approx(1.0, abs=0.03)
    assert model.residual_worst_lsb(linear(half=0.0)) == pytest.approx(1.0, abs=0.03)


def test_closest_decision_is_the_smallest_margin():
    p = linear(threshold_reset=16.3)
    _, margins = model.search(p)
    assert model.predict(p)["margin_ua"] == pytest.approx(min(abs(m) for m in margins))
    # code 29 sits 0.2 uA below the mean, and the trial of code 30 0.3 uA above it
    assert model.predict(p)["margin_ua"] == pytest.approx(0.2)


# Error rate

def test_error_rate_known_answer():
    # one sigma to each level: Q(1) for both symbols
    assert model.bit_error_rate(0.0, 1000.0, 2.0) == pytest.approx(0.158655, rel=1e-5)
    # a residual of half a sigma: Q(0.5) and Q(1.5) averaged
    assert model.bit_error_rate(0.5, 1000.0, 2.0) == pytest.approx(0.5 * (0.308538 + 0.0668072), rel=1e-5)
    assert model.bit_error_rate(0.5, 1000.0, 2.0) == model.bit_error_rate(-0.5, 1000.0, 2.0)


def test_log_error_rate_matches_and_continues():
    assert model.log10_bit_error_rate(0.3, 1000.0, 6.0) == pytest.approx(
        math.log10(model.bit_error_rate(0.3, 1000.0, 6.0)), rel=1e-9)
    x = 29.999
    asymptotic = (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi))) / math.log(10)
    assert model.log10_q(x) == pytest.approx(asymptotic, abs=0.002)
    assert model.log10_q(30.001) < model.log10_q(x)


# Records

def test_good_record_reads():
    p = model.read_record(CASES / "model_record_good.json")
    assert model.search(p)[0] == 29


@pytest.mark.parametrize("name", ["model_record_cut.json", "model_record_short_dac.json",
                                  "model_record_text.json", "model_record_missing.json"])
def test_garbled_record_fails(name):
    with pytest.raises(ValueError):
        model.read_record(CASES / name)


# Parameter extraction of the bench

def test_figures_read_once_each():
    bench = load_bench()
    text = "half_ua = 0.25\nnoise line\ngain_kohm = 180.3\n"
    assert bench.read_figures(text, ("half_ua", "gain_kohm"), "case") == {"half_ua": 0.25, "gain_kohm": 180.3}


@pytest.mark.parametrize("text", ["half_ua = 0.25\nhalf_ua = 0.26\ngain_kohm = 1\n",
                                  "half_ua = 0.25\n",
                                  "half_ua = 0.25\ngain_kohm = 1.8x2\n"])
def test_garbled_figures_fail(text):
    bench = load_bench()
    with pytest.raises(bench.BenchError):
        bench.read_figures(text, ("half_ua", "gain_kohm"), "case")


def test_transfer_reads():
    bench = load_bench()
    transfer = bench.read_transfer(CASES / "model_dac_good.dat")
    assert len(transfer) == 64 and transfer[63] == pytest.approx(33.5)


@pytest.mark.parametrize("name", ["model_dac_cut.dat", "model_dac_codes.dat", "model_dac_missing.dat"])
def test_garbled_transfer_fails(name):
    bench = load_bench()
    with pytest.raises(bench.BenchError):
        bench.read_transfer(CASES / name)


def test_bench_outside_signoff_fails(monkeypatch):
    bench = load_bench()
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError):
        bench.main()


# Figures of the bench

@pytest.mark.parametrize("model_code, cal_code, error", [(29, 31.0, 2), (31, 29.0, 2), (33, 33.0, 0), (0, 63.0, 63)])
def test_code_error_is_a_distance(model_code, cal_code, error):
    print(f"code error of model code {model_code} against {cal_code:g}")
    bench = load_bench()
    assert bench.code_error(model_code, cal_code) == error


@pytest.mark.parametrize("cal_code", [float("nan"), 30.5, 64.0, -1.0, "31"])
def test_garbled_transistor_code_fails(cal_code):
    print(f"code error against {cal_code!r}")
    bench = load_bench()
    with pytest.raises(bench.BenchError):
        bench.code_error(31, cal_code)


def test_error_rates_at_their_own_swing():
    # Code 31 leaves -0.25 uA, and 2 uA of noise gives 0.5 (Q(2.625) + Q(2.375)) at 10 uA pp
    # and 0.5 (Q(5.125) + Q(4.875)) at 20 uA pp.
    print("predicted error rates at 10 and 20 uA pp")
    p = linear()
    p.noise_na = 2000.0
    prediction = model.predict(p)
    assert prediction["residual_ua"] == pytest.approx(-0.25)
    assert prediction["ber_10u"] == pytest.approx(6.5534617e-3, rel=1e-6)
    assert prediction["log10_ber_10u"] == pytest.approx(-2.1835292, abs=1e-6)
    assert prediction["ber_20u"] == pytest.approx(3.4640557e-7, rel=1e-6)
    assert prediction["log10_ber_20u"] == pytest.approx(-6.4604151, abs=1e-6)
