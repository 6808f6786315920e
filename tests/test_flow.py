# ==============================================================================
# test_flow.py   figures of the OpenROAD flow from known reports
# ==============================================================================

import importlib.util
import pathlib
import re
import sys

import pytest

FLOW = pathlib.Path(__file__).parents[1] / "flow"
CASES = pathlib.Path(__file__).parent / "cases"

sys.path.insert(0, str(FLOW))
SPEC = importlib.util.spec_from_file_location("report", FLOW / "report.py")
report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(report)
sys.modules["report"] = report

SPEC = importlib.util.spec_from_file_location("run_flow", FLOW / "run_flow.py")
run_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_flow)

ROUTE_LOG = (CASES / "flow_route.log").read_text()
ROUTE_DRC = (CASES / "flow_route_drc.rpt").read_text()
TIMING = (CASES / "flow_timing.rpt").read_text()


def sections(text):
    """The report's blocks, split at each corner line."""
    return re.split(r"(?m)^(?=corner )", text)


# ---------------------------------------------------------------- routing
def test_last_route_count_is_taken():
    assert report.route_violations(ROUTE_LOG, ROUTE_DRC) == 2


def test_clean_route_has_empty_marker_file():
    log = ROUTE_LOG.replace("= 2.", "= 0.")
    assert report.route_violations(log, "") == 0


def test_marker_count_must_match_log():
    with pytest.raises(report.ReportError, match="counts 2"):
        report.route_violations(ROUTE_LOG, ROUTE_DRC.split("violation type: Metal2.b")[0])


def test_unfinished_route_fails():
    with pytest.raises(report.ReportError, match="no completed"):
        report.route_violations(ROUTE_LOG.replace("Complete detail routing", "Stopped"), ROUTE_DRC)


def test_route_log_without_count_fails():
    log = "\n".join(line for line in ROUTE_LOG.splitlines() if "DRT-0199" not in line)
    with pytest.raises(report.ReportError, match="no violation count"):
        report.route_violations(log, "")


def test_garbled_marker_file_fails():
    with pytest.raises(report.ReportError, match="no violation"):
        report.route_violations(ROUTE_LOG.replace("= 2.", "= 0."), "bbox (1, 2)\n")


# ---------------------------------------------------------------- timing
def test_worst_of_setup_and_hold_at_each_corner():
    worst = report.worst_slacks(TIMING)
    assert worst["slow"] == pytest.approx(-0.8125)
    assert worst["fast"] == pytest.approx(0.1683)


def test_worst_is_order_free():
    first, slow_setup, slow_hold, fast_setup, fast_hold = sections(TIMING)
    swapped = "".join([first, slow_hold, slow_setup, fast_hold, fast_setup])
    assert report.worst_slacks(swapped) == report.worst_slacks(TIMING)


def test_hold_worse_than_setup_is_picked():
    text = TIMING.replace("-0.8125", "12.5000")
    assert report.worst_slacks(text)["slow"] == pytest.approx(0.4002)


def test_missing_corner_fails():
    first, slow_setup, slow_hold, fast_setup, fast_hold = sections(TIMING)
    with pytest.raises(report.ReportError, match="no hold slack at the fast"):
        report.worst_slacks("".join([first, slow_setup, slow_hold, fast_setup]))


def test_corner_without_paths_fails():
    text = TIMING.replace("asynchronous                            0.1683\n"
                          "clk_ref                                 0.3357\n", "")
    with pytest.raises(report.ReportError, match="no hold slack at the fast"):
        report.worst_slacks(text)


@pytest.mark.parametrize("line", ["clk_ref                                   INF",
                                  "No paths found.",
                                  "clk_ref 0.4002 (MET)"])
def test_garbled_slack_line_fails(line):
    with pytest.raises(report.ReportError, match="unreadable"):
        report.worst_slacks(TIMING.replace("clk_ref                                 0.4002", line))


def test_repeated_corner_fails():
    first, slow_setup, *rest = sections(TIMING)
    with pytest.raises(report.ReportError, match="twice"):
        report.worst_slacks("".join([first, slow_setup, slow_setup, *rest]))


def test_design_size():
    assert report.design_size(TIMING) == (279, pytest.approx(4365.4))
    with pytest.raises(report.ReportError):
        report.design_size(TIMING.replace("cells 279", ""))


# ---------------------------------------------------------------- folders
def flow_folders(root):
    logs, reports = root / "logs", root / "reports"
    logs.mkdir()
    reports.mkdir()
    (logs / "5_2_route.log").write_text(ROUTE_LOG)
    (reports / "5_route_drc.rpt").write_text(ROUTE_DRC)
    (root / "timing.rpt").write_text(TIMING)
    return logs, reports, root / "timing.rpt"


def test_figures_from_folders(tmp_path):
    assert report.figures(*flow_folders(tmp_path)) == {
        "route_violations": 2, "slack_slow_ns": pytest.approx(-0.8125),
        "slack_fast_ns": pytest.approx(0.1683)}


@pytest.mark.parametrize("name", ["logs/5_2_route.log", "reports/5_route_drc.rpt", "timing.rpt"])
def test_missing_report_fails(tmp_path, name):
    folders = flow_folders(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(report.ReportError, match="missing"):
        report.figures(*folders)


# ---------------------------------------------------------------- script
def fake_flow(tmp_path, monkeypatch, recipe):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text(f"all:\n\t{recipe}\nrun:\n\t{recipe}\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))


@pytest.mark.parametrize("recipe", ["exit 1", "true"])
def test_script_fails_without_figures(tmp_path, monkeypatch, capsys, recipe):
    fake_flow(tmp_path, monkeypatch, recipe)
    with pytest.raises(SystemExit) as stop:
        run_flow.main([])
    assert stop.value.code not in (0, None)
    assert " = " not in capsys.readouterr().out
