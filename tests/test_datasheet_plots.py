# ==============================================================================
# test_datasheet_plots.py   datasheet curves from run folders
# ==============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def sweep_run(folder, corner, code, period):
    run = folder / f"{corner}_code_{code}.0"
    run.mkdir(parents=True)
    (run / "post.log").write_text(f"period_us = {period}\n")


def wrdata(path, rows):
    lines = [" time din gate clk"] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_sweep_points_by_corner_in_code_order(tmp_path):
    sweep_run(tmp_path, "ss", 63, 6.1)
    sweep_run(tmp_path, "ss", 0, 10.8)
    sweep_run(tmp_path, "tt_low_cold", 32, 7.5)
    points = plots.sweep_points(tmp_path)
    assert points["ss"] == [(0, 10.8), (63, 6.1)]
    assert points["tt_low_cold"] == [(32, 7.5)]


def test_sweep_run_without_period_fails(tmp_path):
    run = tmp_path / "tt_code_32.0"
    run.mkdir()
    (run / "post.log").write_text("ngspice: exit code -15\n")
    with pytest.raises(plots.PlotError):
        plots.sweep_points(tmp_path)


def test_period_plot_written(tmp_path):
    sweep_run(tmp_path / "runs", "tt", 0, 12.8)
    sweep_run(tmp_path / "runs", "tt", 63, 7.2)
    plots.plot_period_code(tmp_path / "runs", tmp_path / "period_code.png")
    assert (tmp_path / "period_code.png").read_bytes()[:4] == b"\x89PNG"


def test_read_columns_keeps_the_window(tmp_path):
    path = tmp_path / "core.dat"
    wrdata(path, [(t * 1e-6, 0.0, 1.2, 0.6) for t in range(10)])
    columns = plots.read_columns(path, ("gate",), 2e-6, 5e-6)
    assert columns["time"] == pytest.approx([2e-6, 3e-6, 4e-6, 5e-6])
    assert columns["gate"] == [1.2] * 4


def test_read_columns_missing_name_fails(tmp_path):
    path = tmp_path / "core.dat"
    wrdata(path, [(0.0, 0, 0, 0), (1e-6, 0, 0, 0)])
    with pytest.raises(plots.PlotError):
        plots.read_columns(path, ("q",))


def test_read_columns_short_line_fails(tmp_path):
    path = tmp_path / "core.dat"
    path.write_text(" time din gate clk\n 0 0 0 0\n 1e-6 0 0\n")
    with pytest.raises(plots.PlotError):
        plots.read_columns(path, ("din",))


def test_stream_points_need_the_receiver_figures(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("delay_rise_us = 1.88\ndelay_fall_us = 1.05\n")
    with pytest.raises(plots.PlotError):
        plots.stream_points(path)


def test_stream_points_follow_the_formula_side(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("delay_rise_us = 1.67\ndelay_fall_us = 1.67\nfirst_edge_offset_rise_pct = 2\n"
                    "first_edge_offset_fall_pct = 2\njitter_estimate_ns = 0\n")
    rows = {alpha: (simulated, formula) for alpha, simulated, formula in plots.stream_points(path)}
    assert rows[-3][1] == pytest.approx((0.5 - 0.02) / 0.03)
    assert rows[3][1] == pytest.approx(0.5 + (1 / 3 - 0.02) / 0.03)
    assert abs(rows[-3][0] - 16) <= 1
    assert rows[3][0] < 12
