# ==============================================================================
# test_model_stream.py   bit-level reception model and run-length formulas
# ==============================================================================

import pytest

from model import ModelError, stream

TB = stream.BIT_TIME
TAU = TB / 6


def receiver(alpha, epsilon, jitter=0.0, skew=0.0):
    return stream.Receiver(period=TB * (1 + alpha), delay_rise=TAU + skew / 2, delay_fall=TAU - skew / 2,
                           offset_rise=epsilon, offset_fall=epsilon, jitter=jitter)


def runs_of_twelve(count=50):
    return ([1] * 12 + [0] * 12) * count


# ---------------------------------------------------------------- stimulus
def test_stream_holds_runs_of_twelve():
    bits = stream.run_stream(100_000, 12, seed=1)
    lengths = [length for _, length, _ in stream.runs_of(bits)]
    assert len(bits) == 100_000
    assert max(lengths) == 12
    assert lengths.count(12) > 1000
    assert bits == stream.run_stream(100_000, 12, seed=1)


def test_runs_of_known_bits():
    assert stream.runs_of([0, 0, 1, 0, 0, 0]) == [(0, 2, 0), (2, 1, 1), (3, 3, 0)]


# ---------------------------------------------------------------- reception
def test_exact_ring_makes_no_errors():
    bits = stream.run_stream(100_000, 12, seed=3)
    assert stream.stream_errors(receiver(0.0, 0.0), bits, seed=3) == 0
    assert stream.stream_errors(receiver(0.0, 0.02, jitter=5e-9, skew=50e-9), bits, seed=3) == 0


def test_slow_ring_loses_bits_of_twelve():
    # finding R8: alpha 3 %, epsilon 2 %, slow ring, 0.5 + (1/3 - 0.02) / 0.03 = 10.9
    errors = stream.stream_errors(receiver(0.03, 0.02), runs_of_twelve(), seed=1)
    assert errors == 100
    assert stream.longest_run(receiver(0.03, 0.02), seed=1) == 10


def test_fast_ring_holds_twelve_but_not_seventeen():
    # (0.5 - 0.02) / 0.03 = 16: a fast ring of the same alpha keeps runs of 12
    fast = receiver(-0.03, -0.02)
    assert stream.stream_errors(fast, runs_of_twelve(), seed=1) == 0
    # edge 16 slips into bit 15, so bit 15 is taken twice and bit 16 never
    assert stream.stream_errors(fast, ([1] * 17 + [0] * 17) * 10, seed=1) == 40
    assert stream.longest_run(fast, seed=1) == 16


def test_fast_ring_loses_bits_of_twelve_beyond_its_limit():
    # (0.5 - 0.02) / 0.045 = 10.7, so bits 10 and 11 of every run are wrong
    assert stream.stream_errors(receiver(-0.045, -0.02), runs_of_twelve(), seed=1) == 200


def test_late_first_edge_hurts_the_slow_ring_only():
    assert stream.longest_run(receiver(0.02, 0.04), seed=1) < stream.longest_run(receiver(0.02, -0.04), seed=1)
    assert stream.longest_run(receiver(-0.02, -0.04), seed=1) < stream.longest_run(receiver(-0.02, 0.04), seed=1)


def test_single_bits_each_get_one_edge():
    bits = [0, 1] * 100
    assert stream.stream_errors(receiver(0.01, 0.02), bits, seed=1) == 0


def test_jitter_is_seeded():
    bits = stream.run_stream(20_000, 12, seed=5)
    noisy = receiver(0.025, 0.02, jitter=100e-9)
    first = stream.stream_errors(noisy, bits, seed=9)
    assert first == stream.stream_errors(noisy, bits, seed=9)
    assert first > 0


def test_large_jitter_makes_errors():
    bits = stream.run_stream(20_000, 12, seed=5)
    assert stream.stream_errors(receiver(0.0, 0.0, jitter=0.5e-6), bits, seed=2) > 0


# ---------------------------------------------------------------- formulas
def test_predicted_longest_run_by_hand():
    assert stream.predicted_longest_run(-0.03, 0.02) == pytest.approx(16.0)
    assert stream.predicted_longest_run(0.03, 0.02) == pytest.approx(0.5 + 0.31333333 / 0.03)
    assert stream.predicted_longest_run(0.01, 0.0) == pytest.approx(33.8333333)
    assert stream.predicted_longest_run(-0.01, 0.05) == pytest.approx(45.0)
    assert stream.predicted_longest_run(0.01, -0.05) == stream.predicted_longest_run(0.01, 0.05)


def test_prediction_needs_period_error():
    with pytest.raises(ModelError):
        stream.predicted_longest_run(0.0, 0.02)


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("field, value", [("period", 0.0), ("period", float("nan")), ("jitter", -1e-9),
                                          ("delay_rise", 6e-6), ("offset_fall", float("inf"))])
def test_bad_receiver_fails(field, value):
    values = dict(period=TB, delay_rise=TAU, delay_fall=TAU, offset_rise=0.0, offset_fall=0.0)
    values[field] = value
    with pytest.raises(ModelError):
        stream.Receiver(**values)


def test_garbled_bits_fail():
    with pytest.raises(ModelError):
        stream.runs_of([0, 1, 2])
    with pytest.raises(ModelError):
        stream.runs_of([])


def test_jitter_needs_a_generator():
    with pytest.raises(ModelError):
        stream.run_errors(receiver(0.0, 0.0, jitter=1e-9), 5, True)
