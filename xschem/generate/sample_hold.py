# ============================================================================
# sample_hold.py  types out sample_hold.sch, the input switch and hold
# ============================================================================

import sys

from sheet import Sheet

sheet = Sheet("sample_hold.sch", "input switch and hold capacitor", x0=-500, y0=-600, dx=480, dy=220)
sheet.ports([("VDDA", "inout"), ("VSS", "inout"), ("VIN", "in"), ("VHOLD", "out"), ("SAMPLE", "in"), ("SAMPLE_B", "in")])

# transmission gate
sheet.title("transmission gate", 0)
sheet.mos("nmos", "M1", 0, 0, "VIN", "SAMPLE", "VHOLD", "VSS", "1.5u", "0.6u",
          note="NMOS carries the low end. W is small because\ndummy M3 couples VDDA into VHOLD in hold")
sheet.mos("pmos", "M2", 0, 1, "VHOLD", "SAMPLE_B", "VIN", "VIN", "4u", "0.5u",
          note="Well on VIN, so no body effect and no junction to VDDA.\nAt the start of sampling M1 pulls VHOLD down\nbefore the drain diode can conduct")

# half-size dummies
sheet.title("half-size dummies", 1)
sheet.mos("nmos", "M3", 1, 0, "VHOLD", "SAMPLE_B", "VHOLD", "VSS", "0.75u", "0.6u",
          note="half of M1, gate on SAMPLE_B,\nsource and drain on VHOLD")
sheet.mos("pmos", "M4", 1, 1, "VHOLD", "SAMPLE", "VHOLD", "VIN", "2u", "0.5u", note="half of M2, well on VIN")

# hold capacitor
sheet.title("hold capacitor", 2)
for index in range(4):
    sheet.device("cmim", f"C{index + 1}", 2, index, {"c0": "VHOLD", "c1": "VSS"}, {"w": "36.46u", "l": "36.46u"},
                 "4 x 2 pF units, 8 pF in all,\nbottom plate on VSS" if index == 0 else None)
sheet.device("cpara", "C5", 3, 0, {"c0": "VHOLD", "c1": "VSS"}, {"C": "5f"}, "VHOLD wire to the comparator")

sheet.write(sys.argv[1])
