#!/usr/bin/env python3
# ==============================================================================
# bias_op.py   bias chain operating points and code-step settling
# ==============================================================================
"""Run benches/bias_op.sp over corners, temperatures and codes and print its tables."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "bias_op.sp"
FIXTURES = ROOT / "benches" / "fixtures.sp"
KIT      = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI     = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# ---------------------------------------------------------------- conditions
# The resistors are crossed against the transistors as in the sign-off corners.
CORNERS = {
    "tt": ("mos_tt", "res_typ", 1.20),
    "ss": ("mos_ss", "res_bcs", 1.08),
    "ff": ("mos_ff", "res_wcs", 1.32),
}
TEMPS      = (-40, 27, 85)
OP_CODES   = (0, 31, 63)
DRIFT_CODE = 31
STEP_CODES = (16, 32)

# enable rises at 1 us and the code steps 150 us later
SETTLED    = 151e-6
HOLD       = 300e-6
RUN_LIMIT  = 900

# ---------------------------------------------------------------- settling fit
# The final decade is fitted between these deviations from the final value.
# A slow residue of about 1 uV or less, of no consequence to the period, lies
# below it and bends the fit at ff and 85 C on the long chain.
FINAL_FROM   = 10e-6
FINAL_TO     = 1e-6
FINAL_WINDOW = 5e-6
CLEAR_TAUS   = 4
TAU_LIMIT    = 3e-6
DRIFT_LIMIT  = 50e-6

ERROR_LINE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|"
                        r"no simulations run", re.IGNORECASE)
MEAS_LINE  = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)
TEMP_LINE  = re.compile(r"Doing analysis at TEMP = (\S+)")


class RunError(Exception):
    pass


# ---------------------------------------------------------------- ngspice
def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1"] + [f"osdi '{KIT / 'osdi' / name}'" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    for corner, (mos, res, _) in CORNERS.items():
        (folder / f"corner_{corner}.lib").write_text(
            f".lib '{KIT / 'models' / 'cornerMOSlv.lib'}' {mos}\n"
            f".lib '{KIT / 'models' / 'cornerRES.lib'}' {res}\n")


def simulate(folder, netlist, chain, corner, temp, code, step_code, stop):
    name = f"{corner}_t{temp}_c{code}" + (f"_s{step_code}" if step_code != code else "")
    fields = {
        "HEADER": f"corner_{corner}.lib", "NETLIST": netlist, "FIXTURES": FIXTURES,
        "TEMP": temp, "SUPPLY": CORNERS[corner][2], "CODE": code, "STEP_CODE": step_code,
        "STEP_AT": f"{SETTLED * 1e6:g}u", "STEP_BACK": f"{(SETTLED + HOLD) * 1e6:g}u",
        "STOP": f"{stop * 1e6:g}u", "DATA": f"{name}.dat", "CHAIN": chain,
    }
    text = TEMPLATE.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise RunError(f"{TEMPLATE.name}: fields left unfilled: {' '.join(sorted(set(left)))}")
    (folder / f"{name}.sp").write_text(text)

    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise RunError(f"{name}: ngspice ran past {RUN_LIMIT} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)

    failed = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if failed or result.returncode != 0:
        raise RunError(f"{name}: {failed[0] if failed else f'ngspice exited with {result.returncode}'}")
    temps = {float(value) for value in TEMP_LINE.findall(log)}
    if temps != {float(temp)}:
        raise RunError(f"{name}: simulated at {sorted(temps) or 'no'} C, not {temp} C")
    values = {key: float(value) for key, value in MEAS_LINE.findall(log)}
    needed = ("supply_v", "nref_v", "pref_v", "vbn_v", "vbp_v", "iref_a", "mns_low_a", "mns_high_a",
              "mps_low_a", "mps_high_a", "pref_early", "vbn_early", "vbp_early")
    missing = [key for key in needed if key not in values]
    if missing:
        raise RunError(f"{name}: no {', '.join(missing)} in the log")
    data = folder / f"{name}.dat"
    if not data.exists():
        raise RunError(f"{name}: ngspice wrote no {data.name}")
    return values, data


# ---------------------------------------------------------------- settling fit
def read_record(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        if line.strip():
            for name, value in zip(names, line.split()):
                columns[name].append(float(value))
    return columns


def slope_tau(times, values):
    """Time constant of a least-squares line through the log of the deviation."""
    if len(times) < 4:
        return math.nan
    logs = [math.log(abs(value)) for value in values]
    mean_time = sum(times) / len(times)
    mean_log = sum(logs) / len(logs)
    spread = sum((time - mean_time) ** 2 for time in times)
    slope = sum((time - mean_time) * (log - mean_log) for time, log in zip(times, logs)) / spread
    return -1 / slope if slope < 0 else math.nan


def last_above(times, deviation, level):
    above = [index for index, value in enumerate(deviation) if abs(value) > level]
    return above[-1] if above else None


def decade_tau(times, deviation, upper, lower, name):
    start, end = last_above(times, deviation, upper), last_above(times, deviation, lower)
    if start is None or end is None or end - start < 4:
        raise RunError(f"{name}: the deviation never falls from {upper:.3g} V to {lower:.3g} V")
    picked = range(start, end + 1)
    tau = slope_tau([times[i] for i in picked], [deviation[i] for i in picked])
    middle = (start + end) // 2
    halves = (slope_tau([times[i] for i in range(start, middle + 1)], [deviation[i] for i in range(start, middle + 1)]),
              slope_tau([times[i] for i in range(middle, end + 1)], [deviation[i] for i in range(middle, end + 1)]))
    return tau, times[end], abs(halves[1] / halves[0] - 1) * 100


def settling(data, name):
    record = read_record(data)
    times = record["time"]
    rows = []
    for node in ("pref", "vbn", "vbp"):
        for begin, end, direction in ((SETTLED, SETTLED + HOLD, "up"), (SETTLED + HOLD, SETTLED + 2 * HOLD, "down")):
            picked = [i for i, time in enumerate(times) if begin <= time <= end]
            part_times = [times[i] - begin for i in picked]
            part = [record[node][i] for i in picked]
            tail = [value for time, value in zip(part_times, part) if time >= end - begin - FINAL_WINDOW]
            final = sum(tail) / len(tail)
            deviation = [value - final for value in part]
            peak = max(abs(value) for value in deviation)
            label = f"{name} {node} {direction}"
            early, _, _ = decade_tau(part_times, deviation, peak / 10, peak / 100, label)
            if peak < 3 * FINAL_FROM:
                raise RunError(f"{label}: the step moves the node by {peak * 1e6:.1f} uV only")
            tau, reached, bend = decade_tau(part_times, deviation, FINAL_FROM, FINAL_TO, label)
            if end - begin - reached < CLEAR_TAUS * tau:
                raise RunError(f"{label}: the final decade ends {(end - begin - reached) * 1e6:.0f} us "
                               f"before the record does, less than {CLEAR_TAUS} time constants")
            rows.append((node, direction, peak, early, tau, bend))
    return rows


# ---------------------------------------------------------------- tables
def table(title, header, rows):
    print(f"\n{title}")
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    for row in (header, *rows):
        print("  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)))


def percent(ratio):
    return f"{(ratio - 1) * 100:+.2f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--chain", choices=("stacked", "long"), default="stacked",
                        help="stage loads of the stacked chain or of the earlier long-channel chain")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "xschem" / "bias_trim.spice"))
    parser.add_argument("--folder", required=True, help="run folder")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    netlist = Path(args.netlist).resolve()
    if not netlist.exists():
        raise SystemExit(f"no netlist {netlist}")
    folder = Path(args.folder).resolve()
    prepare(folder)

    operating = [(corner, temp, code, code, SETTLED) for corner in CORNERS for temp in TEMPS for code in OP_CODES]
    steps = [(corner, temp, STEP_CODES[0], STEP_CODES[1], SETTLED + 2 * HOLD) for corner in CORNERS for temp in TEMPS]
    runs = operating + steps
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(simulate, folder, netlist, args.chain, *run) for run in runs]
        try:
            results = dict(zip(runs, (future.result() for future in futures)))
        except RunError as error:
            for future in futures:
                future.cancel()
            raise SystemExit(f"bias_op: {error}")

    print(f"# bias_trim {netlist}, {args.chain} stage loads")

    # diode voltages
    rows = []
    drifting = []
    for corner, temp, code, _, _ in operating:
        values = results[(corner, temp, code, code, SETTLED)][0]
        supply = values["supply_v"]
        rows.append((corner, temp, code, f"{values['nref_v'] * 1e3:.1f}", f"{(supply - values['pref_v']) * 1e3:.1f}",
                     f"{values['vbn_v'] * 1e3:.1f}", f"{(supply - values['vbp_v']) * 1e3:.1f}",
                     f"{values['iref_a'] * 1e9:.2f}"))
        drift = max(abs(values[f"{node}_v"] - values[f"{node}_early"]) for node in ("pref", "vbn", "vbp"))
        if drift > DRIFT_LIMIT:
            drifting.append(f"{corner} {temp} C code {code}: {drift * 1e6:.0f} uV")
    table("Diode voltages, mean of 141 to 151 us (mV), and the reference current (nA)",
          ("corner", "temp_C", "code", "nref", "vdd-pref", "vbn", "vdd-vbp", "iref_nA"), rows)
    if drifting:
        print(f"still moving by more than {DRIFT_LIMIT * 1e6:.0f} uV between the last two 10 us: "
              + "; ".join(drifting))

    # stage copies
    rows = []
    for corner, temp, code, _, _ in operating:
        values = results[(corner, temp, code, code, SETTLED)][0]
        mns_low, mns_high = -values["mns_low_a"], -values["mns_high_a"]
        mps_low, mps_high = values["mps_low_a"], values["mps_high_a"]
        rows.append((corner, temp, code, f"{mns_low * 1e9:.2f}", f"{mns_high * 1e9:.2f}", percent(mns_high / mns_low),
                     f"{mps_high * 1e9:.2f}", f"{mps_low * 1e9:.2f}", percent(mps_low / mps_high),
                     f"{mps_low / mns_low * 100:.1f}", f"{mps_high / mns_high * 100:.1f}"))
    table("Stage copies at drain 0.3 V (low) and vdd - 0.3 V (high), nA; change from the tight to the wide "
          "end, %; MPS over MNS at the same drain voltage, %",
          ("corner", "temp_C", "code", "mns_low", "mns_high", "mns_chg", "mps_high", "mps_low", "mps_chg",
           "p/n_low", "p/n_high"), rows)

    # stage currents over temperature
    room = results[("tt", 27, DRIFT_CODE, DRIFT_CODE, SETTLED)][0]
    rows = []
    for temp in TEMPS:
        values = results[("tt", temp, DRIFT_CODE, DRIFT_CODE, SETTLED)][0]
        mns = -(values["mns_low_a"] + values["mns_high_a"]) / 2
        mps = (values["mps_low_a"] + values["mps_high_a"]) / 2
        mns_room = -(room["mns_low_a"] + room["mns_high_a"]) / 2
        mps_room = (room["mps_low_a"] + room["mps_high_a"]) / 2
        rows.append((temp, f"{mns * 1e9:.2f}", percent(mns / mns_room), f"{mps * 1e9:.2f}", percent(mps / mps_room)))
    table(f"Stage currents at tt, code {DRIFT_CODE}, mean of both drain voltages (nA), against 27 C (%)",
          ("temp_C", "mns", "mns_vs_27", "mps", "mps_vs_27"), rows)

    # settling
    rows = []
    worst = 0.0
    for corner, temp, first, second, stop in steps:
        name = f"{corner} {temp} C"
        try:
            fitted = settling(results[(corner, temp, first, second, stop)][1], name)
        except RunError as error:
            raise SystemExit(f"bias_op: {error}")
        for node, direction, peak, early, tau, bend in fitted:
            worst = max(worst, tau)
            step = f"{first}->{second}" if direction == "up" else f"{second}->{first}"
            rows.append((corner, temp, node, step, f"{peak * 1e3:.3f}", f"{early * 1e6:.2f}", f"{tau * 1e6:.2f}",
                         f"{bend:.0f}"))
    table(f"Settling after a code step: peak deviation (mV), time constant of the decade from 10 to 1 % of it "
          f"and of the final decade from {FINAL_FROM * 1e6:g} to {FINAL_TO * 1e6:g} uV (us), and the change of "
          "the latter between its halves (%)",
          ("corner", "temp_C", "node", "step", "peak_mV", "tau_early", "tau_final", "bend_pct"), rows)
    print(f"\nslowest final time constant {worst * 1e6:.2f} us, against the architecture's {TAU_LIMIT * 1e6:g} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
