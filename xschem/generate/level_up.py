# ============================================================================
# level_up.py  types out level_up.sch, the 1.2 V to VDDA shifter
# ============================================================================

import sys

from sheet import Sheet

sheet = Sheet("level_up.sch", "1.2 V to VDDA level shifter", x0=-500, y0=-600, dx=420, dy=220)
sheet.ports([("VDDA", "inout"), ("VDD", "inout"), ("VSS", "inout"), ("IN", "in"), ("OUT", "out"), ("OUT_B", "out")])
pmos = lambda *args, **keys: sheet.mos("pmos", *args, **keys)
nmos = lambda *args, **keys: sheet.mos("nmos", *args, **keys)

# input complement on VDD
sheet.title("input complement on VDD", 0)
pmos("M1", 0, 0, "IN_B", "IN", "VDD", "VDD", "4u", "0.45u", note="IN_B inverter on VDD,\nL 0.45 um since it sees only VDD")
nmos("M2", 0, 1, "IN_B", "IN", "VSS", "VSS", "2u", "0.45u")

# cross-coupled core
sheet.title("cross-coupled core", 1)
nmos("M3", 1, 0, "X_B", "IN", "VSS", "VSS", "8u", "0.6u",
     note="pull-downs outrun M5/M6 at VDD 1.08 V\nand ss -20 C, L 0.6 um for the VDDA drain")
nmos("M4", 1, 1, "X", "IN_B", "VSS", "VSS", "8u", "0.6u")
pmos("M5", 1, 2, "X_B", "X", "VDDA", "VDDA", "0.5u", "0.7u", note="weak cross-coupled loads, L 0.7 um\nkeeps the contest short at 3.6 V")
pmos("M6", 1, 3, "X", "X_B", "VDDA", "VDDA", "0.5u", "0.7u")

# output buffers: X to Y_B to OUT, X_B to Y to OUT_B
sheet.title("output buffers", 2)
pmos("M7", 2, 0, "Y_B", "X", "VDDA", "VDDA", "1.5u", "0.5u", note="small first inverters keep\nX and X_B light")
nmos("M8", 2, 1, "Y_B", "X", "VSS", "VSS", "0.5u", "0.6u")
pmos("M9", 2, 2, "Y", "X_B", "VDDA", "VDDA", "1.5u", "0.5u")
nmos("M10", 2, 3, "Y", "X_B", "VSS", "VSS", "0.5u", "0.6u")
pmos("M11", 3, 0, "OUT", "Y_B", "VDDA", "VDDA", "6u", "0.5u", note="output inverters drive 100 fF\nof switch gates in about 1 ns")
nmos("M12", 3, 1, "OUT", "Y_B", "VSS", "VSS", "3u", "0.6u")
pmos("M13", 3, 2, "OUT_B", "Y", "VDDA", "VDDA", "6u", "0.5u")
nmos("M14", 3, 3, "OUT_B", "Y", "VSS", "VSS", "3u", "0.6u")

# wire loads
sheet.title("wire loads", 4)
sheet.device("cpara", "C1", 4, 0, {"c0": "X", "c1": "VSS"}, {"C": "2f"}, "estimated wire loads")
sheet.device("cpara", "C2", 4, 1, {"c0": "X_B", "c1": "VSS"}, {"C": "2f"})

sheet.write(sys.argv[1])
