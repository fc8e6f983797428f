# ============================================================================
# bias.py  types out bias.sch, the constant-gm bias
# ============================================================================

import sys

from sheet import Sheet, side_for

sheet = Sheet("bias.sch", "constant-gm bias with wide-swing cascodes", y0=-1000)
sheet.ports([("VDDA", "inout"), ("VSS", "inout"), ("NB", "out"), ("NC", "out"), ("PB", "out"), ("PC", "out")])
pmos = lambda *args, **keys: sheet.mos("pmos", *args, **keys)
nmos = lambda *args, **keys: sheet.mos("nmos", *args, **keys)

# gm loop, NMOS side
sheet.title("gm loop, NMOS side", 0)
pmos("MP1", 0, 0, "p1", "PB", "VDDA", "VDDA", 10, 2, note="PMOS unit, IU into the NB diode")
pmos("MPC1", 0, 1, "NB", "PC", "p1", "VDDA", 10, 1, note="PMOS cascode unit")
nmos("MNC1", 0, 2, "NB", "NC", "n1", "VSS", 4, 1, note="NMOS cascode unit")
nmos("MN1", 0, 3, "n1", "NB", "VSS", "VSS", 4, 2, note="NB reference unit, diode through MNC1")

# gm loop, PMOS side
sheet.title("gm loop, PMOS side", 1)
pmos("MP2", 1, 0, "p2", "PB", "VDDA", "VDDA", 10, 2, note="PB reference unit, diode through MPC2")
pmos("MPC2", 1, 1, "PB", "PC", "p2", "VDDA", 10, 1, note="PMOS cascode unit")
nmos("MNC2", 1, 2, "PB", "NC", "n2", "VSS", 4, 1, note="NMOS cascode unit")
nmos("MN2", 1, 3, "n2", "NB", "rb", "VSS", 16, 2, ng=4, note="4 units, K = 4 gives gm(MN1) near 1/RB")
sheet.device("rppd", "RB", 1, 4, {"P": "rb", "M": "VSS"}, {"w": 1, "l": 53}, "13.8 kOhm, IU = 10 uA at tt")

# NC generator
sheet.title("NC generator", 2)
pmos("MP3", 2, 0, "p3", "PB", "VDDA", "VDDA", 10, 2, note="PMOS unit")
pmos("MPC3", 2, 1, "NC", "PC", "p3", "VDDA", 10, 1, note="PMOS cascode unit")
nmos("MN3", 2, 2, "NC", "NC", "n3", "VSS", 4, 1, note="cascode copy, same body bias as MNC1")
sheet.device("rppd", "RN", 2, 3, {"P": "n3", "M": "VSS"}, {"w": 1, "l": 185},
             "48 kOhm, IU*RN puts unit drains 0.17 to 0.25 V over Vdsat")

# PC generator
sheet.title("PC generator", 3)
sheet.device("rppd", "RP", 3, 0, {"P": "VDDA", "M": "p4"}, {"w": 1, "l": 185}, "48 kOhm, mirror of RN for PMOS units")
pmos("MP4", 3, 1, "PC", "PC", "p4", "VDDA", 10, 1, note="cascode copy, same body bias as MPC1")
nmos("MNC4", 3, 2, "PC", "NC", "n4", "VSS", 4, 1, note="NMOS cascode unit")
nmos("MN4", 3, 3, "n4", "NB", "VSS", "VSS", 4, 2, note="NMOS unit, IU out of PC")

# start-up
sheet.title("start-up", 4)
pmos("MS1", 4, 0, "st", "VSS", "VDDA", "VDDA", 0.5, 60, note="always-on pull-up, under 1.2 uA at fast")
nmos("MS5", 4, 1, "st", "NC", "sn", "VSS", 2, 1, note="sense needs NC too, NB alone can float up")
nmos("MS2", 4, 2, "sn", "NB", "VSS", "VSS", 2, 1, note="holds st low once the loop runs")
nmos("MS3", 4, 3, "PB", "st", "VSS", "VSS", 1, 1, note="pulls PB down while the loop is dead")
nmos("MS4", 4, 4, "PC", "st", "VSS", "VSS", 1, 1, note="pulls PC down so the cascodes conduct")

# decoupling and wire loads
sheet.title("decoupling and wire loads", 5)
sheet.device("cmim", "CPB", 5, 0, {"c0": "VDDA", "c1": "PB"}, {"w": side_for(2.0), "l": side_for(2.0)},
             "2 pF, PB follows VDDA at high frequency")
sheet.device("cmim", "CNC", 5, 1, {"c0": "NC", "c1": "VSS"}, {"w": side_for(4.0), "l": side_for(4.0)},
             "4 pF, stops VDDA reaching the folding nodes through NC")
for index, net in enumerate(("NB", "NC", "PB", "PC")):
    sheet.device("cpara", f"CW{index + 1}", 5, 2 + index // 2, {"c0": net, "c1": "VSS"}, {"C": "20f"},
                 "route to blocks" if index == 0 else None, shift=160 * (index % 2))

sheet.write(sys.argv[1])
