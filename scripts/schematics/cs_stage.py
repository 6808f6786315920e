# ==============================================================================
# cs_stage.py   generator of the cs_stage schematic
# ==============================================================================
import sys
from mksch import Sheet
cap = "15.6u"
s = Sheet(None)
rule = "=" * 62
s.text(f"{rule}\ncs_stage.sch   current-starved ring stage with reset\n{rule}", -440, -560, 0.3)
s.ports([("i", "in"), ("o", "out"), ("i", "set_b"), ("i", "clr"), ("i", "vbp"), ("i", "vbn"),
         ("io", "vdd"), ("io", "vss")], -400, -380)

s.text("starved inverter", -120, -450, 0.3)
s.mos("p", "MPS", 0, -320, "psource", "vbp", "vdd", "vdd", "2u", "2u")
s.text("1:1 mirror of the PMOS diode in bias_trim", 60, -335, 0.2)
s.mos("p", "MPI", 0, -220, "out", "in", "psource", "vdd", "0.6u", "0.13u")
s.text("twice the NMOS width for a similar subthreshold current", 60, -235, 0.2)
s.mos("n", "MNI", 0, -100, "out", "in", "nsource", "vss", "0.3u", "0.13u")
s.text("small input pair, a few fF on the previous node", 60, -115, 0.2)
s.mos("n", "MNS", 0, 0, "nsource", "vbn", "vss", "vss", "1u", "2u")
s.text("1:1 mirror of the NMOS diode in bias_trim", 60, -15, 0.2)

s.text("reset", 400, -450, 0.3)
s.mos("p", "MPR", 500, -320, "out", "set_b", "vdd", "vdd", "0.3u", "0.13u")
s.text("small reset devices still clear the ring in about 10 ns", 560, -335, 0.2)
s.mos("n", "MNR", 500, -200, "out", "clr", "vss", "vss", "0.15u", "0.13u")

s.text("timing load", 400, -90, 0.3)
s.cap("C1", 500, 0, "out", "vss", cap, cap)
s.text(f"{cap} x {cap} plate, Tck = 10 us at 143 nA", 540, -15, 0.2)
s.cpara("C2", 800, 0, "out", "vss", "2f")
s.text("estimated wire load of out", 840, -15, 0.2)
s.write(sys.argv[1])
