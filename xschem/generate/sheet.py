# ============================================================================
# sheet.py  types out xschem leaf schematics as text
# ============================================================================

from pathlib import Path

PIN_OFFSETS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
    "cmim": {"c0": (0, -30), "c1": (0, 30)},
    "cpara": {"c0": (0, -30), "c1": (0, 30)},
}
SYMBOLS = {
    "nmos": "sg13g2_pr/sg13_hv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_hv_pmos.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "cmim": "sg13g2_pr/cap_cmim.sym",
    "cpara": "sg13g2_pr/cap_cpara.sym",
}
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
HEADER = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


def microns(value):
    """A size in um as xschem writes it: 4 -> 4u, "0.45u" stays."""
    return value if isinstance(value, str) else f"{value:g}u"


def side_for(picofarads):
    """Side in um of a square cap_cmim of the given value, at 1.5 fF/um2."""
    return round((picofarads * 1e3 / 1.5) ** 0.5, 2)


class Sheet:
    """Devices are placed in a grid of columns and rows, and joined by net labels on their pins."""

    def __init__(self, name, description, x0=-500, y0=-1000, dx=620, dy=190):
        self.lines = list(HEADER)
        self.x0, self.y0, self.dx, self.dy = x0, y0, dx, dy
        self.labels = 0
        rule = "=" * 60
        self.lines.append(f"T {{{rule}\n{name}  {description}\n(typed out by xschem/generate/{Path(name).stem}.py)\n{rule}}}"
                          f" {x0 - 500} {y0 - 400} 0 0 0.4 0.4 {{}}")

    def at(self, column, row):
        return self.x0 + column * self.dx, self.y0 + row * self.dy

    def ports(self, ports):
        for index, (net, direction) in enumerate(ports):
            self.lines.append(f"C {{{PIN_SYMBOLS[direction]}}} {self.x0 - 440} {self.y0 - 100 + 40 * index} 0 0 "
                              f"{{name=p{index + 1} lab={net}}}")

    def title(self, text, column):
        x, y = self.at(column, 0)
        self.lines.append(f"T {{{text}\n{'-' * 40}}} {x - 60} {y - 150} 0 0 0.3 0.3 {{}}")

    def text(self, text, column, row):
        x, y = self.at(column, row)
        self.lines.append(f"T {{{text}}} {x - 30} {y} 0 0 0.2 0.2 {{}}")

    def device(self, kind, name, column, row, pins, size, note=None, shift=0):
        x, y = self.at(column, row)
        x += shift
        if kind in ("nmos", "pmos"):
            attributes = (f"name={name} l={microns(size['l'])} w={microns(size['w'])} ng={size.get('ng', 1)} m=1 "
                          f"model=sg13_hv_{kind} spiceprefix=X")
        elif kind == "rppd":
            attributes = (f"name={name} w={microns(size['w'])} l={microns(size['l'])} model=rppd body=VSS "
                          f"spiceprefix=X b={size.get('b', 0)} m=1")
        elif kind == "cmim":
            attributes = f"name={name} model=cap_cmim w={microns(size['w'])} l={microns(size['l'])} m=1 spiceprefix=X"
        else:
            attributes = f"name={name} model=cparasitic C={size['C']} spiceprefix=X"
        if set(pins) != set(PIN_OFFSETS[kind]):
            raise ValueError(f"{name}: a {kind} has the pins {', '.join(PIN_OFFSETS[kind])}")
        self.lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in pins.items():
            offset_x, offset_y = PIN_OFFSETS[kind][pin]
            self.labels += 1
            mirror = 1 if offset_x >= 0 else 0
            self.lines.append(f"C {{lab_pin.sym}} {x + offset_x} {y + offset_y} 0 {mirror} {{name=l{self.labels} lab={net}}}")
        if note:
            self.lines.append(f"T {{{note}}} {x - 30} {y + 42} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, column, row, drain, gate, source, body, w, l, ng=1, note=None):
        self.device(kind, name, column, row, {"D": drain, "G": gate, "S": source, "B": body}, {"w": w, "l": l, "ng": ng}, note)

    def write(self, path):
        Path(path).write_text("\n".join(self.lines) + "\n")
