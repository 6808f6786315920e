# ==============================================================================
# test_model_trim.py   trim search against an exhaustive search
# ==============================================================================

import pytest

from model import ModelError, period, trim


def ring(target_code, k=1.0):
    """Period that crosses the decision point near target_code."""
    decision = 317.5 / (trim.PERIODS * trim.REFERENCE_HZ)
    return lambda code: decision * ((period.BASE_UNITS + target_code) / (period.BASE_UNITS + code)) ** k


# ---------------------------------------------------------------- count
def test_count_at_target():
    assert trim.window_count(10e-6) == 320
    assert trim.window_count(9.94e-6) == 318
    assert not trim.too_slow(317) and trim.too_slow(318)


def test_count_saturates_slow():
    assert trim.window_count(1.0) == 1023
    assert trim.too_slow(trim.window_count(1.0))


@pytest.mark.parametrize("period", [0.0, -1e-6, float("nan")])
def test_count_needs_a_period(period):
    with pytest.raises(ModelError):
        trim.window_count(period)


# ---------------------------------------------------------------- search
@pytest.mark.parametrize("target", [0.4, 6.5, 22.3, 31.7, 32.2, 56.6, 62.5])
@pytest.mark.parametrize("k", [0.6, 1.0, 1.3])
def test_search_matches_exhaustive(target, k):
    period_of = ring(target, k)
    code, trials = trim.search(period_of)
    assert code == trim.exhaustive(period_of)
    assert code == int(target)
    assert [c for c, _, _ in trials][0] == 32
    assert len(trials) == 6


def test_search_order_follows_logic():
    code, trials = trim.search(ring(22.3))
    assert [c for c, _, _ in trials] == [32, 16, 24, 20, 22, 23]
    assert code == 22


@pytest.mark.parametrize("target, expected", [(-20, 0), (200, 63)])
def test_search_stays_in_range(target, expected):
    period_of = ring(target)
    code, trials = trim.search(period_of)
    assert code == expected == trim.exhaustive(period_of)
    assert all(0 <= c <= 63 for c, _, _ in trials)


def test_stopped_ring_reads_slow():
    code, _ = trim.search(lambda code: 1.0)
    assert code == 63
