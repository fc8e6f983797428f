# ============================================================================
# opamp.py  integrator amplifier drawn from the kit's PCells
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing  # noqa: E402

GDS = "build/layout/opamp.gds"
PNG = "build/layout/opamp.png"

# ----------------------------------------------------------------------------
# Pitches (um)
# ----------------------------------------------------------------------------
TRACK = 0.64        # Metal2 tracks and Metal3 spines
GAP = 1.0           # Activ to Activ inside one well or substrate area
WELL_GAP = 3.2      # between wells of different nets (NW.b1 plus enclosures)
MARGIN = 1.1        # band edge to the first track
ROW_GAP = 1.0
SPINE_GAP = 3.0     # rows and caps to the spine column

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------
# MOS: PCell, L, finger W, source and drain nets strip by strip, gate nets
# (one for all fingers or one a finger), well net. A unit named with a
# leading minus in the floorplan is drawn mirrored. Names with a slash share
# one PCell: M12a has a finger at each end of M12, M7 sits outside M8, and the
# input pair has a shorted dummy at each end.
UNITS = {
    "M3":        ("nmosHV", 2,  4,   "s3 f4 s3 f4 s3",                        "NB"),
    "M4":        ("nmosHV", 2,  4,   "s4 f3 s4 f3 s4",                        "NB"),
    "MK4":       ("nmosHV", 2,  4,   "VSS k14",                               "NB"),
    "M5":        ("nmosHV", 1,  10,  "f4 n4 f4",                              "NC"),
    "M6":        ("nmosHV", 1,  10,  "f3 n3 f3",                              "NC"),
    "MK2":       ("nmosHV", 1,  8,   "VSS st14",                              "vg12"),
    "MK3":       ("nmosHV", 1,  1,   "k14 vc14",                              "st14"),
    "M13a":      ("nmosHV", 1,  30,  "o12a vg12",                             "vc13"),
    "M13":       ("nmosHV", 1,  30,  "o12 OUT o12 OUT o12 OUT o12 OUT o12 OUT o12 OUT o12", "vc13"),
    "M18":       ("nmosHV", 1,  30,  "s18 vc13 s18",                          "vc13"),
    "M21":       ("nmosHV", 1,  30,  "s20 vc14",                              "vc13"),
    "M12/M12a":  ("nmosHV", 1,  10,  "o12a VSS o12 VSS o12 VSS o12 VSS o12 VSS o12 VSS o12 VSS o12a", "vg12"),
    "M20":       ("nmosHV", 1,  10,  "VSS s20",                               "vg12"),
    "M11":       ("pmosHV", 2,  10,  "VDDA tailc VDDA tailc",                 "PB",   "VDDA"),
    "M7/M8":     ("pmosHV", 2,  10,  "x4 VDDA x3 VDDA x4",                    "x4",   "VDDA"),
    "M17/M17a":  ("pmosHV", 2,  10,  "n5 VDDA n5a",                           "PB",   "VDDA"),
    "M1/M2":     ("pmosHV", 2,  10,  "tail tail f4 tail f3 tail f3 tail f4 tail tail",
                  "tail INN INN INP INP INP INP INN INN tail",                          "tail"),
    "M11C":      ("pmosHV", 1,  10,  "tailc tail tailc tail",                 "PC",   "VDDA"),
    "MK1":       ("pmosHV", 60, 0.5, "VDDA st14",                             "VSS",  "VDDA"),
    "M9":        ("pmosHV", 1,  10,  "x4 n4",                                 "n4",   "x4"),
    "M10":       ("pmosHV", 1,  10,  "n3 x3",                                 "n4",   "x3"),
    "M15a":      ("pmosHV", 1,  4,   "o15a VDDA",                             "n5a",  "VDDA"),
    "M15":       ("pmosHV", 1,  4,   "VDDA o15 VDDA o15 VDDA o15 VDDA",       "n5",   "VDDA"),
    "M14a":      ("pmosHV", 1,  8,   "vg12 o15a",                             "vc14", "o15a"),
    "M14":       ("pmosHV", 1,  8,   "o15 OUT o15 OUT o15 OUT o15",           "vc14", "o15"),
    "M16":       ("pmosHV", 1,  8,   "VSS n5",                                "n3",   "n5"),
    "M16a":      ("pmosHV", 1,  8,   "vc13 n5a",                              "n4",   "n5a"),
    "M19":       ("pmosHV", 1,  4,   "vc14 s19",                              "vc14", "s19"),
}

# rppd: W, L a segment, segments, first and last net. Segments are joined in
# series, alternately at the top and the bottom, and LVS adds them up again.
RESISTORS = {
    "R3":  (4, 26.5,  2,  "s3",   "VSS"),
    "R4":  (4, 26.5,  2,  "s4",   "VSS"),
    "R18": (1, 21.25, 4,  "s18",  "VSS"),
    "R19": (1, 30,    12, "VDDA", "s19"),
}

# cap_cmim: side, top plate net, bottom plate net
CAPS = {"C3": (54.8, "n3", "VDDA"), "CC": (54.8, "f3", "OUT"), "C14": (25.82, "vc14", "VDDA"),
        "C4": (18.26, "n4", "VDDA")}

PORTS = "VDDA VSS INP INN OUT NB NC PB PC".split()

# Inner nets that benches probe carry a text label without a pin, because a
# netlist extracted from a patched layout keeps only labelled names.
PROBED = "vg12 vc14 st14 s19".split()

# ----------------------------------------------------------------------------
# Floorplan, bottom first
# ----------------------------------------------------------------------------
# T is a substrate tie in an NMOS row and T:net an n-well tie in a PMOS row.
# Left rows end at the spine column, right rows start at it.
LEFT = [
    "T M12/M12a T M20 T MK2 MK3 T",
    "T M13a M13 -M13a T M18 M21 T",
    "T M3 M4 T -M4 -M3 T",
    "T MK4 T M4 M3 T -M3 -M4 T",
    "T M5 M6 -M6 -M5 T",
    "T:tail M1/M2 T:tail",
    "T:VDDA M11 M7/M8 M17/M17a T:VDDA",
    "T:VDDA M11C T:VDDA",
    "T:x4 M9 M10 T:x3 -M10 -M9 T:x4",
    "T:VDDA M15a T:VDDA M15 T:VDDA M14a T:o15a T:o15 M14 T:o15 M16 T:n5 T:VDDA M16a T:n5a M19 T:s19",
    "T:VDDA MK1 T:VDDA",
]
RIGHT = [
    "R19/0-5 R18/0-1 R3/0 R4/0 R4/1 R3/1 R18/2-3 R19/6-11",
    "caps C3 C14",
    "caps CC",
    "caps C4",
]

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
drawing = Drawing("opamp")
box, square, pcell, place, shapes = drawing.box, drawing.square, drawing.pcell, drawing.place, drawing.shapes


def um(value):
    return f"{value:g}u"


def segments(token):
    """R19/0-5 names segments 0 to 5 of R19: (W, L, bottom net, top net) each."""
    name, picked = token.split("/")
    w, l, count, first, last = RESISTORS[name]
    nets = [first] + [f"{name}_{k}" for k in range(1, count)] + [last]
    low, _, high = picked.partition("-")
    for k in range(int(low), int(high or low) + 1):
        yield (w, l) + ((nets[k], nets[k + 1]) if k % 2 == 0 else (nets[k + 1], nets[k]))


# ----------------------------------------------------------------------------
# Elements: geometry and pins
# ----------------------------------------------------------------------------
# A pin is (x, direction, net): a Metal1 end that a stub carries down into the
# row's lower channel (-1) or up into its upper one (+1).
class Element:
    def __init__(self, token, well_row, segment=None):
        self.name, mirror = token.lstrip("-"), token.startswith("-")
        self.well = None
        if segment:
            self.kind = "res"
            w, l, bottom, top_net = segment
            self.cell = pcell("rppd", w=um(w), l=um(l), b=0)
            self.width, self.height = w, l
            self.pins = [(w / 2, -1, bottom), (w / 2, 1, top_net)]
        elif self.name.startswith("T"):
            self.kind, net = "tie", (self.name[2:] if ":" in self.name else "VSS")
            self.well = net if well_row else None
            self.width, self.height = 0.6, 0
            self.pins = [(0.3, -1, net)]
        else:
            self.kind = "mos"
            cell, self.l, self.finger, strips, gates, *well = UNITS[self.name]
            strips, gates = strips.split(), gates.split()
            count = len(strips) - 1
            gates = gates * count if len(gates) == 1 else gates
            if len(gates) != count:
                raise ValueError(f"{self.name}: {count + 1} strips need {count} gates")
            if mirror:
                strips, gates = strips[::-1], gates[::-1]
            self.well = well[0] if well else None
            self.cell = pcell(cell, w=um(self.finger * count), l=um(self.l), ng=count)
            self.width = shapes(self.cell, "activ")[0].right
            self.height = self.finger if self.finger >= 1 else 2.1    # room for the strap
            found_strips, found_gates = shapes(self.cell, "m1"), shapes(self.cell, "poly")
            if (len(found_strips), len(found_gates)) != (len(strips), len(gates)):
                raise ValueError(f"{self.name}: the PCell drew {len(found_strips)} strips and {len(found_gates)} gates")
            self.tab = min(self.l, 1.0)
            self.pins = [(strip.center().x, -1, net) for strip, net in zip(found_strips, strips)]
            self.pins += [(gate.left + self.tab / 2, 1, net) for gate, net in zip(found_gates, gates)]
            if self.finger < 1:
                self.pins.append((sum(strap_span(self.width)) / 2, -1, self.well))
        self.nets = {(direction, net) for _, direction, net in self.pins}

    def draw(self, x, y, band):
        """Place with the lower left corner of Activ, or of the resistor body, at
        (x, y). Returns where each pin's stub starts."""
        if self.kind == "tie":
            return [drawing.tie(x, y, self.width, band, substrate=self.well is None)]
        place(self.cell, x, y)
        if self.kind == "res":
            return [y - 0.3, y + self.height + 0.3]
        starts = [y if direction < 0 else gate_contact(x + dx - self.tab / 2, self.tab, y + self.finger)
                  for dx, direction, _ in self.pins]
        if self.finger < 1:
            starts[-1] = strap(x, y, self.width)
        return starts


def gate_contact(x, width, y):
    """Poly tab above the finger with one contact, under the start of the stub."""
    box("poly", x, y, x + width, y + 0.53)
    square("cont", x + width / 2, y + 0.38, 0.16)
    return y + 0.25


def strap_span(length):
    return 2.0, length - 0.7


def strap(x, y, length):
    """n-well tie along a long, narrow PMOS.

    End ties alone would leave the middle of MK1 beyond 20 um of a tie (LU.a),
    so a strip runs above the device and its stub drops across the gate.
    """
    (x0, x1), y0 = (x + dx for dx in strap_span(length)), y + 1.5
    box("activ", x0, y0, x1, y0 + 0.6)
    count = int((x1 - x0 - 0.46) / 0.36) + 1
    for k in range(count):
        square("cont", x0 + 0.23 + k * 0.36, y0 + 0.3, 0.16)
    box("m1", x0 + 0.1, y0 + 0.17, x1 - 0.1, y0 + 0.43)
    return y0 + 0.43


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
def make_row(text):
    if text.startswith("caps"):
        names = text.split()[1:]
        return {"caps": names, "nets": {(0, net) for name in names for net in CAPS[name][1:]}}
    well_row = any(token.startswith("T:") for token in text.split())
    elements = []
    for token in text.split():
        if "/" in token and token.split("/")[0] in RESISTORS:
            elements += [Element(token, well_row, segment) for segment in segments(token)]
        else:
            elements.append(Element(token, well_row))
    x, places = 0.0, []
    for k, element in enumerate(elements):
        if k:
            x += WELL_GAP if element.well != elements[k - 1].well else GAP
        places.append(x)
        x += element.width
    return {"elements": elements, "places": places, "width": x, "wells": well_row,
            "band": max(element.height for element in elements),
            "nets": {pin for element in elements for pin in element.nets}}


left, right = [make_row(text) for text in LEFT], [make_row(text) for text in RIGHT]

# Nets met in more than one channel, ports and plates get a Metal3 spine, in
# the order below. The spines run side by side for 170 um, so node 4 and the
# level-shifter outputs sit between nets that follow VDDA: a few fF from node 4
# to a quiet net move the ramp by several mV/V of a VDDA edge at MHz, and
# coupling between the real and dummy paths costs phase margin.
SPINES = ("VSS o12 o12a s20 vg12 OUT s18 vc13 k14 INN s3 f3 NB f4 s4 INP NC "
          "st14 vc14 x3 n3 VDDA n4 x4 n5 PB n5a PC s19 tailc tail").split()
seen = [net for row in left + right for _, net in row["nets"]]
needed = {net for net in seen if seen.count(net) > 1 or net in PORTS}
if needed != set(SPINES):
    raise ValueError(f"spine order differs from the nets that need spines: {sorted(needed ^ set(SPINES))}")
spine_nets = SPINES
spine_left = max(row["width"] for row in left) + SPINE_GAP
spine_x = {net: spine_left + k * TRACK for k, net in enumerate(spine_nets)}
right_x = spine_left + (len(spine_nets) - 1) * TRACK + SPINE_GAP
spine_ys = {net: [] for net in spine_nets}


# Where all the nets of an order share a channel, their tracks run in that
# order. The folding nodes then take the same coupling from the VDDA-following
# drains, so that a VDDA edge injects equal charge into f3 and f4, and OUT runs
# between the two NMOS gate lines, away from VDDA and node 5, whose edges it
# would otherwise take straight into the ramp.
TRACK_ORDERS = (("n3", "f3", "f4", "n4"), ("VDDA", "n5", "vg12", "OUT", "vc13"))


def pack(spans):
    """Left-edge track assignment: {key: track index} for {key: (x0, x1)}."""
    ends, found = [], {}
    for key, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], str(item[0]))):
        track = next((k for k, end in enumerate(ends) if end + 1.0 < x0), len(ends))
        ends[track:track + 1] = [x1]
        found[key] = track
    for order in TRACK_ORDERS:
        keys = [key for net in order for key in found if key[1] == net]
        if len(keys) == len(order):
            for key, track in zip(keys, sorted(found[key] for key in keys)):
                found[key] = track
    for key, other in ((a, b) for a in found for b in found if a < b and found[a] == found[b]):
        if spans[key][0] <= spans[other][1] + 1.0 and spans[other][0] <= spans[key][1] + 1.0:
            raise ValueError(f"tracks of {key[1]} and {other[1]} overlap after reordering")
    return found


def draw_row(row, x0, y):
    """Lower channel, band and upper channel from y up; returns the next row's y."""
    band = row["band"]
    spans = {}
    for element, x in zip(row["elements"], row["places"]):
        for dx, direction, net in element.pins:
            x_pin = x0 + x + dx
            x_lo, x_hi = spans.get((direction, net), (x_pin, x_pin))
            spine = spine_x.get(net, x_pin)
            spans[direction, net] = (min(x_lo, x_pin, spine), max(x_hi, x_pin, spine))
    lower = pack({key: span for key, span in spans.items() if key[0] < 0})
    upper = pack({key: span for key, span in spans.items() if key[0] > 0})
    base = y + 0.5 + max(lower.values()) * TRACK + MARGIN
    tracks = {key: y + 0.5 + k * TRACK for key, k in lower.items()}
    tracks.update({key: base + band + MARGIN + k * TRACK for key, k in upper.items()})

    for element, x in zip(row["elements"], row["places"]):
        for (dx, direction, net), y_pin in zip(element.pins, element.draw(x0 + x, base, band)):
            x_pin, track = x0 + x + dx, tracks[direction, net]
            box("m1", x_pin - 0.13, y_pin, x_pin + 0.13, track + direction * 0.145)
            square("via1", x_pin, track, 0.19)
    for (direction, net), (x_lo, x_hi) in spans.items():
        track = tracks[direction, net]
        box("m2", x_lo - 0.3, track - 0.16, x_hi + 0.3, track + 0.16)
        if net in spine_x:
            square("via2", spine_x[net], track, 0.19)
            spine_ys[net].append(track)

    # Wells and thick oxide
    if row["wells"]:
        groups = []
        for element, x in zip(row["elements"], row["places"]):
            if groups and groups[-1][0] == element.well:
                groups[-1][2] = x0 + x + element.width
            else:
                groups.append([element.well, x0 + x, x0 + x + element.width])
        for _, x_lo, x_hi in groups:
            box("nwell", x_lo - 0.62, base - 0.62, x_hi + 0.62, base + band + 0.62)
    if row["elements"][0].kind != "res":
        box("tgo", x0 - 1.0, base - 1.0, x0 + row["width"] + 1.0, base + band + 1.0)

    return base + band + MARGIN + max(upper.values()) * TRACK + 0.5 + ROW_GAP


# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------
# Both plates reach their spines on Metal4 from the upper left corner, so caps
# side by side keep their lines clear of each other. The top plate drops
# through a TopMetal1 tab and a Metal5 island left of the bottom plate.
def draw_caps(row, x, y):
    cap_y = y + 0.6
    for name in row["caps"]:
        side, top_net, bottom_net = CAPS[name]
        cap_x = x + 9.0
        place(pcell("cmim", w=um(side), l=um(side)), cap_x, cap_y)

        y0 = cap_y + side - 9.0
        box("m5", cap_x - 4.6, y0, cap_x, y0 + 2.0)
        box("m4", cap_x - 4.6, y0, cap_x - 0.8, y0 + 2.0)
        for vx in (cap_x - 4.2, cap_x - 3.5, cap_x - 2.8, cap_x - 2.1, cap_x - 1.4):
            for vy in (y0 + 0.6, y0 + 1.4):
                square("via4", vx, vy, 0.19)

        y1 = cap_y + side - 4.0
        box("m5", cap_x - 9.0, y1, cap_x - 5.0, y1 + 3.0)
        box("m4", cap_x - 9.0, y1, cap_x - 5.0, y1 + 3.0)
        box("tm1", cap_x - 9.0, y1, cap_x + 2.0, y1 + 3.0)
        for vx in (cap_x - 8.37, cap_x - 7.53):
            for vy in (y1 + 0.93, y1 + 2.07):
                square("topvia1", vx, vy, 0.42)
        for vx in (cap_x - 6.3, cap_x - 5.6):
            for vy in (y1 + 0.9, y1 + 1.5, y1 + 2.1):
                square("via4", vx, vy, 0.19)

        for net, line_y, end in ((bottom_net, y0 + 1.0, cap_x - 4.6), (top_net, y1 + 1.5, cap_x - 9.0)):
            box("m4", spine_x[net] - 0.3, line_y - 0.25, end, line_y + 0.25)
            square("via3", spine_x[net], line_y, 0.19)
            spine_ys[net].append(line_y)
        x = cap_x + side + 3.0
    return cap_y + max(CAPS[name][0] for name in row["caps"]) + 0.6 + ROW_GAP + 2.0


# ----------------------------------------------------------------------------
# Both columns, spines and labels
# ----------------------------------------------------------------------------
y = 0.0
for row in left:
    y = draw_row(row, spine_left - SPINE_GAP - row["width"], y)
y = 0.0
for row in right:
    y = draw_caps(row, right_x, y) if "caps" in row else draw_row(row, right_x, y)

for net, ys in spine_ys.items():
    x = spine_x[net]
    box("m3", x - 0.16, min(ys) - 0.3, x + 0.16, max(ys) + 0.3)
    if net in PORTS:
        box("m3pin", x - 0.16, max(ys) - 0.3, x + 0.16, max(ys) + 0.3)
    if net in PORTS or net in PROBED:
        drawing.label(net, "m3", x, max(ys))

# doc/opamp_layout.png is a copy of the picture made here
drawing.save(GDS, PNG)
