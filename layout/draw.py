# ============================================================================
# draw.py  shared drawing helpers of the layout scripts
# ============================================================================
import os

import pya

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0),    "poly": (5, 0),     "cont": (6, 0),     "nsd": (7, 0),
    "psd": (14, 0),     "nwell": (31, 0),   "mim": (36, 0),     "tgo": (44, 0),
    "m1": (8, 0),       "via1": (19, 0),    "m2": (10, 0),      "via2": (29, 0),
    "m3": (30, 0),      "via3": (49, 0),    "m4": (50, 0),      "via4": (66, 0),
    "m5": (67, 0),      "topvia1": (125, 0), "tm1": (126, 0),   "topvia2": (133, 0),
    "tm2": (134, 0),
    "m1pin": (8, 2),    "m2pin": (10, 2),   "m3pin": (30, 2),   "m4pin": (50, 2),
    "m1label": (8, 25), "m2label": (10, 25), "m3label": (30, 25), "m4label": (50, 25),
}

CONTACT = 0.16
CONTACT_PITCH = 0.36


class Drawing:
    """One top cell of the kit's technology, with the layers above."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*pair) for layer, pair in LAYERS.items()}

    # ------------------------------------------------------------------------
    # Shapes and cells
    # ------------------------------------------------------------------------
    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def pcell(self, name, **params):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise RuntimeError(f"the kit's PCell {name} did not load; is KLAYOUT_PATH set?")
        return cell

    def place(self, cell, x, y, mirror=False):
        """Place a cell at (x, y), mirrored about the x axis when asked."""
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, mirror, pya.DVector(x, y))))

    def shapes(self, cell, layer):
        """Merged shapes of a layer in a cell, as boxes from left to right."""
        region = pya.Region(cell.begin_shapes_rec(self.index[layer])).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()),
                      key=lambda found: found.left)

    def label(self, net, layer, x, y, pin=None):
        """Text on a metal's label layer, and a pin box around (x, y) when pin gives its half size."""
        if pin:
            self.box(f"{layer}pin", x - pin, y - pin, x + pin, y + pin)
        self.top.shapes(self.index[f"{layer}label"]).insert(pya.DText(net, x, y))

    # ------------------------------------------------------------------------
    # Ties
    # ------------------------------------------------------------------------
    def contacts(self, x, y0, y1):
        """Column of contacts centred on x between y0 and y1. Returns the top of
        the Metal1 that covers them."""
        count = int((y1 - y0 - 0.3) / CONTACT_PITCH) + 1
        start = (y0 + y1) / 2 - (count - 1) * CONTACT_PITCH / 2
        for k in range(count):
            self.square("cont", x, start + k * CONTACT_PITCH, CONTACT)
        return start + (count - 1) * CONTACT_PITCH + 0.13

    def tie(self, x, y, width, height, substrate=True):
        """Activ tie with its lower left corner at (x, y): pSD for a substrate tie,
        none for an n-well tie, whose well the caller draws. Returns the top of
        the contacts' Metal1, as contacts() does."""
        self.box("activ", x, y, x + width, y + height)
        if substrate:
            self.box("psd", x - 0.1, y - 0.1, x + width + 0.1, y + height + 0.1)
        return self.contacts(x + width / 2, y, y + height)

    def ring(self, x0, y0, x1, y1, width=0.6, substrate=True):
        """Tie ring whose outer edge is the box given, with contacts and Metal1
        all round. An n-well ring needs the caller's well around it."""
        sides = ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                 (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width))
        for left, bottom, right, top in sides:
            self.box("activ", left, bottom, right, top)
            self.box("m1", left + 0.1, bottom + 0.1, right - 0.1, top - 0.1)
            if substrate:
                self.box("psd", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
        middle = width / 2
        for y in (y0 + middle, y1 - middle):
            count = int((x1 - x0 - 0.6) / CONTACT_PITCH) + 1
            start = (x0 + x1) / 2 - (count - 1) * CONTACT_PITCH / 2
            for k in range(count):
                self.square("cont", start + k * CONTACT_PITCH, y, CONTACT)
        for x in (x0 + middle, x1 - middle):
            self.contacts(x, y0 + width + 0.1, y1 - width - 0.1)

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------
    def save(self, gds, png, size=900):
        """Write the GDS, then a picture of it in the kit's layer colours."""
        os.makedirs(os.path.dirname(gds), exist_ok=True)
        self.layout.write(gds)
        view = pya.LayoutView()
        view.load_layout(gds, True)
        view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
        view.max_hier()
        view.zoom_fit()
        view.save_image(png, size, size)
