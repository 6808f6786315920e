# ==============================================================================
# sq_buf.py   generator of the sq_buf schematic
# ==============================================================================
import sys
from mksch import Sheet
s = Sheet(None)
rule = "=" * 62
s.text(f"{rule}\nsq_buf.sch   current-limited squaring inverter\n{rule}", -440, -560, 0.3)
s.ports([("i", "in"), ("o", "out"), ("i", "en"), ("i", "vbp"), ("i", "vbn"),
         ("io", "vdd"), ("io", "vss")], -400, -380)

s.text("limited inverter", -120, -450, 0.3)
s.mos("p", "MPL", 0, -320, "psource", "vbp", "vdd", "vdd", "4u", "2u")
s.text("2 x I_osc, weaker than MNL, which leaves the switch point to the NMOS stack", 60, -335, 0.2)
s.mos("p", "MPI", 0, -220, "out", "in", "psource", "vdd", "0.15u", "0.13u")
s.text("minimum PMOS, leaks little in power-down", 60, -235, 0.2)
s.mos("n", "MNI", 0, 0, "out", "in", "nsource", "vss", "0.15u", "0.39u")
s.text("three times minimum length puts the switch point near 0.5 V,", 60, -15, 0.2)
s.text("where the first clk edge after release lands at Tck/2", 60, 5, 0.2)
s.text("One long device replaces a stack of three, whose inner nodes floated", 60, 45, 0.2)
s.text("while the input was low and stopped transient runs.", 60, 65, 0.2)
s.mos("n", "MNL", 0, 200, "nsource", "vbn", "vss", "vss", "4u", "2u")
s.text("4 x I_osc, stronger than MPL to keep out off mid-rail while both inputs conduct", 60, 185, 0.2)

s.text("power-down hold", 400, -450, 0.3)
s.text("in must be high while en is low", 400, -420, 0.2)
s.mos("p", "MPH", 500, -320, "psource", "en", "vdd", "vdd", "0.15u", "0.13u")
s.mos("n", "MNH", 500, -200, "nsource", "en_b", "vss", "vss", "0.15u", "0.13u")
s.mos("n", "MNO", 500, -80, "out", "en_b", "vss", "vss", "0.3u", "0.13u")
s.mos("p", "MPE", 800, -320, "en_b", "en", "vdd", "vdd", "0.3u", "0.13u")
s.mos("n", "MNE", 800, -200, "en_b", "en", "vss", "vss", "0.15u", "0.13u")

s.cpara("C1", 800, 100, "out", "vss", "2f")
s.text("estimated wire load of out", 840, 85, 0.2)
s.write(sys.argv[1])
