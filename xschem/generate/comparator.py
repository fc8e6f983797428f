# ============================================================================
# comparator.py  types out comparator.sch, the continuous-time comparator
# ============================================================================

import sys

from sheet import Sheet

sheet = Sheet("comparator.sch", "continuous-time ramp comparator", x0=-500, y0=-800, dx=480, dy=220)
sheet.ports([("VDDA", "inout"), ("VDD", "inout"), ("VSS", "inout"), ("INP", "in"), ("INN", "in"),
             ("RESET", "in"), ("RESET_B", "in"), ("COMP", "out"), ("NB", "in"), ("NC", "in"), ("PB", "in"), ("PC", "in")])
sheet.text("NB, NC and PC are not used here.", -1, 3)
pmos = lambda *args, **keys: sheet.mos("pmos", *args, **keys)
nmos = lambda *args, **keys: sheet.mos("nmos", *args, **keys)

# preamp
sheet.title("preamp", 0)
pmos("M1", 0, 0, "TAIL", "PB", "VDDA", "VDDA", "30u", "2u", ng=3,
     note="one long tail, 3 bias units (30 uA), no cascode\nso INN can reach 1.6 V at 3.0 V")
pmos("M2", 0, 1, "Q1", "INP", "TAIL", "TAIL", "30u", "0.6u", note="input pair with wells on TAIL,\n18 um2 each for offset, L 0.6 um for gm")
pmos("M3", 0, 2, "Q2", "INN", "TAIL", "TAIL", "30u", "0.6u")
pmos("M23", 0, 3, "P1", "VSS", "Q1", "Q1", "5u", "0.5u",
     note="cascodes with gate on VSS and own wells hold\nthe pair drains still, which cuts kickback into INN")
pmos("M24", 0, 4, "P2", "VSS", "Q2", "Q2", "5u", "0.5u")
sheet.device("rppd", "R1", 0, 5, {"P": "P1", "M": "VSS"}, {"w": "0.5u", "l": "76u"},
             "rppd loads of about 40 kOhm give\na gain near 7 and a pole near 1.5 ns")
sheet.device("rppd", "R2", 0, 6, {"P": "P2", "M": "VSS"}, {"w": "0.5u", "l": "76u"})

# decision stage
sheet.title("decision stage", 1)
pmos("M4", 1, 0, "TAIL2", "PB", "VDDA", "VDDA", "30u", "2u", ng=3, note="decision tail, 3 bias units")
pmos("M5", 1, 1, "D5", "P1", "TAIL2", "TAIL2", "5.6u", "0.5u", note="5.6/5 ratio matches the latch ratio,\nso the rising trip sits near zero")
pmos("M6", 1, 2, "D6", "P2", "TAIL2", "TAIL2", "5u", "0.5u")
nmos("M7", 1, 3, "D5", "D5", "VSS", "VSS", "1u", "0.7u", note="diode loads, L 0.7 um lowers gm/Id\nso Vt mismatch moves the trip less")
nmos("M8", 1, 4, "D6", "D6", "VSS", "VSS", "1u", "0.7u")
nmos("M9", 1, 5, "D5", "D6", "VSS", "VSS", "1.12u", "0.7u", note="cross-coupled at 1.12 x the diodes\nfor about 3 mV of input hysteresis")
nmos("M10", 1, 6, "D6", "D5", "VSS", "VSS", "1.12u", "0.7u")
nmos("M11", 1, 7, "D5", "RESET", "VSS", "VSS", "1u", "0.6u", note="RESET pulls D5 low,\nso COMP stays low in reset")

# output stage
sheet.title("output stage", 2)
nmos("M12", 2, 0, "Y1", "D6", "VSS", "VSS", "0.8u", "0.6u",
     note="mirror to one side at 0.9 x the latch current,\nL 0.6 um because Y2 swings to VDDA")
nmos("M13", 2, 1, "Y2", "D5", "VSS", "VSS", "0.8u", "0.6u")
pmos("M14", 2, 2, "Y1", "Y1", "VDDA", "VDDA", "3u", "0.5u", note="PMOS mirror, small to keep Y2 fast")
pmos("M15", 2, 3, "Y2", "Y1", "VDDA", "VDDA", "3u", "0.5u")
pmos("M16", 2, 4, "Y2", "RESET_B", "VDDA", "VDDA", "1u", "0.5u", note="RESET_B holds Y2 at VDDA in reset")

# inverters
sheet.title("inverters", 3)
pmos("M17", 3, 0, "Z1", "Y2", "VDDA", "VDDA", "4u", "0.5u", note="weak NMOS puts the first threshold high,\nso Y2 need not fall far")
nmos("M18", 3, 1, "Z1", "Y2", "VSS", "VSS", "0.5u", "0.6u")
pmos("M19", 3, 2, "Z2", "Z1", "VDDA", "VDDA", "2u", "0.5u", note="second inverter on VDDA")
nmos("M20", 3, 3, "Z2", "Z1", "VSS", "VSS", "1u", "0.6u")
pmos("M21", 3, 4, "COMP", "Z2", "VDD", "VDD", "4u", "0.5u", note="last inverter on VDD drives COMP\nat the 1.2 V logic level")
nmos("M22", 3, 5, "COMP", "Z2", "VSS", "VSS", "1u", "0.6u")

# wire loads
sheet.title("wire loads", 4)
for index, net in enumerate(("P1", "P2", "D5", "D6", "Y2")):
    sheet.device("cpara", f"C{index + 1}", 4, index, {"c0": net, "c1": "VSS"}, {"C": "2f"},
                 "estimated wire loads" if index == 0 else None)
sheet.device("cpara", "C6", 4, 5, {"c0": "COMP", "c1": "VSS"}, {"C": "5f"})

sheet.write(sys.argv[1])
