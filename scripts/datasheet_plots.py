#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py   curves of the Barsync datasheet
# ==============================================================================
"""Draw the datasheet's PNG curves from the run folders that signoff sim leaves."""

import argparse
import pathlib
import re
import sys

import matplotlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BIT_TIME_US = 10.0
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SWEEP_FOLDER = re.compile(r"^(\w+?)_code_(\d+)(?:\.0)?$")
CORNER_STYLE = {
    "tt": ("tt, 1.2 V, 27 °C", "C0"),
    "ss": ("ss, 1.08 V, −40 °C, bcs", "C1"),
    "ff": ("ff, 1.32 V, 85 °C, wcs", "C2"),
    "tt_low_cold": ("tt, 1.08 V, −40 °C, bcs", "C3"),
}
SIZE = (6.4, 3.6)
DPI = 110


class PlotError(RuntimeError):
    pass


def stamp(name):
    return {"Software": "scripts/datasheet_plots.py", "Description": f"Barsync datasheet, {name}, generated from runs"}


def figures_of(log):
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def read_columns(path, names, start=None, stop=None):
    """Columns of a wrdata file, only between start and stop (seconds)."""
    try:
        handle = open(path)
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    with handle:
        header = handle.readline().split()
        missing = [name for name in ("time", *names) if name not in header]
        if missing:
            raise PlotError(f"{path} lacks {', '.join(missing)}")
        index = [header.index(name) for name in ("time", *names)]
        columns = {name: [] for name in ("time", *names)}
        for line in handle:
            fields = line.split()
            if len(fields) != len(header):
                raise PlotError(f"{path}: a line with {len(fields)} fields")
            time = float(fields[0])
            if start is not None and time < start:
                continue
            if stop is not None and time > stop:
                break
            for name, position in zip(columns, index):
                columns[name].append(float(fields[position]))
    if len(columns["time"]) < 2:
        raise PlotError(f"{path} holds fewer than two points in the window")
    return columns


# ---------------------------------------------------------------- period against code

def sweep_points(folder):
    points = {}
    for run in sorted(pathlib.Path(folder).glob("*_code_*")):
        match = SWEEP_FOLDER.match(run.name)
        if not match:
            continue
        values = figures_of(run / "post.log") if (run / "post.log").exists() else {}
        if "period_us" not in values:
            raise PlotError(f"{run} printed no period_us")
        points.setdefault(match.group(1), []).append((int(match.group(2)), values["period_us"]))
    if not points:
        raise PlotError(f"{folder} holds no trim sweep runs")
    return {corner: sorted(pairs) for corner, pairs in points.items()}


def plot_period_code(folder, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, pairs in sweep_points(folder).items():
        label, colour = CORNER_STYLE.get(corner, (corner, None))
        axes.plot([code for code, _ in pairs], [period for _, period in pairs], "o-", color=colour, label=label)
    axes.axhline(BIT_TIME_US, color="k", lw=0.8, ls="--")
    axes.set_xlabel("trim code")
    axes.set_ylabel("ring period (µs)")
    axes.set_xlim(0, 63)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI, metadata=stamp("period against trim code"))
    plt.close(figure)


# ---------------------------------------------------------------- waveforms

def plot_traces(data, out, names, start_us, stop_us, title):
    """Stacked waveforms of a wrdata file between start and stop."""
    columns = read_columns(data, names, start_us * 1e-6, stop_us * 1e-6)
    time = [t * 1e6 for t in columns["time"]]
    figure, axes = plt.subplots(len(names), 1, figsize=(SIZE[0], 1.2 * len(names) + 0.6), sharex=True)
    for axis, name in zip(axes, names):
        axis.plot(time, columns[name], lw=0.8)
        axis.set_ylabel(f"{name} (V)")
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (µs)")
    figure.tight_layout()
    figure.savefig(out, dpi=DPI, metadata=stamp(title))
    plt.close(figure)


# ---------------------------------------------------------------- stream run lengths
ALPHAS_PCT = (-5, -4, -3, -2, -1.5, -1, -0.75, -0.5, 0.5, 0.75, 1, 1.5, 2, 3, 4, 5)
RECEIVER_FIGURES = ("delay_rise_us", "delay_fall_us", "first_edge_offset_rise_pct",
                    "first_edge_offset_fall_pct", "jitter_estimate_ns")


def stream_points(log):
    """(alpha %, longest run of the bit-level model, longest run of the formula)."""
    from model import stream

    values = figures_of(pathlib.Path(log))
    missing = [name for name in RECEIVER_FIGURES if name not in values]
    if missing:
        raise PlotError(f"{log} lacks {', '.join(missing)}")
    epsilon = max(values["first_edge_offset_rise_pct"], values["first_edge_offset_fall_pct"]) / 100
    rows = []
    for alpha in ALPHAS_PCT:
        receiver = stream.Receiver(
            period=BIT_TIME_US * 1e-6 * (1 + alpha / 100),
            delay_rise=values["delay_rise_us"] * 1e-6,
            delay_fall=values["delay_fall_us"] * 1e-6,
            offset_rise=values["first_edge_offset_rise_pct"] / 100,
            offset_fall=values["first_edge_offset_fall_pct"] / 100,
            jitter=values["jitter_estimate_ns"] * 1e-9)
        rows.append((alpha, stream.longest_run(receiver, seed=1),
                     stream.predicted_longest_run(alpha / 100, epsilon)))
    return rows


def plot_stream(log, out):
    rows = stream_points(log)
    figure, axes = plt.subplots(figsize=SIZE)
    for side in (lambda alpha: alpha < 0, lambda alpha: alpha > 0):
        part = [row for row in rows if side(row[0])]
        simulated = axes.plot([row[0] for row in part], [row[1] for row in part], "o", color="C0")
        formula = axes.plot([row[0] for row in part], [row[2] for row in part], "-", color="C1")
    simulated[0].set_label("bit-level model with the jitter estimate")
    formula[0].set_label("(0.5 − ε)/α fast, 0.5 + (1/3 − ε)/α slow")
    axes.axhline(12, color="k", lw=0.8, ls="--")
    axes.set_xlabel("period error α (%)")
    axes.set_ylabel("longest error-free run (bits)")
    axes.set_yscale("log")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI, metadata=stamp("error-free run lengths"))
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", help="folder of make sweep's trim_sweep runs")
    parser.add_argument("--core", help="core.dat of a core bench run")
    parser.add_argument("--core-window", default="195,260", help="start,stop in µs")
    parser.add_argument("--packet", help="cdr.dat of a cdr bench run")
    parser.add_argument("--packet-window", default="1045,1215", help="start,stop in µs")
    parser.add_argument("--stream", help="command.log of a model bench run, for its receiver figures")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if args.sweep:
            plot_period_code(args.sweep, out / "period_code.png")
        if args.core:
            plot_traces(args.core, out / "first_edge.png", ("din", "gate", "clk"),
                        *map(float, args.core_window.split(",")), "first clock edge after a release")
        if args.packet:
            plot_traces(args.packet, out / "packet.png", ("din", "data", "clk", "q"),
                        *map(float, args.packet_window.split(",")), "received packet")
        if args.stream:
            plot_stream(args.stream, out / "stream_runs.png")
    except PlotError as error:
        sys.exit(f"datasheet_plots: {error}")
    if not any((args.sweep, args.core, args.packet, args.stream)):
        sys.exit("datasheet_plots: no run given")


if __name__ == "__main__":
    main()
