#!/usr/bin/env python3
# ==============================================================================
# compare_runs.py   a cdr record against a reference run of the same deck
# ==============================================================================
"""Compare the judged figures and the clk edge times of two cdr records.

The reference is the same deck under tighter simulator settings. The script
prints both runs' figures, their differences, and the largest shift of a
rising clk edge in the packet, for the settings table of the design notes.
"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from barsync import measure, post, waves  # noqa: E402

BIT_TIME = post.BIT_TIME


def figures_and_edges(path, vdd):
    args = argparse.Namespace(data=path, packet="tests/cases/packet64.txt",
                              enable_at=post.ENABLE_AT, packet_at=post.PACKET_AT)
    figures = post.cdr(args, vdd)
    columns = waves.read_wrdata(path, needed=("time", "clk"))
    rises = [t for t in post.edges(columns, "clk", vdd) if t >= args.packet_at]
    return figures, rises


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="cdr.dat of the run under the project's settings")
    parser.add_argument("reference", help="cdr.dat of the reference run")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        run, run_rises = figures_and_edges(args.run, args.vdd)
        ref, ref_rises = figures_and_edges(args.reference, args.vdd)
    except (measure.MeasureError, waves.WaveError) as error:
        print(f"compare_runs: {error}", file=sys.stderr)
        return 1
    if len(run_rises) != len(ref_rises):
        print(f"compare_runs: {len(run_rises)} packet clk edges against {len(ref_rises)}", file=sys.stderr)
        return 1

    for name in ("trim_code", "period_error_pct", "first_edge_error_pct", "done_time_us",
                 "bit_errors", "q_stray_changes", "clk_edge_ns", "ddin_edge_ns"):
        print(f"{name}: run {run[name]:.6g}, reference {ref[name]:.6g}, "
              f"difference {run[name] - ref[name]:+.4g}")
    shift = max(abs(a - b) for a, b in zip(run_rises, ref_rises))
    print(f"packet clk edges: {len(run_rises)}, largest shift {shift * 1e9:.3g} ns "
          f"({shift / BIT_TIME * 100:.3g} % of Tb)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
