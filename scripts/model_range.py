#!/usr/bin/env python3
# ==============================================================================
# model_range.py   MOS devices outside the kit's model range
# ==============================================================================
"""List the low-voltage MOS instances of SPICE netlists whose finger width or
length lies outside the range of the kit's models (W 0.15 to 10 um a finger,
L 0.13 to 10 um). Exits 1 when one is found, and 2 on a line it cannot read.
"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from merge_parallel import value  # noqa: E402

W_RANGE = (0.15e-6, 10e-6)
L_RANGE = (0.13e-6, 10e-6)
MODELS  = ("sg13_lv_nmos", "sg13_lv_pmos")


def logical_lines(text):
    """Netlist lines with continuations joined, each with its first line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def outside(text, name="netlist"):
    """(name:line, instance, finger width, length) of every device out of range."""
    found = []
    for number, line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0][0] not in "xX" or not any(m in fields for m in MODELS):
            continue
        params = dict(f.split("=", 1) for f in fields if "=" in f)
        try:
            width = value(params["w"]) / value(params.get("ng", "1"))
            length = value(params["l"])
        except (KeyError, ValueError) as error:
            raise ValueError(f"{name}:{number}: {fields[0]} has no readable w, l or ng ({error})")
        if not (W_RANGE[0] * 0.999 <= width <= W_RANGE[1] * 1.001
                and L_RANGE[0] * 0.999 <= length <= L_RANGE[1] * 1.001):
            found.append((f"{name}:{number}", fields[0], width, length))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args()
    found = []
    try:
        for path in args.netlists:
            with open(path) as handle:
                found += outside(handle.read(), path)
    except (OSError, ValueError) as error:
        print(f"model_range: {error}", file=sys.stderr)
        return 2
    for where, instance, width, length in found:
        print(f"{where}: {instance} finger w {width * 1e6:.3g} um, l {length * 1e6:.3g} um")
    print(f"{len(found)} devices outside the model range in {len(args.netlists)} netlists")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
