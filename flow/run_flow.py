#!/usr/bin/env python3
# ==============================================================================
# run_flow.py   cal_logic through the stock OpenROAD flow
# ==============================================================================
"""Route cal_logic with the stock flow on ihp-sg13g2 and print its figures."""

import argparse
import os
import pathlib
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import report  # noqa: E402

FLOW = pathlib.Path(__file__).resolve().parent
ROOT = FLOW.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "cal_logic"
CORES = 2


def work_folder():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    base = pathlib.Path(signoff_dir) if signoff_dir else ROOT / "build" / "flow"
    return base / "orfs"


def make(work, log, *targets, **variables):
    command = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    command += [f"{name}={value}" for name, value in variables.items()]
    command += list(targets)
    # Yosys's abc hangs under a long TMPDIR when TERM is unset.
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=work, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        lines = pathlib.Path(log).read_text(errors="replace").splitlines()
        sys.stderr.write("\n".join(lines[-30:]) + "\n")
        raise report.ReportError(f"make {' '.join(targets) or 'finish'} failed, see {log}")


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)

    if "FLOW_HOME" not in os.environ:
        sys.exit("run_flow: FLOW_HOME is not set")
    work = work_folder()
    # The flow's make skips steps whose results exist, so every run starts
    # from an empty folder.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    timing = work / "timing.rpt"
    try:
        make(work, work / "flow.log")
        make(work, work / "timing.log", "run", RUN_SCRIPT=FLOW / "timing.tcl",
             RUN_LOG_NAME_STEM="6_timing", FLOW_TIMING_REPORT=timing)
        figures = report.figures(logs, reports, timing)
        cells, area = report.design_size(report.read(timing))
    except (report.ReportError, OSError) as error:
        sys.exit(f"run_flow: {error}")

    print(f"flow: {cells} cells, {area:.1f} um2 of cells, in {work}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
