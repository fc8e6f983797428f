# ============================================================================
# opamp.py  types out opamp.sch, the mirror-biased integrator amplifier
# ============================================================================

import sys

from sheet import Sheet, side_for

sheet = Sheet("opamp.sch", "mirror-biased two-stage cascode integrator amplifier", y0=-1200)
sheet.ports([("VDDA", "inout"), ("VSS", "inout"), ("INP", "in"), ("INN", "in"), ("OUT", "out"),
             ("NB", "in"), ("NC", "in"), ("PB", "in"), ("PC", "in")])


def pmos(name, column, row, source, gate, drain, body, w, l, ng=1, note=None):
    sheet.mos("pmos", name, column, row, drain, gate, source, body, w, l, ng, note)


def nmos(name, column, row, drain, gate, source, body, w, l, ng=1, note=None):
    sheet.mos("nmos", name, column, row, drain, gate, source, body, w, l, ng, note)


def res(name, column, row, plus, minus, w, l, note=None):
    sheet.device("rppd", name, column, row, {"P": plus, "M": minus}, {"w": w, "l": l}, note)


def cap(name, column, row, top, bottom, picofarads, note=None):
    side = side_for(picofarads)
    sheet.device("cmim", name, column, row, {"c0": top, "c1": bottom}, {"w": side, "l": side}, note)


# input stage, node 4 half
sheet.title("input stage, node 4 half", 0)
pmos("M11", 0, 0, "VDDA", "PB", "tailc", "VDDA", 30, 2, 3, "3 PMOS units, 30 uA tail")
pmos("M11C", 0, 1, "tailc", "PC", "tail", "VDDA", 30, 1, 3, "3 PMOS cascode units")
pmos("M1", 0, 2, "tail", "INN", "f4", "tail", 40, 2, 4, "pair, 15 uA, well on tail, area for offset")
nmos("M5", 0, 3, "n4", "NC", "f4", "VSS", 40, 1, 4, "wide so gm5 is 3 x gm1")
nmos("M3", 0, 4, "f4", "NB", "s3", "VSS", 64, 2, 16, "16 units, 40 uA = 1.33 x tail")
res("R3", 0, 5, "s3", "VSS", 4, 53, "RB/4, four copies of the MN2 and RB cell")

# input stage, node 3 half
sheet.title("input stage, node 3 half", 1)
pmos("M2", 1, 2, "tail", "INP", "f3", "tail", 40, 2, 4, "matches M1")
nmos("M6", 1, 3, "n3", "NC", "f3", "VSS", 40, 1, 4, "matches M5, takes the Cc current")
nmos("M4", 1, 4, "f3", "NB", "s4", "VSS", 64, 2, 16, "matches M3")
res("R4", 1, 5, "s4", "VSS", 4, 53, "degeneration cuts the offset share of M4")

# cascode mirror load
sheet.title("cascode mirror load", 2)
pmos("M7", 2, 0, "VDDA", "x4", "x4", "VDDA", 20, 2, 2, "25 uA diode, sets the dummy current")
pmos("M9", 2, 1, "x4", "n4", "n4", "x4", 20, 1, 2, "diode, node 4, well on source for headroom")
pmos("M8", 3, 0, "VDDA", "x4", "x3", "VDDA", 20, 2, 2, "matches M7")
pmos("M10", 3, 1, "x3", "n4", "n3", "x3", 20, 1, 2, "matches M9, drain is node 3")
cap("C3", 3, 2, "VDDA", "n3", 8.0, "8 pF, node 3 follows VDDA through the ramp band, and the Cc loop is damped")

# level shifters
sheet.title("level shifters", 4)
pmos("M17", 4, 0, "VDDA", "PB", "n5", "VDDA", 10, 2, 1, "PMOS unit, 10 uA")
pmos("M16", 4, 1, "n5", "n3", "VSS", "n5", 8, 1, 1, "same density as M9, node 5 = node 3 + Vsg")
pmos("M17a", 5, 0, "VDDA", "PB", "n5a", "VDDA", 10, 2, 1, "matches M17")
pmos("M16a", 5, 1, "n5a", "n4", "vc13", "n5a", 8, 1, 1, "matches M16, its current feeds M18")
nmos("M18", 5, 2, "vc13", "vc13", "s18", "VSS", 60, 1, 2, "swing device, copy of M13a on R18")
res("R18", 5, 3, "s18", "VSS", 1, 85, "22 kOhm, M12 drain about 0.22 V, OUT floor 0.43 V")

# dummy output stage, 1:4
sheet.title("dummy output stage, 1:4", 6)
pmos("M15a", 6, 0, "VDDA", "n5a", "o15a", "VDDA", 4, 1, 1, "quarter of M15, about 11 uA")
pmos("M14a", 6, 1, "o15a", "vc14", "vg12", "o15a", 8, 1, 1, "quarter of M14")
nmos("M13a", 6, 2, "vg12", "vc13", "o12a", "VSS", 60, 1, 2, "quarter of M13")
nmos("M12a", 6, 3, "o12a", "vg12", "VSS", "VSS", 40, 2, 2, "quarter of M12, diode through M13a")
res("R19", 7, 0, "VDDA", "s19", 1, 200, "52 kOhm, M15 drain 0.2 V over Vdsat")
pmos("M19", 7, 1, "s19", "vc14", "vc14", "s19", 8, 1, 1, "copy of M14a, sets vc14")
nmos("M21", 7, 2, "vc14", "NC", "s20", "VSS", 4, 1, 1, "NMOS cascode unit")
nmos("M20", 7, 3, "s20", "NB", "VSS", "VSS", 4, 2, 1, "NB unit, so vc14 exists before the dummy conducts")

# output stage
sheet.title("output stage", 8)
pmos("M15", 8, 0, "VDDA", "n5", "o15", "VDDA", 16, 1, 4, "gain device, 44 uA, L = 1 um keeps node 5 fast")
pmos("M14", 8, 1, "o15", "vc14", "OUT", "o15", 32, 1, 4, "PMOS cascode, 4 x M14a")
nmos("M13", 8, 2, "OUT", "vc13", "o12", "VSS", 240, 1, 8, "NMOS cascode, wide for the 0.45 V floor")
nmos("M12", 8, 3, "o12", "vg12", "VSS", "VSS", 160, 2, 8, "load, 4 x M12a")

# compensation and wire loads
sheet.title("compensation and wire loads", 9)
cap("CC", 9, 0, "OUT", "f3", 3.0, "3 pF into the folding node")
for index, net in enumerate(("n3", "n4", "f3", "f4", "n5", "n5a", "tail", "vg12", "OUT")):
    load = "10f" if net in ("vg12", "OUT") else "5f"
    sheet.device("cpara", f"CW{index + 1}", 9, 1 + index // 3, {"c0": net, "c1": "VSS"}, {"C": load}, shift=160 * (index % 3))

sheet.write(sys.argv[1])
