# ==============================================================================
# test_model_period.py   fit of the ring period model
# ==============================================================================

import math

import pytest

from model import ModelError, period

TRUE = period.PeriodModel(t32=9.15e-6, k=0.97, supply_coeff=-0.35, temp_coeff=600e-6, vdd0=1.2, temp0=27)


def synthetic_runs(model):
    sweep = {code: model.period(code) for code in (0, 16, 48, 63)}
    supply = {v: model.period(32, vdd=v) for v in (1.15, 1.25)}
    temp = {t: model.period(32, temp=t) for t in (17, 37)}
    return sweep, supply, temp


# ---------------------------------------------------------------- fit
def test_fit_recovers_known_parameters():
    fitted = period.fit(*synthetic_runs(TRUE), vdd0=1.2, temp0=27)
    assert fitted.t32 == pytest.approx(TRUE.t32, rel=1e-9)
    assert fitted.k == pytest.approx(TRUE.k, rel=1e-9)
    assert fitted.supply_coeff == pytest.approx(TRUE.supply_coeff, rel=1e-9)
    assert fitted.temp_coeff == pytest.approx(TRUE.temp_coeff, rel=1e-9)


def test_fit_catches_factor_two_and_sign():
    doubled = period.PeriodModel(2 * TRUE.t32, 2 * TRUE.k, -TRUE.supply_coeff, -TRUE.temp_coeff, 1.2, 27)
    fitted = period.fit(*synthetic_runs(doubled), vdd0=1.2, temp0=27)
    assert fitted.t32 == pytest.approx(2 * TRUE.t32, rel=1e-9)
    assert fitted.k == pytest.approx(2 * TRUE.k, rel=1e-9)
    assert fitted.supply_coeff > 0 and fitted.temp_coeff < 0


def test_prediction_at_held_out_code():
    fitted = period.fit(*synthetic_runs(TRUE), vdd0=1.2, temp0=27)
    assert fitted.period(22) == pytest.approx(TRUE.period(22), rel=1e-9)
    assert period.match_pct(fitted.period(22), TRUE.period(22)) < 1e-6


def test_period_falls_with_code():
    assert TRUE.period(0) > TRUE.period(32) > TRUE.period(63)
    assert TRUE.period(32) == pytest.approx(9.15e-6)
    assert TRUE.period(32) / TRUE.period(63) == pytest.approx(((period.BASE_UNITS + 63) / (period.BASE_UNITS + 32)) ** 0.97)


def test_asymmetric_coefficient():
    low, high = 10e-6 * (1 + 0.02 * -10), 10e-6 * (1 + 0.02 * 5)
    assert period.linear_coefficient(low, high, -10, 5) == pytest.approx(0.02)


def test_match_both_sides():
    assert period.match_pct(10.1e-6, 10e-6) == pytest.approx(1.0)
    assert period.match_pct(9.9e-6, 10e-6) == pytest.approx(1.0)


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("value", [0.0, -1e-6, math.nan, math.inf, None, "9.1"])
def test_garbled_period_fails(value):
    sweep, supply, temp = synthetic_runs(TRUE)
    sweep[16] = value
    with pytest.raises(ModelError):
        period.fit(sweep, supply, temp, 1.2, 27)


def test_missing_runs_fail():
    sweep, supply, temp = synthetic_runs(TRUE)
    with pytest.raises(ModelError):
        period.fit({0: sweep[0]}, supply, temp, 1.2, 27)
    with pytest.raises(ModelError):
        period.fit(sweep, {1.15: supply[1.15]}, temp, 1.2, 27)
    with pytest.raises(ModelError):
        period.fit(sweep, supply, {}, 1.2, 27)


def test_code_out_of_range_fails():
    with pytest.raises(ModelError):
        period.fit_code_sweep({0: 12e-6, 64: 7e-6})
