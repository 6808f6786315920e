# ==============================================================================
# test_datasheet_table.py   datasheet rows from a sign-off report
# ==============================================================================

import importlib.util
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "scripts" / "datasheet_table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

CONFIG = """
[[spec]]
name   = "period_error"
figure = "cdr.period_error_pct"
max    = 1.5
unit   = "%"
about  = "Period error after trim, |Tck-Tb|/Tb"

[[spec]]
name   = "window"
figure = "drift.period_room_us"
min    = 9.7
max    = 10.3
unit   = "us"

[[spec]]
name    = "stream"
figure  = "model.stream_bit_errors"
max     = 0
stretch = true
"""


def report(path, items, figures):
    path.write_text(json.dumps({"checks": {"spec": {"items": items}}, "figures": figures}))


def test_margin_inside_and_outside_either_bound():
    row = {"name": "window", "min": 9.7, "max": 10.3}
    assert table.margin(row, 10.2) == pytest.approx(0.1)
    assert table.margin(row, 9.8) == pytest.approx(0.1)
    assert table.margin(row, 10.5) == pytest.approx(-0.2)
    assert table.margin({"name": "gain", "min": 50}, 40) == pytest.approx(-10)


def test_rows_with_source_where_and_status(tmp_path):
    config = tmp_path / "barsync.toml"
    config.write_text(CONFIG)
    path = tmp_path / "report.json"
    report(path, [
        {"name": "period_error", "status": "pass", "text": "0.53 % (at most 1.5) at ss; 3 values"},
        {"name": "window", "status": "fail", "text": "10.5 us (at least 9.7, at most 10.3) at tt"},
    ], {"spec.period_error": 0.53, "spec.window": 10.5, "spec.stream": 3})
    rows = table.table_rows(config, path)
    assert rows[0][2:] == ("0.53", "%", "0.97", "ss", "extracted core and bias", "pass")
    assert rows[1][4] == "-0.2" and rows[1][7] == "fail"
    assert rows[2][6] == "model" and rows[2][7] == "fail (stretch)"
    assert "\\|Tck-Tb\\|" in "\n".join(table.list_table(rows))


def test_missing_item_of_a_gating_row_fails(tmp_path):
    config = tmp_path / "barsync.toml"
    config.write_text(CONFIG)
    path = tmp_path / "report.json"
    report(path, [{"name": "period_error", "status": "pass", "text": "0.53 % at ss"}], {})
    with pytest.raises(table.TableError):
        table.table_rows(config, path)


def test_garbled_report_fails(tmp_path):
    config = tmp_path / "barsync.toml"
    config.write_text(CONFIG)
    path = tmp_path / "report.json"
    path.write_text("{ not json")
    with pytest.raises(table.TableError):
        table.table_rows(config, path)


def test_section_replaced_between_markers_only(tmp_path):
    path = tmp_path / "sheet.rst"
    path.write_text("head\n.. a\nold\n.. b\ntail\n")
    table.replace_section(path, ".. a", ".. b", [".. a", "new", ".. b"])
    assert path.read_text() == "head\n.. a\nnew\n.. b\ntail\n"


def test_section_without_markers_fails(tmp_path):
    path = tmp_path / "sheet.rst"
    path.write_text("no markers\n")
    with pytest.raises(SystemExit):
        table.replace_section(path, ".. a", ".. b", ["x"])
