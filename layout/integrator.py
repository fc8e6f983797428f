# ============================================================================
# integrator.py  Miller integrator passives and switches drawn from PCells
# ============================================================================
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing  # noqa: E402

GDS = "build/layout/integrator.gds"
PNG = "build/layout/integrator.png"

# ----------------------------------------------------------------------------
# Pitches (um)
# ----------------------------------------------------------------------------
GRID = 0.005
TRACK = 0.64        # Metal2 tracks
MARGIN = 1.1        # band edge to the first track
GROUP_GAP = 1.2     # between a channel's lower and upper tracks
GAP = 1.0           # Activ to Activ, or resistor body to body
WELL_GAP = 3.2      # NMOS Activ to a PMOS well's first Activ
FOLD_GAP = 2.0      # room beside a resistor whose top end is strapped down
M3_CLEAR = 1.0      # between Metal3 verticals of different nets

PLATE = 30.0        # Metal5 bottom plate of a 28.8 um unit
LANE = 6.0          # between plates of the array
PITCH = PLATE + LANE
DROP = 2.2          # plate edge to the via stack of a plate's pin

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------
# MOS: PCell, L, finger W, source and drain nets strip by strip, gate net,
# well net
MOS = {
    "MRST":    ("nmosHV", 0.6,  2,  "OUT N",                  "RESET"),
    "MRSTD":   ("nmosHV", 0.6,  1,  "N N",                    "RESET_B"),
    "MTIE":    ("nmosHV", 0.6,  2,  "X N",                    "COARSE_GATE"),
    "MFINEN":  ("nmosHV", 0.6,  4,  "OUT X",                  "FINE_GATE"),
    "MFINEP":  ("pmosHV", 0.5,  8,  "OUT X",                  "COARSE_GATE", "VDDA"),
    "MRET":    ("nmosHV", 0.6,  5,  "RRET VSS RRET",          "RESET_B"),
    "MPRE":    ("nmosHV", 0.6,  5,  "PX PT8 PX",              "RESET"),
    "MTRIM3":  ("nmosHV", 0.45, 10, "T8 T4 T8 T4 T8 T4 T8",   "G3"),
    "MTRIM2":  ("nmosHV", 0.45, 10, "T4 T2 T4 T2 T4 T2 T4",   "G2"),
    "MTRIM1":  ("nmosHV", 0.45, 10, "T2 T1 T2 T1 T2 T1 T2",   "G1"),
    "MTRIM0":  ("nmosHV", 0.45, 10, "T1 RRET T1 RRET T1 RRET T1", "G0"),
    "MPTRIM3": ("nmosHV", 0.45, 10, "PT8 PT4",                "G3"),
    "MPTRIM2": ("nmosHV", 0.45, 10, "PT4 PT2",                "G2"),
    "MPTRIM1": ("nmosHV", 0.45, 10, "PT2 PT1",                "G1"),
    "MPTRIM0": ("nmosHV", 0.45, 10, "PT1 VSS",                "G0"),
}
for bit in range(4):
    MOS[f"MTRIMN{bit}"] = ("nmosHV", 0.6, 1, f"G{bit} VSS", f"TRIM{bit}")
    MOS[f"MTRIMP{bit}"] = ("pmosHV", 0.5, 2, f"G{bit} VDD", f"TRIM{bit}", "VDD")

# Resistors, all 1 um wide: PCell, L as in the schematic, bends, first and
# second net. L is drawn on the 5 nm grid, within 0.01% of the schematic's.
RESISTORS = {
    "RTOP1":    ("rppd",  72.60,  3, "VREF",     "DIV_TOP"),
    "RTOP2":    ("rppd",  72.60,  3, "DIV_TOP",  "VSTART"),
    "RBOT1":    ("rppd",  70.90,  3, "VSTART",   "DIV_BOT"),
    "RBOT2":    ("rppd",  70.90,  3, "DIV_BOT",  "VSS"),
    "RINT1":    ("rppd",  42.449, 3, "N",        "R1"),
    "RINT2":    ("rppd",  42.449, 3, "R1",       "R2"),
    "RINT3":    ("rppd",  42.449, 3, "R2",       "R3"),
    "RINT4":    ("rppd",  42.449, 3, "R3",       "R4"),
    "RINTH":    ("rhigh", 10.117, 0, "R4",       "T8"),
    "RPRE1":    ("rppd",  41.471, 3, "OUT",      "P1"),
    "RPRE2":    ("rppd",  41.471, 3, "P1",       "P2"),
    "RPRE3":    ("rppd",  41.471, 3, "P2",       "P3"),
    "RPRE4":    ("rppd",  41.471, 3, "P3",       "P4"),
    "RPRE5":    ("rppd",  41.471, 3, "P4",       "P5"),
    "RPREH":    ("rhigh", 16.102, 0, "P5",       "PX"),
    "RTRIM8":   ("rppd",  51.809, 3, "T8",       "T8H"),
    "RTRIMH8":  ("rhigh", 2.999,  0, "T8H",      "T4"),
    "RTRIM4":   ("rppd",  52.058, 1, "T4",       "T4H"),
    "RTRIMH4":  ("rhigh", 1.446,  0, "T4H",      "T2"),
    "RTRIM2":   ("rppd",  52.555, 0, "T2",       "T2H"),
    "RTRIMH2A": ("rhigh", 1.445,  0, "T2H",      "T1"),
    "RTRIMH2B": ("rhigh", 1.445,  0, "T2H",      "T1"),
    "RTRIM1":   ("rppd",  26.143, 0, "T1",       "T1H"),
    "RTRIMH1A": ("rhigh", 1.445,  0, "T1H",      "RRET"),
    "RTRIMH1B": ("rhigh", 1.445,  0, "T1H",      "RRET"),
    "RTRIMH1C": ("rhigh", 1.445,  0, "T1H",      "RRET"),
    "RTRIMH1D": ("rhigh", 1.445,  0, "T1H",      "RRET"),
    "RPTRIM8":  ("rppd",  70.890, 3, "PT8",      "PT4"),
    "RPTRIM4":  ("rppd",  35.083, 3, "PT4",      "PT2"),
    "RPTRIM2":  ("rppd",  35.260, 1, "PT2",      "PT1"),
    "RPTRIM1":  ("rppd",  35.614, 0, "PT1",      "VSS"),
    "RGFINE":   ("rhigh", 34.0,   1, "COARSE_B", "FINE_GATE"),
    "RGCOARSE": ("rhigh", 34.0,   1, "COARSE",   "COARSE_GATE"),
}

# cmim: side, top plate net, bottom plate net
CAPS = {
    "C1A": (28.8, "N", "OUT"), "C1B": (28.8, "N", "OUT"), "C1C": (28.8, "N", "OUT"), "C1D": (28.8, "N", "OUT"),
    "C2A": (28.8, "N", "X"),   "C2B": (28.8, "N", "X"),   "C2C": (28.8, "N", "X"),   "C2D": (28.8, "N", "X"),
    "C2E": (9.6,  "N", "X"),
    "COUT":     (73.0,  "OUT",         "VSS"),
    "CSTART":   (36.5,  "VSTART",      "VSS"),
    "CGFINE":   (18.26, "FINE_GATE",   "VSS"),
    "CGCOARSE": (18.26, "COARSE_GATE", "VSS"),
}

PORTS = "VDDA VSS VREF VSTART N OUT RESET RESET_B COARSE COARSE_B VDD TRIM3 TRIM2 TRIM1 TRIM0".split()

# Inner nets that benches probe carry a text label without a pin, because a
# netlist extracted from a patched layout keeps only labelled names.
PROBED = "T4 T2 T1 RRET".split()

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# C1 at the corners and C2 at the edges share one centre, so the ratio holds
# under a gradient in either direction; C2E sits at that centre, and the
# outer ring holds dummies (D) with both plates on VSS.
ARRAY = [
    "D D   D   D   D",
    "D C1A C2A C1B D",
    "D C2B C2E C2C D",
    "D C1C C2D C1D D",
    "D D   D   D   D",
]

# One resistor array, left to right, with a dummy of its neighbour's shape at
# each end. The divider is ABBA, the pre-bias and R_int units alternate about
# one centre, each composite's rhigh share sits beside its rppd, and every
# trim segment sits next to its pre-bias copy.
STRING = ("D/RTOP1 RTOP1 RBOT1 RBOT2 RTOP2 "
          "RPRE1 RINT1 RPRE2 RINT2 RPRE3 RINT3 RPRE4 RINT4 RPRE5 RPREH RINTH "
          "RTRIM8 RTRIMH8 RPTRIM8 RTRIM4 RTRIMH4 RPTRIM4 "
          "RTRIM2 RTRIMH2A RTRIMH2B RPTRIM2 RTRIM1 RTRIMH1A RTRIMH1B RTRIMH1C RTRIMH1D RPTRIM1 D/RPTRIM1")

# The string's nets above it, in the channel under the capacitors; the rest
# lie below it, beside the trim switches
UPPER_NETS = {"VREF", "DIV_TOP", "VSTART", "DIV_BOT", "N", "R1", "R2", "R3", "R4",
              "OUT", "P1", "P2", "P3", "P4", "P5", "T2H", "T1H"}

# MOS rows: T is a substrate tie and T:net an n-well tie. Each row sends the
# nets named after it up, and the rest down.
RANGE_ROW = ("T MRST MRSTD T MTIE T MFINEN T T:VDDA MFINEP T:VDDA", {"N", "OUT", "X", "VSS"})
FILTER_NETS = {"COARSE", "COARSE_B", "FINE_GATE", "COARSE_GATE"}
TRIM_ROW = ("T MTRIM3 MPTRIM3 T MTRIM2 MPTRIM2 T MTRIM1 MPTRIM1 T MTRIM0 MPTRIM0 T MPRE T MRET T",
            {"T8", "T4", "T2", "T1", "RRET", "PX", "PT8", "PT4", "PT2", "PT1", "VSS"})
GATE_ROW = ("T MTRIMN3 MTRIMN2 T MTRIMN1 MTRIMN0 T T:VDD MTRIMP3 MTRIMP2 MTRIMP1 MTRIMP0 T:VDD",
            {"G3", "G2", "G1", "G0"})
FILTER_ROW = "RGCOARSE RGFINE CGCOARSE CGFINE"


# ----------------------------------------------------------------------------
# Placement rules
# ----------------------------------------------------------------------------
def on_grid(length):
    """A length rounded to the drawing grid, in um."""
    return round(round(length / GRID) * GRID, 3)


def even(value, up=False):
    """A place on twice the grid, so that anything centred between two such places
    stays on the grid."""
    steps = value / (2 * GRID)
    return round((math.ceil(steps - 1e-9) if up else round(steps)) * 2 * GRID, 3)


def unit_places(pattern, units=None):
    """Column and row (row 0 at the bottom) of every unit in a pattern written top
    row first. Every unit appears once; D is a dummy and may repeat."""
    rows = [line.split() for line in pattern]
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise ValueError("the pattern's rows differ in length")
    places, dummies = {}, []
    for row_index, row in enumerate(reversed(rows)):
        for column, name in enumerate(row):
            if name == "D":
                dummies.append((column, row_index))
            elif name in places:
                raise ValueError(f"{name} appears twice")
            else:
                places[name] = (column, row_index)
    if units is not None:
        missing, extra = set(units) - set(places), set(places) - set(units)
        if missing or extra:
            raise ValueError(f"missing {sorted(missing)}, unknown {sorted(extra)}")
    return places, dummies


def centroid(places, names):
    """Mean column and row of the named units."""
    if not names:
        raise ValueError("no units")
    points = [places[name] for name in names]
    return (sum(point[0] for point in points) / len(points), sum(point[1] for point in points) / len(points))


def ring_only(pattern):
    """True when the dummies fill exactly the outer ring of the pattern."""
    _, dummies = unit_places(pattern)
    columns, rows = len(pattern[0].split()), len(pattern)
    ring = {(c, r) for c in range(columns) for r in range(rows) if c in (0, columns - 1) or r in (0, rows - 1)}
    return set(dummies) == ring


# ----------------------------------------------------------------------------
# Elements of the rows
# ----------------------------------------------------------------------------
# A pin is a dict: x, net, side (+1 up, -1 down), layer of its vertical
# (m1 from a device, m3 from a plate) and y, where that vertical starts.
class Tie:
    def __init__(self, token, up):
        self.net = token[2:] if ":" in token else "VSS"
        self.well = self.net if ":" in token else None
        self.width, self.height = 0.6, 0.0
        sides = (1, -1) if self.well is None else ((1,) if self.net in up else (-1,))
        self.pins = [{"dx": 0.3, "side": side, "net": self.net, "layer": "m1"} for side in sides]

    def draw(self, drawing, x, y, band):
        top = drawing.tie(x, y, self.width, band, substrate=self.well is None)
        bottom = 2 * y + band - top
        return [bottom if pin["side"] > 0 else top for pin in self.pins]


class Transistor:
    def __init__(self, drawing, name, up):
        self.name = name
        cell, self.l, self.finger, strips, gate, *well = MOS[name]
        strips = strips.split()
        count = len(strips) - 1
        self.well = well[0] if well else None
        self.cell = drawing.pcell(cell, w=um(self.finger * count), l=um(self.l), ng=count)
        self.width = drawing.shapes(self.cell, "activ")[0].right
        self.height = self.finger
        found_strips, found_gates = drawing.shapes(self.cell, "m1"), drawing.shapes(self.cell, "poly")
        if (len(found_strips), len(found_gates)) != (len(strips), count):
            raise ValueError(f"{name}: the PCell drew {len(found_strips)} strips and {len(found_gates)} gates")
        self.gate_side = 1 if gate in up else -1
        self.pins = [{"dx": strip.center().x, "side": 1 if net in up else -1, "net": net, "layer": "m1"}
                     for strip, net in zip(found_strips, strips)]
        self.pins += [{"dx": gate_poly.left + self.l / 2, "side": self.gate_side, "net": gate, "layer": "m1",
                       "gate": True} for gate_poly in found_gates]

    def draw(self, drawing, x, y, band):
        drawing.place(self.cell, x, y)
        starts = []
        for pin in self.pins:
            if pin.get("gate"):
                starts.append(gate_contact(drawing, x + pin["dx"] - self.l / 2, self.l, y, self.finger, pin["side"]))
            else:
                starts.append(y + self.finger if pin["side"] > 0 else y)
        return starts


def gate_contact(drawing, x, width, y, finger, side):
    """Poly tab beyond the finger with one contact. Returns where the stub starts."""
    if side > 0:
        edge = y + finger
        drawing.box("poly", x, edge, x + width, edge + 0.53)
        drawing.square("cont", x + width / 2, edge + 0.38, 0.16)
        return edge + 0.25
    drawing.box("poly", x, y - 0.53, x + width, y)
    drawing.square("cont", x + width / 2, y - 0.38, 0.16)
    return y - 0.25


class Resistor:
    """A resistor unit of the string or the gate filters. Its ends go up, down,
    one each way (a bridge) or both down with the top end strapped beside it
    (a fold)."""

    def __init__(self, drawing, token, upper=UPPER_NETS):
        self.name = token.split("/")[-1]
        model, length, bends, first, second = RESISTORS[self.name]
        self.bends = bends
        self.cell = drawing.pcell(model, w="1u", l=um(on_grid(length)), b=bends)
        box = self.cell.dbbox()
        self.bottom, self.height = box.bottom, box.height()
        ends = drawing.shapes(self.cell, "m1")
        if bends % 2:
            ends = sorted(ends, key=lambda end: end.left)
            self.mode = "up" if first in upper or second in upper else "down"
            low, high = first, second
        else:
            ends = sorted(ends, key=lambda end: end.bottom)
            if (first in upper) == (second in upper):
                if first in upper:
                    raise ValueError(f"{self.name}: both ends above the string")
                self.mode = "bridge" if "VSS" in (first, second) else "fold"
                low, high = (first, second) if first != "VSS" else (second, first)
            else:
                self.mode = "bridge"
                low, high = (second, first) if first in upper else (first, second)

        # A dummy keeps its neighbour's shape and orientation, on VSS
        if token.startswith("D/"):
            low = high = "VSS"
        self.ends = [(ends[0], low), (ends[-1], high)]
        self.width = (bends + 1) * 1.18 - 0.18 + (FOLD_GAP if self.mode == "fold" else 0.0)
        self.pins = []
        for index, (end, net) in enumerate(self.ends):
            if self.mode == "up" or (self.mode == "bridge" and index == 1):
                side = 1
            else:
                side = -1
            dx = end.center().x if not (self.mode == "fold" and index == 1) else 1.58
            self.pins.append({"dx": dx, "side": side, "net": net, "layer": "m1"})

    def draw(self, drawing, x, y, band):
        if self.mode == "up":
            origin = y + band + self.bottom
            drawing.place(self.cell, x, origin, mirror=True)
            return [origin - end.bottom for end, _ in self.ends]
        drawing.place(self.cell, x, y - self.bottom)
        low, high = (end for end, _ in self.ends)
        starts = [y - self.bottom + low.bottom, y - self.bottom + high.top]
        if self.mode == "down":
            starts[1] = y - self.bottom + high.bottom
        if self.mode == "fold":
            level = y - self.bottom + high.bottom
            drawing.box("m1", x + high.left, level, x + 1.71, y - self.bottom + high.top)
            starts[1] = y - self.bottom + high.top
        return starts


class Plate:
    """A MIM capacitor of a row whose pins leave from its lower edge, or from its
    upper edge in a row below its channel."""

    def __init__(self, drawing, name, up=False):
        self.name, self.up = name, up
        self.side, self.top_net, self.bottom_net = CAPS[name]
        self.cell = drawing.pcell("cmim", w=um(self.side), l=um(self.side))
        self.width = self.side + 1.2
        self.height = self.side + 1.2 + DROP + 1.0
        side = 1 if up else -1
        self.pins = [{"dx": 3.5, "side": side, "net": self.bottom_net, "layer": "m3"},
                     {"dx": 9.5, "side": side, "net": self.top_net, "layer": "m3"}]

    def draw(self, drawing, x, y, band):
        if self.up:
            plate_y = y + band - self.height
            edge, drop_y = plate_y + self.width, plate_y + self.width + DROP
        else:
            plate_y = y + DROP + 1.0
            edge, drop_y = plate_y, plate_y - DROP
        drawing.place(self.cell, x + 0.6, plate_y + 0.6)
        bottom_plate_pin(drawing, x + 3.5, edge, drop_y)
        top_plate_pin(drawing, x + 9.5, edge, drop_y)
        return [drop_y, drop_y]


def um(value):
    return f"{value:g}u"


# ----------------------------------------------------------------------------
# Plate pins and via stacks
# ----------------------------------------------------------------------------
def stack(drawing, x, y, top="m5"):
    """Vias from Metal3 up to Metal5 (or TopMetal1) at (x, y)."""
    drawing.square("m3", x, y, 0.6)
    drawing.square("via3", x, y, 0.19)
    drawing.square("m4", x, y, 0.6)
    drawing.square("via4", x, y, 0.19)
    drawing.square("m5", x, y, 1.0)
    if top == "tm1":
        drawing.square("topvia1", x, y, 0.42)
        drawing.square("tm1", x, y, 2.0)


def bottom_plate_pin(drawing, x, edge, drop_y):
    """A Metal5 tab from a plate's edge out to a via stack."""
    out = 1 if drop_y > edge else -1
    drawing.box("m5", x - 0.8, drop_y + out * 0.5, x + 0.8, edge)
    stack(drawing, x, drop_y)


def top_plate_pin(drawing, x, edge, drop_y):
    """A TopMetal1 tab from a top plate out past the Metal5 plate to a via stack."""
    out = 1 if drop_y > edge else -1
    drawing.box("tm1", x - 1.0, drop_y + out * 1.0, x + 1.0, edge - out * (0.6 + 0.54 + 1.0))
    stack(drawing, x, drop_y, top="tm1")


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
class Array:
    """The C1 and C2 units with their dummy ring, shielded above on TopMetal2."""

    def __init__(self, drawing):
        self.places, self.dummies = unit_places(ARRAY, [name for name in CAPS if name[:2] in ("C1", "C2")])
        self.columns, self.rows = len(ARRAY[0].split()), len(ARRAY)
        self.width = self.columns * PITCH - LANE
        self.height = self.rows * PITCH - LANE + 6.0 + DROP + 6.0
        self.base = DROP + 6.0      # band bottom to the plates of row 0
        self.cells = {side: drawing.pcell("cmim", w=um(side), l=um(side)) for side in {28.8, 9.6}}
        self.pins = []
        lanes = [column * PITCH + PLATE + LANE / 2 for column in range(self.columns - 1)]
        self.exits = [(lanes[0], "OUT", "m5"), (lanes[-1], "OUT", "m5"),
                      (lanes[1] - 1.2, "X", "m5"), (lanes[-2] + 1.2, "X", "m5"),
                      (lanes[1] + 1.2, "N", "tm1"), (lanes[-2] - 1.2, "N", "tm1"),
                      (PLATE / 2 - 3.0, "VSS", "m5"), (self.width - PLATE / 2 + 3.0, "VSS", "m5")]
        for dx, net, _ in self.exits:
            self.pins.append({"dx": dx, "side": -1, "net": net, "layer": "m3"})

    def plate(self, x0, y0, column, row):
        return x0 + column * PITCH, y0 + row * PITCH

    def draw(self, drawing, x, y, band):
        x0, y0 = x, y + self.base
        drop_y = y + DROP
        tm1_inset = 0.6 + 0.54

        # Units and their top-plate mesh
        for name, (column, row) in self.places.items():
            side = CAPS[name][0]
            px, py = self.plate(x0, y0, column, row)
            offset = (PLATE - side) / 2
            drawing.place(self.cells[side], px + offset, py + offset)
        core = set(self.places.values())
        for column, row in core:
            for step_column, step_row in ((1, 0), (0, 1)):
                neighbour = (column + step_column, row + step_row)
                if neighbour not in core:
                    continue
                px, py = self.plate(x0, y0, column, row)
                middle_x, middle_y = px + PLATE / 2, py + PLATE / 2
                if step_column:
                    drawing.box("tm1", middle_x, middle_y - 2.0, middle_x + PITCH, middle_y + 2.0)
                else:
                    drawing.box("tm1", middle_x - 2.0, middle_y, middle_x + 2.0, middle_y + PITCH)

        # C2E's bottom plate to each unit around it that shares its net
        centre_column, centre_row = self.places["C2E"]
        px, py = self.plate(x0, y0, centre_column, centre_row)
        middle_x, middle_y = px + PLATE / 2, py + PLATE / 2
        reach = PLATE / 2 + LANE + 1.0
        for name, (column, row) in self.places.items():
            step = (column - centre_column, row - centre_row)
            if abs(step[0]) + abs(step[1]) != 1 or CAPS[name][2] != CAPS["C2E"][2]:
                continue
            drawing.box("m5", middle_x - 1.5 + min(step[0], 0) * reach, middle_y - 1.5 + min(step[1], 0) * reach,
                        middle_x + 1.5 + max(step[0], 0) * reach, middle_y + 1.5 + max(step[1], 0) * reach)

        # Dummies: plates tied together by a tab on the outer side, up to the shield
        for column, row in self.dummies:
            px, py = self.plate(x0, y0, column, row)
            drawing.place(self.cells[28.8], px + 0.6, py + 0.6)
            self.dummy_tab(drawing, x0, y0, column, row)

        # Exits down the lanes
        top_row = max(row for _, row in self.places.values())
        for dx, net, layer in self.exits:
            line_x = x + dx
            if net == "VSS":
                stack(drawing, line_x, drop_y)
                drawing.box("m5", line_x - 0.8, drop_y, line_x + 0.8, y0 - 3.0)
                continue
            if net == "OUT":
                towards = 1 if dx < self.width / 2 else -1
                beside = 1 if towards > 0 else self.columns - 2
                rows = [row for name, (column, row) in self.places.items() if column == beside and CAPS[name][2] == "OUT"]
                drawing.box("m5", line_x - 0.6, drop_y - 0.5, line_x + 0.6, y0 + top_row * PITCH + PLATE)
                for row in rows:
                    middle = y0 + row * PITCH + PLATE / 2
                    drawing.box("m5", line_x, middle - 4.0, line_x + towards * (LANE / 2 + 0.1), middle + 4.0)
                stack(drawing, line_x, drop_y)
            elif net == "X":
                _, row = self.places["C2D"]
                middle = y0 + row * PITCH + PLATE / 2
                drawing.box("m5", line_x - 0.6, drop_y - 0.5, line_x + 0.6, middle + 4.0)
                towards = 1 if dx < self.width / 2 else -1
                edge = line_x + towards * (LANE / 2 + 1.2 + 0.1)
                drawing.box("m5", line_x, middle - 4.0, edge, middle + 4.0)
                stack(drawing, line_x, drop_y)
            else:
                _, row = self.places["C2D"]
                middle = y0 + row * PITCH + PLATE / 2
                drawing.box("tm1", line_x - 0.9, drop_y - 1.0, line_x + 0.9, middle + 2.0)
                stack(drawing, line_x, drop_y, top="tm1")

        # Shield: TopMetal2 fingers of under 30 um (Slt.c) joined at both ends
        left, right = x0 - 6.0, x0 + self.width + 6.0
        bottom, top = y0 - 6.0, y0 + self.rows * PITCH - LANE + 6.0
        count = 8
        finger = (right - left - (count - 1) * 5.0) / count
        for k in range(count):
            finger_left = left + k * (finger + 5.0)
            drawing.box("tm2", finger_left, bottom, finger_left + finger, top)
        drawing.box("tm2", left, bottom, right, bottom + 6.0)
        drawing.box("tm2", left, top - 6.0, right, top)
        self.shield = (left, bottom, right, top)
        return [drop_y for _ in self.pins]

    def dummy_tab(self, drawing, x0, y0, column, row):
        """Metal5 and TopMetal1 tabs on a dummy's outer side, joined by TopVia1
        and taken up to the shield by TopVia2."""
        px, py = self.plate(x0, y0, column, row)
        cx, cy = px + PLATE / 2, py + PLATE / 2
        if row == 0:
            direction = (0, -1)
        elif row == self.rows - 1:
            direction = (0, 1)
        else:
            direction = (-1, 0) if column == 0 else (1, 0)
        dx, dy = direction
        reach = 4.0
        if dy:
            edge = py if dy < 0 else py + PLATE
            inner = edge - dy * (0.6 + 0.54 + 1.0)
            outer = edge + dy * reach
            drawing.box("m5", cx - 4.0, edge, cx + 4.0, outer)
            drawing.box("tm1", cx - 4.0, inner, cx + 4.0, outer)
            via_y = edge + dy * reach / 2
            drawing.square("topvia1", cx - 2.5, via_y, 0.42)
            drawing.square("topvia1", cx - 1.5, via_y, 0.42)
            drawing.square("topvia2", cx + 2.0, via_y, 0.9)
        else:
            edge = px if dx < 0 else px + PLATE
            inner = edge - dx * (0.6 + 0.54 + 1.0)
            outer = edge + dx * reach
            drawing.box("m5", edge, cy - 4.0, outer, cy + 4.0)
            drawing.box("tm1", inner, cy - 4.0, outer, cy + 4.0)
            via_x = edge + dx * reach / 2
            drawing.square("topvia1", via_x, cy - 2.5, 0.42)
            drawing.square("topvia1", via_x, cy - 1.5, 0.42)
            drawing.square("topvia2", via_x, cy + 2.0, 0.9)


# ----------------------------------------------------------------------------
# Rows and channels
# ----------------------------------------------------------------------------
class Row:
    """Elements side by side from x0, their pins at absolute x."""

    def __init__(self, elements, x0, mos=False):
        self.elements, self.mos = elements, mos
        self.places, x = [], x0
        for k, element in enumerate(elements):
            if k:
                before = elements[k - 1]
                wells = getattr(element, "well", None) != getattr(before, "well", None)
                x += WELL_GAP if mos and wells else GAP
            self.places.append(x)
            x += element.width
        self.left, self.right = x0, x
        self.band = even(max(element.height for element in elements), up=True)
        self.pins = []
        for element, x in zip(elements, self.places):
            for pin in element.pins:
                self.pins.append(dict(pin, x=x + pin["dx"]))

    def draw(self, drawing, y):
        self.y = y
        index = 0
        for element, x in zip(self.elements, self.places):
            starts = element.draw(drawing, x, y, self.band)
            for start in starts:
                self.pins[index]["y"] = start
                index += 1
        if self.mos:
            groups = []
            for element, x in zip(self.elements, self.places):
                well = getattr(element, "well", None)
                if groups and groups[-1][0] == well:
                    groups[-1][2] = x + element.width
                else:
                    groups.append([well, x, x + element.width])
            for well, x_lo, x_hi in groups:
                if well:
                    drawing.box("nwell", x_lo - 0.62, y - 0.62, x_hi + 0.62, y + self.band + 0.62)
            drawing.box("tgo", self.left - 1.0, y - 1.0, self.right + 1.0, y + self.band + 1.0)


def pack(spans):
    """Left-edge track assignment: {net: track} for {net: (x0, x1)}."""
    ends, found = [], {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        track = next((k for k, end in enumerate(ends) if end + 1.0 < x0), len(ends))
        ends[track:track + 1] = [x1]
        found[net] = track
    return found


class Channel:
    """Metal2 tracks between two rows: a lower group for the pins of the row below
    and an upper group for the row above, joined by Metal3 jumpers where a net
    has pins on both sides."""

    def __init__(self, below, above, reach=None):
        self.below, self.above = below, above
        self.reach = reach or {}       # net: x that a track must reach (a spine)
        lower = self.spans(below)
        upper = self.spans(above)
        verticals = [pin["x"] for pin in above if pin["layer"] == "m3"]
        verticals += list(self.reach.values())
        self.jumpers = {}
        for net in sorted(set(lower) & set(upper)):
            low_span, high_span = lower[net], upper[net]
            x = max(low_span[0], high_span[0])
            if x > min(low_span[1], high_span[1]):
                x = (low_span[1] + high_span[0]) / 2 if low_span[1] < high_span[0] else (high_span[1] + low_span[0]) / 2
            x = even(x)
            while any(abs(x - other) < M3_CLEAR for other in verticals):
                x += 0.5
            verticals.append(x)
            self.jumpers[net] = x
        for net, x in list(self.jumpers.items()) + list(self.reach.items()):
            for spans in (lower, upper):
                if net in spans:
                    spans[net] = (min(spans[net][0], x), max(spans[net][1], x))
        for net, x in self.reach.items():
            if net not in lower and net not in upper:
                raise ValueError(f"{net} reaches a spine in a channel that holds none of its pins")
        self.lower, self.upper = lower, upper
        self.lower_tracks, self.upper_tracks = pack(lower), pack(upper)
        count_lower = max(self.lower_tracks.values(), default=-1) + 1
        count_upper = max(self.upper_tracks.values(), default=-1) + 1
        self.height = MARGIN + count_lower * TRACK + GROUP_GAP + count_upper * TRACK + MARGIN

    @staticmethod
    def spans(pins):
        found = {}
        for pin in pins:
            x_lo, x_hi = found.get(pin["net"], (pin["x"], pin["x"]))
            found[pin["net"]] = (min(x_lo, pin["x"]), max(x_hi, pin["x"]))
        return found

    def draw(self, drawing, y):
        self.y = y
        count_lower = max(self.lower_tracks.values(), default=-1) + 1
        low_y = {net: y + MARGIN + TRACK / 2 + k * TRACK for net, k in self.lower_tracks.items()}
        base = y + MARGIN + count_lower * TRACK + GROUP_GAP
        high_y = {net: base + TRACK / 2 + k * TRACK for net, k in self.upper_tracks.items()}
        self.track_y = {"lower": low_y, "upper": high_y}

        for pins, tracks in ((self.below, low_y), (self.above, high_y)):
            for pin in pins:
                track = tracks[pin["net"]]
                if pin["layer"] == "m1":
                    direction = 1 if pin["y"] < track else -1
                    drawing.box("m1", pin["x"] - 0.13, pin["y"], pin["x"] + 0.13, track + direction * 0.145)
                    drawing.square("via1", pin["x"], track, 0.19)
                else:
                    direction = 1 if pin["y"] < track else -1
                    drawing.box("m3", pin["x"] - 0.16, pin["y"], pin["x"] + 0.16, track + direction * 0.16)
                    drawing.square("via2", pin["x"], track, 0.19)
        for tracks, spans in ((low_y, self.lower), (high_y, self.upper)):
            for net, (x_lo, x_hi) in spans.items():
                drawing.box("m2", x_lo - 0.3, tracks[net] - 0.16, x_hi + 0.3, tracks[net] + 0.16)
        for net, x in self.jumpers.items():
            drawing.box("m3", x - 0.16, low_y[net] - 0.16, x + 0.16, high_y[net] + 0.16)
            drawing.square("via2", x, low_y[net], 0.19)
            drawing.square("via2", x, high_y[net], 0.19)

    def track(self, net):
        """Height of a net's track, the upper one where it has two."""
        return self.track_y["upper"].get(net, self.track_y["lower"].get(net))


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def mos_row(drawing, text, up, middle=None, x0=0.0):
    """A row of transistors and ties from x0, or centred on middle."""
    elements = [Tie(token, up) if token == "T" or token.startswith("T:") else Transistor(drawing, token, up)
                for token in text.split()]
    row = Row(elements, x0, mos=True)
    if middle is None:
        return row
    return Row(elements, even(middle - (row.right - row.left) / 2), mos=True)


def string_row(drawing):
    ties = set()
    return [Tie("T", ties)] + [Resistor(drawing, token) for token in STRING.split()] + [Tie("T", ties)]


def filter_row(drawing, x0):
    return Row([Resistor(drawing, token, upper=FILTER_NETS) if token.startswith("R") else Plate(drawing, token, up=True)
                for token in FILTER_ROW.split()], x0)


def main():
    drawing = Drawing("integrator")

    # Rows, left to right
    string = Row(string_row(drawing), 0.0)
    for element in string.elements:
        if isinstance(element, Tie):
            element.height = string.band

    # The dummy ring's tabs and the shield reach 6 um past the array's plates
    caps_left = [Plate(drawing, "COUT"), Plate(drawing, "CSTART")]
    array = Array(drawing)
    upper = Row(caps_left + [array], 0.0)
    upper.places[-1] += 6.0
    upper.pins = [dict(pin, x=x + pin["dx"]) for element, x in zip(upper.elements, upper.places) for pin in element.pins]
    upper.right = upper.places[-1] + array.width

    # Range switches beside the string, their gate filters below them
    switches = mos_row(drawing, *RANGE_ROW, x0=string.right + 6.0)
    filters = filter_row(drawing, switches.left)

    # Trim switches under the trim segments, their gate inverters under them
    trim_x = [x for element, x in zip(string.elements, string.places) if "TRIM" in getattr(element, "name", "")]
    trims = mos_row(drawing, *TRIM_ROW, middle=(min(trim_x) + max(trim_x)) / 2)
    gates = mos_row(drawing, *GATE_ROW, middle=(trims.left + trims.right) / 2)

    # RESET and RESET_B run down a spine right of the switches, from the range
    # switches' gate channel to the trim switches' channel
    spine_left = even(max(switches.right, filters.right, string.right) + 4.0)
    spines = {"RESET": spine_left, "RESET_B": spine_left + TRACK * 2}

    def up(row):
        return [pin for pin in row.pins if pin["side"] > 0]

    def down(row):
        return [pin for pin in row.pins if pin["side"] < 0]

    def reaching(pins):
        return {net: x for net, x in spines.items() if any(pin["net"] == net for pin in pins)}

    channel_d = Channel([], down(gates))
    channel_c = Channel(up(gates), down(trims), reach=reaching(up(gates) + down(trims)))
    channel_b = Channel(up(trims), down(string))
    channel_a = Channel(up(string) + up(switches), down(upper))
    channel_g = Channel(up(filters), down(switches), reach=reaching(up(filters) + down(switches)))

    # Heights bottom up, then the rows, then the channels between them
    y_gates = channel_d.height
    y_c = y_gates + gates.band
    y_trims = y_c + channel_c.height
    y_b = y_trims + trims.band
    y_string = y_b + channel_b.height
    y_a = y_string + string.band
    y_upper = y_a + channel_a.height
    y_switches = y_a - switches.band
    y_g = y_switches - channel_g.height
    y_filters = y_g - filters.band

    for row, y in ((gates, y_gates), (trims, y_trims), (string, y_string), (upper, y_upper),
                   (switches, y_switches), (filters, y_filters)):
        row.draw(drawing, y)
    for channel, y in ((channel_d, 0.0), (channel_c, y_c), (channel_b, y_b), (channel_a, y_a), (channel_g, y_g)):
        channel.draw(drawing, y)

    # Spines, where both channels hold the net
    for net, x in spines.items():
        if net not in channel_c.reach or net not in channel_g.reach:
            continue
        low, high = channel_c.track(net), channel_g.track(net)
        drawing.box("m3", x - 0.16, low - 0.16, x + 0.16, high + 0.16)
        drawing.square("via2", x, low, 0.19)
        drawing.square("via2", x, high, 0.19)

    # Labels on Metal2 tracks
    channels = (channel_a, channel_b, channel_c, channel_d, channel_g)
    for net in PORTS + PROBED:
        for channel in channels:
            spans = channel.upper if net in channel.upper else channel.lower if net in channel.lower else None
            if spans is None:
                continue
            track = channel.track(net)
            x_lo, x_hi = spans[net]
            x = (x_lo + x_hi) / 2
            drawing.label(net, "m2", x, track, pin=0.16 if net in PORTS else None)
            break
        else:
            raise ValueError(f"{net} reaches no channel")

    # doc/integrator_layout.png is a copy of the picture made here
    drawing.save(GDS, PNG)


if __name__ == "__main__":
    main()
