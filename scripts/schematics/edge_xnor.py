# ==============================================================================
# edge_xnor.py   generator of the edge_xnor schematic
# ==============================================================================
import sys
from mksch import Sheet
s = Sheet(None)
rule = "=" * 62
s.text(f"{rule}\nedge_xnor.sch   edge detector gating the ring\n{rule}", -440, -560, 0.3)
s.ports([("i", "din"), ("i", "ddin"), ("i", "osc_en"), ("i", "done"), ("o", "gate"), ("o", "gate_b"),
         ("io", "vdd"), ("io", "vss")], -400, -380)
s.text("minimum devices throughout, since wider PMOS leak far more per micron in power-down", -440, -80, 0.2)
WN, WP, L = "0.15u", "0.15u", "0.13u"

def inv(x, name, a, y):
    s.mos("p", "MP" + name, x, -320, y, a, "vdd", "vdd", WP, L)
    s.mos("n", "MN" + name, x, -200, y, a, "vss", "vss", WN, L)

s.text("input inverters", 0, -450, 0.3)
inv(0, "1", "din", "din_b")
inv(200, "2", "ddin", "ddin_b")

s.text("XOR of din and ddin", 400, -450, 0.3)
s.mos("p", "MP3", 400, -320, "pullup", "din", "vdd", "vdd", WP, L)
s.mos("p", "MP4", 600, -320, "pullup", "ddin", "vdd", "vdd", WP, L)
s.mos("p", "MP5", 400, -200, "differ", "din_b", "pullup", "vdd", WP, L)
s.mos("p", "MP6", 600, -200, "differ", "ddin_b", "pullup", "vdd", WP, L)
s.mos("n", "MN3", 400, -80, "differ", "din", "stack1", "vss", WN, L)
s.mos("n", "MN4", 400, 40, "stack1", "ddin", "vss", "vss", WN, L)
s.mos("n", "MN5", 600, -80, "differ", "din_b", "stack2", "vss", WN, L)
s.mos("n", "MN6", 600, 40, "stack2", "ddin_b", "vss", "vss", WN, L)

s.text("run = NOT(done AND differ)", 800, -450, 0.3)
s.mos("p", "MP7", 800, -320, "run", "done", "vdd", "vdd", WP, L)
s.mos("p", "MP8", 1000, -320, "run", "differ", "vdd", "vdd", WP, L)
s.mos("n", "MN7", 800, -200, "run", "done", "stack3", "vss", WN, L)
s.mos("n", "MN8", 800, -80, "stack3", "differ", "vss", "vss", WN, L)

s.text("gate_b = NOT(osc_en AND run)", 1200, -450, 0.3)
s.mos("p", "MP9", 1200, -320, "gate_b", "osc_en", "vdd", "vdd", WP, L)
s.mos("p", "MP10", 1400, -320, "gate_b", "run", "vdd", "vdd", WP, L)
s.mos("n", "MN9", 1200, -200, "gate_b", "osc_en", "stack4", "vss", WN, L)
s.mos("n", "MN10", 1200, -80, "stack4", "run", "vss", "vss", WN, L)

s.text("output inverter", 1600, -450, 0.3)
inv(1600, "11", "gate_b", "gate")
s.cpara("C1", 1800, 0, "gate", "vss", "2f")
s.cpara("C2", 2000, 0, "gate_b", "vss", "2f")
s.text("estimated wire loads to the ring", 1800, 60, 0.2)
s.write(sys.argv[1])
