#!/usr/bin/env python3
# ==============================================================================
# logic_bench.py   calibration logic bench and reset test figures
# ==============================================================================
"""Run the Verilator bench and the Icarus reset test of cal_logic and print their figures."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

PRODUCT = "rtl/cal_logic.sv"
BENCH = "rtl/tb/cal_logic_tb.sv"
RESET_BENCH = "rtl/tb/cal_logic_reset_tb.sv"

# Both starts of the reset test, each with its own fixed seed
RESET_RUNS = (("edge", 20261225), ("held", 20261226))

# Wall-clock backstops only; every simulation ends itself by a clk_ref count.
BUILD_SECONDS = 300
RUN_SECONDS = 120

STATES = 5


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- bench output
CASE = re.compile(
    r"case (\d+) k (\d+\.\d+) t32_us (\d+\.\d+) dead ([01]) code (\d+) rule (\d+)-(\d+) "
    r"ideal (\d+) period_us (\d+\.\d+) error_ns (-?\d+\.\d+) done_us (\d+\.\d+) failures (\d+)")
PLAN = re.compile(r"plan cases (\d+)")
SUMMARY = re.compile(
    r"summary cases (\d+) failures (\d+) half_lsb_misses (\d+) dead_ring_done_us (-?\d+\.\d+)")
FAIL = re.compile(r"fail case (\d+) .+")
MISS = re.compile(r"miss case (\d+) .+")
VERILATOR_NOTE = re.compile(r"- .*")


def parse_bench(text):
    """Figures of the Verilator bench from its printed lines."""
    plans, cases, summaries, fails, misses = [], [], [], [], []
    for line in text.splitlines():
        line = line.strip()
        if not line or VERILATOR_NOTE.fullmatch(line):
            continue
        for pattern, found in ((CASE, cases), (PLAN, plans), (SUMMARY, summaries),
                               (FAIL, fails), (MISS, misses)):
            match = pattern.fullmatch(line)
            if match:
                found.append(match)
                break
        else:
            raise BenchError(f"unparsed bench line: {line!r}")

    if len(plans) != 1 or len(summaries) != 1:
        raise BenchError("bench printed no single plan and summary line, so it did not finish")
    planned = int(plans[0].group(1))
    summary = summaries[0]
    if planned == 0 or int(summary.group(1)) != planned or len(cases) != planned:
        raise BenchError(f"bench planned {planned} cases, summed {summary.group(1)}, printed {len(cases)}")
    if [int(case.group(1)) for case in cases] != list(range(planned)):
        raise BenchError("bench cases are out of order or repeated")

    failures = sum(int(case.group(12)) for case in cases)
    if failures != int(summary.group(2)) or failures != len(fails):
        raise BenchError(f"bench summary gives {summary.group(2)} failures, the cases {failures}")
    if len(misses) != int(summary.group(3)):
        raise BenchError("bench summary and miss lines disagree")
    return {
        "cases": planned,
        "failures": failures,
        "half_lsb_misses": len(misses),
        "dead_ring_done_us": float(summary.group(4)),
    }


# ---------------------------------------------------------------- reset output
WINDOW = re.compile(
    r"window (\d+) phase (\w+) state (\d+) fall_ns (\d+\.\d+) samples (\d+) unknown (\d+) mask ([01xz]{8})")
RESET_SUMMARY = re.compile(r"summary start (\w+) windows (\d+) unknowns (\d+)")
ICARUS_FINISH = re.compile(r"\S+: \$finish called at \d+ \(1ps\)")


def parse_reset(text):
    """Unknown outputs counted by one run of the Icarus reset test."""
    windows, summaries = [], []
    for line in text.splitlines():
        line = line.strip()
        if not line or ICARUS_FINISH.fullmatch(line):
            continue
        match = WINDOW.fullmatch(line)
        if match:
            windows.append(match)
            continue
        match = RESET_SUMMARY.fullmatch(line)
        if match:
            summaries.append(match)
            continue
        raise BenchError(f"unparsed reset test line: {line!r}")

    if len(summaries) != 1:
        raise BenchError("reset test printed no single summary line, so it did not finish")
    summary = summaries[0]
    if not windows or len(windows) != int(summary.group(2)):
        raise BenchError(f"reset test summed {summary.group(2)} windows and printed {len(windows)}")
    if [int(window.group(1)) for window in windows] != list(range(len(windows))):
        raise BenchError("reset test windows are out of order or repeated")
    if any(int(window.group(5)) == 0 for window in windows):
        raise BenchError("a reset window holds no sample")

    unknowns = sum(int(window.group(6)) for window in windows)
    if unknowns != int(summary.group(3)):
        raise BenchError(f"reset test summary gives {summary.group(3)} unknowns, the windows {unknowns}")
    if any(window.group(7).count("1") != int(window.group(6)) for window in windows):
        raise BenchError("a reset window's mask and count disagree")

    # The reset must have met every sequencer state at least once.
    states = {int(window.group(3)) for window in windows}
    if not set(range(STATES)) <= states:
        raise BenchError(f"reset test met sequencer states {sorted(states)} only")
    return {"windows": len(windows), "unknowns": unknowns, "start": summary.group(1)}


# ---------------------------------------------------------------- tools
def need(tool):
    path = shutil.which(tool)
    if not path:
        raise BenchError(f"{tool} not found on PATH")
    return path


def run(command, log, cwd, seconds):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not finish in {seconds} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{pathlib.Path(command[0]).name} exited with {result.returncode} (log {log})\n{tail}")
    return result.stdout


def bench_figures(root, work):
    verilator = need("verilator")
    build = work / "verilator"
    shutil.rmtree(build, ignore_errors=True)

    run([verilator, "--binary", "--timing", "--timescale", "1ns/1ps",
         "--threads", "1", "-j", "1", "--top-module", "cal_logic_tb", "-Mdir", str(build),
         "-o", "cal_logic_tb", str(root / PRODUCT), str(root / BENCH)],
        work / "verilator_build.log", work, BUILD_SECONDS)
    binary = build / "cal_logic_tb"
    if not binary.is_file():
        raise BenchError(f"Verilator wrote no {binary}")
    text = run([str(binary)], work / "bench.log", work, RUN_SECONDS)
    return parse_bench(text)


def reset_figures(root, work):
    iverilog = need("iverilog")
    vvp = need("vvp")
    image = work / "cal_logic_reset.vvp"
    image.unlink(missing_ok=True)
    run([iverilog, "-g2012", "-o", str(image), str(root / RESET_BENCH), str(root / PRODUCT)],
        work / "iverilog.log", work, BUILD_SECONDS)
    results = []
    for start, seed in RESET_RUNS:
        text = run([vvp, "-n", str(image), f"+start={start}", f"+seed={seed}"],
                   work / f"reset_{start}.log", work, RUN_SECONDS)
        result = parse_reset(text)
        if result["start"] != start:
            raise BenchError(f"reset test ran start {result['start']}, not {start}")
        results.append(result)
    return results


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="build and log folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--root", default=".", help="project root (default: the current folder)")
    options = parser.parse_args(argv)

    work = options.work or os.environ.get("SIGNOFF_DIR")
    if not work:
        sys.exit("logic_bench: give --work or run under signoff, which sets SIGNOFF_DIR")
    work = pathlib.Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    root = pathlib.Path(options.root).resolve()

    try:
        bench = bench_figures(root, work)
        resets = reset_figures(root, work)
    except BenchError as error:
        sys.exit(f"logic_bench: {error}")

    windows = sum(result["windows"] for result in resets)
    print(f"bench: {bench['cases']} calibrations, reset test: {windows} enable windows in {len(resets)} runs")
    print(f"bench_failures = {bench['failures']}")
    print(f"reset_unknowns = {sum(result['unknowns'] for result in resets)}")
    print(f"half_lsb_misses = {bench['half_lsb_misses']}")
    print(f"dead_ring_done_us = {bench['dead_ring_done_us']:.2f}")


if __name__ == "__main__":
    main()
