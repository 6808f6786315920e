# ==============================================================================
# test_model_bench.py   measurements of the model bench on known records
# ==============================================================================

import numpy as np
import pytest

from barsync import waves
from model import ModelError, bench
from model import period as period_model

VDD = 1.2
TB = 10e-6
RING = 10.2e-6
DIN = [(125e-6, True), (135e-6, False), (145e-6, True), (155e-6, False)]
DELAY = {True: 1.70e-6, False: 1.60e-6}
OFFSET = {True: 0.02, False: -0.01}
SLEWS = {"o1": (0.40e6, 0.50e6), "o2": (0.45e6, 0.55e6), "o3": (0.30e6, 0.35e6)}


def ramp(points, edges, width=20e-9):
    """Breakpoints of a logic level that crosses mid-supply at each edge."""
    for at, rising in edges:
        low, high = (0.0, VDD) if rising else (VDD, 0.0)
        points += [(at - width / 2, low), (at + width / 2, high)]
    return points


def record(skip_release=False, swap=False):
    time = np.arange(110e-6, 166e-6, 5e-9)
    columns = {"time": time}
    delayed = [(at + DELAY[rising], rising) for at, rising in DIN]
    if swap:
        delayed = [(at + DELAY[not rising], rising) for at, rising in DIN]
    columns["din"] = ramp([(110e-6, 0.0)], DIN)
    columns["ddin"] = ramp([(110e-6, 0.0)], delayed)
    gate = []
    for (at, _), (late, _) in zip(DIN, delayed):
        gate += [(at + 5e-9, False), (late + 5e-9, True)]
    if skip_release:
        gate = gate[:-1]
    columns["gate"] = ramp([(110e-6, VDD)], gate)

    clk = [(114e-6, True), (116e-6, False)]
    for at, rising in DIN:
        first = at + DELAY[rising] + 5e-9 + RING / 2 + OFFSET[rising] * TB
        clk += [(first, True), (first + 2e-6, False)]
    columns["clk"] = ramp([(110e-6, 0.0)], clk)

    for node, (up, down) in SLEWS.items():
        columns[node] = (ramp([(110e-6, 0.0)], [(116e-6, True)], width=VDD / up)
                         + ramp([], [(121e-6, False)], width=VDD / down))
    for name in list(columns):
        if name != "time":
            at, level = zip(*columns[name])
            columns[name] = list(np.interp(time, at, level))
    columns["time"] = list(time)
    return columns


# ---------------------------------------------------------------- edge run
def test_edge_figures_known_answer():
    figures = bench.edge_figures(record(), VDD, RING)
    assert figures["delay_rise"] == pytest.approx(1.70e-6, abs=2e-9)
    assert figures["delay_fall"] == pytest.approx(1.60e-6, abs=2e-9)
    assert figures["offset_rise"] == pytest.approx(0.02, abs=1e-4)
    assert figures["offset_fall"] == pytest.approx(-0.01, abs=1e-4)
    assert sorted(figures["slews"]) == pytest.approx(sorted(s for pair in SLEWS.values() for s in pair), rel=1e-3)


def test_swapped_delays_are_seen():
    figures = bench.edge_figures(record(swap=True), VDD, RING)
    assert figures["delay_rise"] == pytest.approx(1.60e-6, abs=2e-9)
    assert figures["delay_fall"] == pytest.approx(1.70e-6, abs=2e-9)


def test_offset_uses_half_the_ring_period():
    figures = bench.edge_figures(record(), VDD, RING + 0.2e-6)
    assert figures["offset_rise"] == pytest.approx(0.02 - 0.01, abs=1e-4)


def test_missing_release_fails():
    with pytest.raises(ModelError):
        bench.edge_figures(record(skip_release=True), VDD, RING)


def test_missing_column_fails():
    columns = record()
    del columns["o2"]
    with pytest.raises(KeyError):
        bench.edge_figures(columns, VDD, RING)


# ---------------------------------------------------------------- run output
def test_printed_value_read():
    assert bench.printed("v(out) = 6.0004215464e-01\nonoise_total = 7.9e-03\n", "onoise_total") == 7.9e-3


@pytest.mark.parametrize("text", ["", "onoise_total = garbled\n", "onoise_total_x = 1\n"])
def test_printed_value_missing_fails(text):
    with pytest.raises(ModelError):
        bench.printed(text, "onoise_total")


def test_temperature_checked():
    bench.check_temperature("Doing analysis at TEMP = -30.000000 and TNOM = 27.000000\n", -30, "run")
    with pytest.raises(ModelError):
        bench.check_temperature("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", -30, "run")
    with pytest.raises(ModelError):
        bench.check_temperature("", 27, "run")


def test_short_record_fails():
    with pytest.raises(ModelError):
        bench.check_end({"time": [0.0, 150e-6]}, 180e-6, "run")


def test_unfilled_template_fails(tmp_path):
    runner = bench.Runner(tmp_path, "header.spice", "cells.spice", "")
    with pytest.raises(ModelError, match="unfilled"):
        runner.simulate("ring", "model_ring.sp", {"CODE": 32}, "ring")
    assert runner.runs == 0


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "ring.dat"
    path.write_text("time clk\n0 0\n1e-6 garbled\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path, needed=("time", "clk"))


def test_bench_needs_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# ---------------------------------------------------------------- drift
TIMING = {"delay_rise": 1.7e-6, "delay_fall": 1.6e-6, "offset_rise": 0.02, "offset_fall": 0.02}


def drifted(temp0, temp_coeff):
    # 10 C either way moves the trimmed period by 3 % of Tb
    return period_model.PeriodModel(t32=TB, k=1.0, supply_coeff=0.0, temp_coeff=temp_coeff, vdd0=VDD, temp0=temp0)


@pytest.mark.parametrize("temp_coeff, worse", [(3e-3, 37), (-3e-3, 17)])
def test_worse_drift_is_judged_in_both_orders(temp_coeff, worse):
    figures = bench.streams(drifted(27, temp_coeff), 32, TIMING, 0.0, seed=1)
    assert figures["drift_temp_c"] == worse
    assert figures["drift_alpha_pct"] == pytest.approx(3.0)
    assert figures["stream_bit_errors"] > 0
    assert not any(name.startswith("beyond_range") for name in figures)


def test_drift_beyond_range_printed_apart():
    figures = bench.streams(drifted(85, 3e-3), 32, TIMING, 0.0, seed=1)
    assert figures["drift_temp_c"] == 75
    assert figures["drift_alpha_pct"] == pytest.approx(-3.0)
    assert figures["stream_bit_errors"] == 0
    assert figures["beyond_range_drift_temp_c"] == 95
    assert figures["beyond_range_stream_bit_errors"] > 0
