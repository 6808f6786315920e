# ==============================================================================
# test_logic_bench.py   parsing and counting of the logic bench figures
# ==============================================================================

import importlib.util
import pathlib

import pytest

SPEC = importlib.util.spec_from_file_location(
    "logic_bench", pathlib.Path(__file__).parents[1] / "scripts" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)

BENCH = """plan cases 3
case 0 k 1.000 t32_us 9.9160 dead 0 code 31 rule 31-31 ideal 31 period_us 10.0070 error_ns 7.0 done_us 732.30 failures 0
fail case 1 code 40 outside 30-31
fail case 1 period 10.3000 us outside the count rule
miss case 1 error 300.0 ns above half an LSB (90.0 ns) and one count
case 1 k 1.300 t32_us 9.9531 dead 0 code 40 rule 30-31 ideal 31 period_us 10.3000 error_ns 300.0 done_us 744.80 failures 2
fail case 2 done after 1732.6 us
case 2 k 1.000 t32_us 10.0000 dead 1 code 63 rule 63-63 ideal 63 period_us 0.0000 error_ns 0.0 done_us 1732.55 failures 1
summary cases 3 failures 3 half_lsb_misses 1 dead_ring_done_us 1732.55
- /work/main/rtl/tb/cal_logic_tb.sv:363: Verilog $finish
- Verilator: cpu 0.597 s on 1 threads; allocated 6 MB
"""

RESET = """window 0 phase before_clock state 0 fall_ns 40.0 samples 63 unknown 0 mask 00000000
window 1 phase start state 0 fall_ns 15894.7 samples 444 unknown 2 mask 10000001
window 2 phase settle state 1 fall_ns 127224.7 samples 729 unknown 0 mask 00000000
window 3 phase first_edge state 2 fall_ns 200000.0 samples 100 unknown 0 mask 00000000
window 4 phase measure state 3 fall_ns 309694.3 samples 1406 unknown 1 mask 01000000
window 5 phase finished state 4 fall_ns 1355116.6 samples 2017 unknown 0 mask 00000000
summary start edge windows 6 unknowns 3
/work/main/rtl/tb/cal_logic_reset_tb.sv:218: $finish called at 7528125000 (1ps)
"""


# ---------------------------------------------------------------- bench
def test_bench_known_answer():
    figures = logic_bench.parse_bench(BENCH)
    assert figures["cases"] == 3
    assert figures["failures"] == 3
    assert figures["half_lsb_misses"] == 1
    assert figures["dead_ring_done_us"] == pytest.approx(1732.55)


def test_bench_clean_run_counts_zero():
    lines = [line for line in BENCH.splitlines() if not line.startswith(("fail", "miss"))]
    text = "\n".join(lines).replace("failures 2", "failures 0").replace("failures 1", "failures 0")
    text = text.replace("failures 3 half_lsb_misses 1", "failures 0 half_lsb_misses 0")
    assert logic_bench.parse_bench(text)["failures"] == 0


@pytest.mark.parametrize("text", [
    "",
    BENCH.split("summary")[0],
    BENCH.replace("plan cases 3\n", ""),
    BENCH.replace("failures 2", "failures 1"),
    BENCH.replace("summary cases 3 failures 3", "summary cases 3 failures 0"),
    BENCH.replace("plan cases 3", "plan cases 4"),
    BENCH.replace("case 2 k", "case 1 k"),
    BENCH.replace("code 31 rule 31-31", "code ?? rule 31-31"),
    BENCH.replace("half_lsb_misses 1", "half_lsb_misses 0"),
    BENCH.replace("fail case 2 done after 1732.6 us\n", ""),
    BENCH + "%Error: cal_logic_tb.sv:10: something broke\n",
])
def test_bench_rejects_garbled_or_missing(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_bench(text)


# ---------------------------------------------------------------- reset
def test_reset_known_answer():
    figures = logic_bench.parse_reset(RESET)
    assert figures["unknowns"] == 3
    assert figures["windows"] == 6
    assert figures["start"] == "edge"


@pytest.mark.parametrize("text", [
    "",
    RESET.split("summary")[0],
    RESET.replace("unknowns 3", "unknowns 0"),
    RESET.replace("windows 6", "windows 5"),
    RESET.replace("unknown 2 mask 10000001", "unknown 1 mask 10000001"),
    RESET.replace("samples 100", "samples 0"),
    RESET.replace("state 2", "state 1"),
    RESET.replace("window 3 ", "window 2 "),
    RESET.replace("mask 00000000\nwindow 1", "mask 0000000\nwindow 1"),
    RESET + "error: done not raised within 8000 clk_ref cycles\n",
    RESET + "coverage missing state 2\n",
])
def test_reset_rejects_garbled_or_missing(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset(text)


# ---------------------------------------------------------------- tools
def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: None)
    with pytest.raises(SystemExit) as stop:
        logic_bench.main(["--work", str(tmp_path)])
    assert "not found" in str(stop.value.code)


def test_missing_work_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        logic_bench.main([])
    assert stop.value.code


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run(["python3", "-c", "import sys; print('plan cases 1'); sys.exit(3)"],
                        tmp_path / "run.log", tmp_path, 30)
    assert "plan cases 1" in (tmp_path / "run.log").read_text()
