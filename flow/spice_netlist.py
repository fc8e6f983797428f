#!/usr/bin/env python3
# ============================================================================
# spice_netlist.py  gate-level Verilog to a kit-cell SPICE subcircuit
# ============================================================================

import argparse
import os
import re
import sys

SUPPLY_PINS = ("VDD", "VSS")
OUTPUT_PINS = frozenset({"X", "Y", "Z", "Q", "Q_N", "GCLK", "L_HI", "L_LO"})
TIE_CELLS = {"sg13g2_tiehi": ("L_HI", 1), "sg13g2_tielo": ("L_LO", 0)}
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit cell pin order
# ----------------------------------------------------------------------------
def read_cells(text):
    """Return {cell name: [pins in subcircuit order]} from a SPICE library."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    for line in lines:
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise NetlistError("cell file: .subckt line without a name")
        pins = [word for word in words[2:] if "=" not in word]
        if words[1] in cells:
            raise NetlistError(f"cell file: {words[1]} is defined twice")
        cells[words[1]] = pins
    if not cells:
        raise NetlistError("cell file: no .subckt found")
    return cells


# ----------------------------------------------------------------------------
# Verilog tokens
# ----------------------------------------------------------------------------
TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=#])
""", re.VERBOSE | re.DOTALL)


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 20].split("\n")[0]
            raise NetlistError(f"line {line}: cannot read '{snippet}'")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            value = value[1:]
            kind = "name"
        if kind not in ("space", "comment"):
            tokens.append((kind, value, line))
        line += value.count("\n") if kind in ("space", "comment") else 0
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "", self.tokens[-1][2] if self.tokens else 0)

    def next(self):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError("unexpected end of the netlist")
        self.index += 1
        return token

    def expect(self, value):
        kind, text, line = self.next()
        if text != value:
            raise NetlistError(f"line {line}: expected '{value}', found '{text}'")

    def name(self):
        kind, text, line = self.next()
        if kind != "name":
            raise NetlistError(f"line {line}: expected a name, found '{text}'")
        return text

    def integer(self):
        kind, text, line = self.next()
        if kind != "number":
            raise NetlistError(f"line {line}: expected a number, found '{text}'")
        return int(text)

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "symbol":
            self.index += 1
            return True
        return False


# ----------------------------------------------------------------------------
# Module structure
# ----------------------------------------------------------------------------
class Module:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.directions = {}
        self.signals = {}
        self.assigns = []
        self.instances = []


def parse_range(parser):
    if not parser.accept("["):
        return None
    msb = parser.integer()
    parser.expect(":")
    lsb = parser.integer()
    parser.expect("]")
    return msb, lsb


def range_bits(bounds):
    if bounds is None:
        return [None]
    msb, lsb = bounds
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))


def parse_constant(text, line):
    match = re.fullmatch(r"(\d*)\s*'[sS]?([bBoOdDhH])\s*([0-9a-fA-F_]+)", text)
    if not match:
        raise NetlistError(f"line {line}: constant '{text}' is not a plain 0/1 value")
    width = int(match.group(1)) if match.group(1) else 32
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(2).lower()]
    value = int(match.group(3).replace("_", ""), base)
    if value >= 1 << width:
        raise NetlistError(f"line {line}: constant '{text}' overflows its width")
    return [("const", (value >> bit) & 1) for bit in range(width - 1, -1, -1)]


def parse_expression(parser, module):
    """Return the bits of an expression, most significant first."""
    kind, text, line = parser.next()
    if kind == "constant":
        return parse_constant(text, line)
    if kind == "symbol" and text == "{":
        bits = []
        while True:
            bits += parse_expression(parser, module)
            if parser.accept("}"):
                return bits
            parser.expect(",")
    if kind != "name":
        raise NetlistError(f"line {line}: expected a signal, found '{text}'")
    if text not in module.signals:
        raise NetlistError(f"line {line}: signal '{text}' is not declared")
    declared = module.signals[text]
    if not parser.accept("["):
        return [("net", text, bit) for bit in declared]
    first = parser.integer()
    last = first
    if parser.accept(":"):
        last = parser.integer()
    parser.expect("]")
    selected = range_bits((first, last))
    for bit in selected:
        if bit not in declared:
            raise NetlistError(f"line {line}: '{text}[{bit}]' is outside its declaration")
    return [("net", text, bit) for bit in selected]


def parse_module(parser):
    name = parser.name()
    ports = []
    if parser.accept("("):
        if not parser.accept(")"):
            while True:
                kind, text, line = parser.peek()
                if text in ("input", "output", "inout", "wire"):
                    raise NetlistError(f"line {line}: ANSI port declarations are not supported")
                ports.append(parser.name())
                if parser.accept(")"):
                    break
                parser.expect(",")
    parser.expect(";")
    module = Module(name, ports)

    while True:
        kind, text, line = parser.next()
        if text == "endmodule":
            break
        if kind != "name":
            raise NetlistError(f"line {line}: unexpected '{text}'")

        if text in ("input", "output", "wire"):
            if parser.peek()[1] == "wire":
                parser.next()
            bounds = parse_range(parser)
            while True:
                signal = parser.name()
                bits = range_bits(bounds)
                if signal in module.signals and module.signals[signal] != bits:
                    raise NetlistError(f"line {line}: '{signal}' declared with two widths")
                module.signals[signal] = bits
                if text != "wire":
                    module.directions[signal] = text
                if parser.accept(";"):
                    break
                parser.expect(",")

        elif text == "assign":
            target = parse_expression(parser, module)
            parser.expect("=")
            source = parse_expression(parser, module)
            parser.expect(";")
            if len(target) != len(source):
                raise NetlistError(f"line {line}: assign of {len(source)} bits to {len(target)}")
            if any(bit[0] == "const" for bit in target):
                raise NetlistError(f"line {line}: assign to a constant")
            module.assigns += list(zip(target, source))

        elif text in ("inout", "reg", "always", "initial", "parameter",
                      "localparam", "generate", "function", "task", "supply0",
                      "supply1", "tri", "defparam"):
            raise NetlistError(f"line {line}: '{text}' is not part of a gate netlist")

        else:
            cell = text
            if parser.peek()[1] == "#":
                raise NetlistError(f"line {line}: parameters on instance of {cell}")
            instance = parser.name()
            parser.expect("(")
            connections = {}
            if not parser.accept(")"):
                while True:
                    if parser.peek()[1] != ".":
                        raise NetlistError(f"line {line}: {instance} must connect pins by name")
                    parser.expect(".")
                    pin = parser.name()
                    parser.expect("(")
                    bits = [] if parser.accept(")") else None
                    if bits is None:
                        bits = parse_expression(parser, module)
                        parser.expect(")")
                    if pin in connections:
                        raise NetlistError(f"line {line}: {instance} connects {pin} twice")
                    connections[pin] = bits
                    if parser.accept(")"):
                        break
                    parser.expect(",")
            parser.expect(";")
            module.instances.append((cell, instance, connections, line))

    for port in ports:
        if port not in module.directions:
            raise NetlistError(f"module {name}: port '{port}' has no direction")
    return module


def parse_verilog(text):
    parser = Parser(tokenize(text))
    modules = {}
    while parser.peek()[0] != "end":
        kind, text, line = parser.next()
        if text != "module":
            raise NetlistError(f"line {line}: expected 'module', found '{text}'")
        module = parse_module(parser)
        modules[module.name] = module
    if not modules:
        raise NetlistError("no module in the netlist")
    return modules


# ----------------------------------------------------------------------------
# Nets and names
# ----------------------------------------------------------------------------
class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        root_first, root_second = self.find(first), self.find(second)
        if root_first != root_second:
            self.parent[root_second] = root_first


def bit_key(bit):
    if bit[0] == "const":
        return ("const", bit[1])
    return bit


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text.replace("[", "_").replace("]", ""))
    if not name or name[0].isdigit():
        name = "n" + name
    return name


def bit_name(signal, index):
    return spice_name(signal if index is None else f"{signal}_{index}")


def convert(verilog_text, cells, top=None):
    """Return the SPICE subcircuit text for module top of verilog_text."""
    modules = parse_verilog(verilog_text)
    if top is None:
        if len(modules) != 1:
            raise NetlistError("several modules in the netlist, name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"module '{top}' is not in the netlist")
    module = modules[top]

    nets = Nets()
    for target, source in module.assigns:
        nets.join(bit_key(target), bit_key(source))

    # cells and their pins
    placed = []
    for cell, instance, connections, line in module.instances:
        if cell in modules:
            raise NetlistError(f"line {line}: {instance} is a module of the netlist, flatten it first")
        if cell not in cells:
            raise NetlistError(f"line {line}: cell {cell} ({instance}) is not in the kit cell file")
        pins = cells[cell]
        for pin, bits in connections.items():
            if pin not in pins:
                raise NetlistError(f"line {line}: {cell} has no pin {pin} ({instance})")
            if pin in SUPPLY_PINS:
                raise NetlistError(f"line {line}: {instance} connects supply pin {pin}")
            if len(bits) > 1:
                raise NetlistError(f"line {line}: {instance}.{pin} gets {len(bits)} bits")
        for pin in pins:
            if pin in SUPPLY_PINS:
                continue
            if not connections.get(pin) and pin not in OUTPUT_PINS:
                raise NetlistError(f"line {line}: input {pin} of {instance} is unconnected")
        if cell in TIE_CELLS:
            pin, level = TIE_CELLS[cell]
            if connections.get(pin):
                nets.join(("const", level), bit_key(connections[pin][0]))
            continue
        placed.append((cell, instance, connections, line))

    # port nets keep their names
    port_names = []
    names = {}
    # ngspice reads 0 and gnd as ground
    taken = {name.lower() for name in SUPPLY_PINS} | {"0", "gnd"}
    for port in module.ports:
        for index in module.signals[port]:
            key = ("net", port, index)
            name = bit_name(port, index)
            if name.lower() in taken:
                raise NetlistError(f"port name {name} is used twice")
            taken.add(name.lower())
            root = nets.find(key)
            if root in names:
                raise NetlistError(f"ports {names[root]} and {name} are the same net")
            names[root] = name
            port_names.append(name)

    for level, supply in ((1, "VDD"), (0, "VSS")):
        root = nets.find(("const", level))
        if root in names:
            raise NetlistError(f"port {names[root]} is tied to {supply}")
        names[root] = supply

    def unique(base):
        name = base
        suffix = 1
        while name.lower() in taken:
            suffix += 1
            name = f"{base}_{suffix}"
        taken.add(name.lower())
        return name

    def net_of(bits, instance, pin):
        if not bits:
            return unique(spice_name(f"nc_{instance}_{pin}"))
        root = nets.find(bit_key(bits[0]))
        if root not in names:
            if root[0] == "const":
                names[root] = "VDD" if root[1] else "VSS"
            else:
                names[root] = unique(bit_name(root[1], root[2]))
        return names[root]

    # one X line per cell
    lines = []
    instance_names = set()
    for cell, instance, connections, line in placed:
        label = "X" + spice_name(instance)
        if label.lower() in instance_names:
            raise NetlistError(f"line {line}: instance name {label} is used twice")
        instance_names.add(label.lower())
        nodes = []
        for pin in cells[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(pin)
            else:
                nodes.append(net_of(connections.get(pin), instance, pin))
        lines.append(" ".join([label] + nodes + [cell]))

    if not lines:
        raise NetlistError(f"module {top} has no cells")

    header = [
        f"* {top}: {len(lines)} kit cells, written by spice_netlist.py",
        f".subckt {top} " + " ".join(port_names + list(SUPPLY_PINS)),
    ]
    return "\n".join(header + lines + [f".ends {top}", ""])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    arguments = argparse.ArgumentParser(description="Write a synthesised Verilog netlist as a SPICE subcircuit of kit cells")
    arguments.add_argument("netlist", help="synthesised Verilog")
    arguments.add_argument("output", help="SPICE subcircuit to write")
    arguments.add_argument("--cells", help="kit cell SPICE file (default: from $PDK_ROOT)")
    arguments.add_argument("--top", help="top module (default: the only one)")
    options = arguments.parse_args(argv)

    try:
        if options.cells is None:
            if not os.environ.get("PDK_ROOT"):
                raise NetlistError("PDK_ROOT is not set and no --cells file was given")
            options.cells = os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)
        with open(options.netlist, encoding="utf-8") as handle:
            verilog_text = handle.read()
        with open(options.cells, encoding="utf-8", errors="replace") as handle:
            cells = read_cells(handle.read())
        text = convert(verilog_text, cells, options.top)
    except (OSError, NetlistError) as error:
        print(f"spice_netlist.py: error: {error}", file=sys.stderr)
        return 1

    with open(options.output, "w", encoding="utf-8") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
