#!/usr/bin/env python3
# ==============================================================================
# bias_mismatch.py   period mismatch shares of the bias chain
# ==============================================================================
"""Shift each MOS gate of the extracted bias_trim by one Pelgrom sigma and print the stage currents' change.

Each run is an operating point of bias_trim at code 0 with the bench's
reference mirror, loaded by one ring stage mirror of each type at mid-supply.
The period moves by the weighted change of the pull-down and pull-up
currents, with the weight of the pull-up fitted on the ring (design notes).
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

KIT_ROOT = os.environ.get("PDK_ROOT", "")
KIT = "/ihp-sg13g2/libs.tech/ngspice"
AVT_MV_UM = {"nmos": 3.9, "pmos": 2.2}
DEVICE = re.compile(r"^(XM\d+) (\S+) (\S+) (\S+) (\S+) sg13_lv_(nmos|pmos) l=(\S+?)u w=(\S+)")

# Bench mirror and one stage mirror of each type: name, type, w, l (um)
OUTSIDE = (
    ("bench_diode", "pmos", 16, 16),
    ("bench_output", "pmos", 16, 16),
    ("stage_mns", "nmos", 8, 16),
    ("stage_mps", "pmos", 8, 8),
)
STAGES = 3


def deck(bias_lines, corner, vdd, temp, shift):
    body = []
    for line in bias_lines:
        match = re.match(r"^(XM\d+) (\S+) (\S+) (.*)$", line)
        if match and match.group(1) in shift:
            body.append(f"vshift_{match.group(1)} {match.group(3)} {match.group(3)}_shifted dc {shift[match.group(1)]}")
            line = f"{match.group(1)} {match.group(2)} {match.group(3)}_shifted {match.group(4)}"
        body.append(line)

    def gate(name, node):
        return f"vshift_{name} {node} {node}_{name} dc {shift.get(name, 0)}", f"{node}_{name}"

    lines = [f"* bias mismatch at {corner}, {vdd} V, {temp} C",
             f".lib {KIT_ROOT}{KIT}/models/cornerMOSlv.lib mos_{corner}",
             f".temp {temp}",
             f".param vdd={vdd}"]
    lines += body
    source, diode_gate = gate("bench_diode", "diode")
    lines += ["iset diode 0 100n", source,
              "xdiode diode " + diode_gate + " vdda vdda sg13_lv_pmos w=16u l=16u"]
    source, output_gate = gate("bench_output", "diode")
    lines += [source, "xoutput iref " + output_gate + " vdda vdda sg13_lv_pmos w=16u l=16u"]
    lines += ["vdda vdda 0 {vdd}", "venable enable 0 {vdd}"]
    lines += [f"vt{bit} t{bit} 0 0" for bit in range(6)]
    lines += ["xbias iref t0 t1 t2 t3 t4 t5 enable vbp vbn vdda 0 bias_trim"]
    source, mns_gate = gate("stage_mns", "vbn")
    lines += [source, "vdown down 0 {vdd/2}", f"xmns down {mns_gate} 0 0 sg13_lv_nmos w=8u l=16u"]
    source, mps_gate = gate("stage_mps", "vbp")
    lines += [source, "vup up 0 {vdd/2}", f"xmps up {mps_gate} vdda vdda sg13_lv_pmos w=8u l=8u"]
    lines += [".control", "op", "print i(vdown) i(vup)", ".endc", ".end", ""]
    return "\n".join(lines)


def currents(workdir, text):
    path = pathlib.Path(workdir, "run.sp")
    path.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=workdir, env=environment)
    found = dict(re.findall(r"^i\((vdown|vup)\) = (\S+)", result.stdout, re.M))
    if len(found) != 2:
        raise SystemExit(f"ngspice printed no stage currents:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return -float(found["vdown"]), float(found["vup"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/extracted/bias_trim_merged.spice")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--pullup-weight", type=float, default=0.55,
                        help="share of the period set by the pull-up current")
    parser.add_argument("--least", type=float, default=0.05, help="smallest period share to print, %%")
    args = parser.parse_args(argv)

    bias_lines = pathlib.Path(args.netlist).read_text().splitlines()
    devices = []
    for line in bias_lines:
        match = DEVICE.match(line)
        if match:
            kind = match.group(6)
            width, length = float(match.group(8)) * 1e6, float(match.group(7))
            devices.append((match.group(1), f"{match.group(2)} {match.group(3)} {match.group(4)}", kind, width, length))
    if not devices:
        raise SystemExit(f"{args.netlist} holds no kit MOS")
    devices += [(name, "", kind, width, length) for name, kind, width, length in OUTSIDE]

    weight = args.pullup_weight
    rows = []
    with tempfile.TemporaryDirectory() as workdir:
        pathlib.Path(workdir, ".spiceinit").write_text(pathlib.Path(KIT_ROOT + KIT, ".spiceinit").read_text())
        down0, up0 = currents(workdir, deck(bias_lines, args.corner, args.vdd, args.temp, {}))
        for name, nets, kind, width, length in devices:
            sigma = AVT_MV_UM[kind] / math.sqrt(width * length) * 1e-3
            down, up = currents(workdir, deck(bias_lines, args.corner, args.vdd, args.temp, {name: sigma}))
            down_pct, up_pct = (down / down0 - 1) * 100, (up / up0 - 1) * 100
            # a stage mirror moves one current, and the three stages average
            if name == "stage_mns":
                up_pct = 0.0
            if name == "stage_mps":
                down_pct = 0.0
            period_pct = -((1 - weight) * down_pct + weight * up_pct)
            if name.startswith("stage_"):
                period_pct /= math.sqrt(STAGES)
            rows.append((abs(period_pct), name, nets, kind, width, length, sigma * 1e3, down_pct, up_pct, period_pct))

    rows.sort(reverse=True)
    print(f"# {args.corner}, {args.vdd} V, {args.temp} C: pull-down {down0 * 1e9:.1f} nA, pull-up {up0 * 1e9:.1f} nA")
    print(f"{'device':<14} {'nets':<22} {'type':<5} {'w':>6} {'l':>6} {'sigma_vt_mV':>11} "
          f"{'down_pct':>9} {'up_pct':>9} {'period_pct':>10}")
    total = 0.0
    for share, name, nets, kind, width, length, sigma_mv, down_pct, up_pct, period_pct in rows:
        total += share ** 2
        if share >= args.least:
            print(f"{name:<14} {nets:<22} {kind:<5} {width:6.2f} {length:6.2f} {sigma_mv:11.3f} "
                  f"{down_pct:9.3f} {up_pct:9.3f} {period_pct:10.3f}")
    print(f"period_sigma_pct = {math.sqrt(total):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
