#!/usr/bin/env python3
"""Turn a flat gate-level Verilog netlist into a SPICE subcircuit of kit cells, with its wiring capacitance."""

import argparse
import re
import sys
from pathlib import Path

POWER_PINS = {"VGND": "vssd", "VNB": "vssd", "VPB": "vddd", "VPWR": "vddd"}
RAILS = ("vddd", "vssd")

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBhHdD][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;:.=])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


# kit cells

def read_cells(path):
    """Pin order and input pins of every .subckt in a kit SPICE file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read cell netlist {path}: {error.strerror}") from None

    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    name = None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1]
            pins = [field for field in fields[2:] if "=" not in field]
            cells[name] = {"pins": pins, "driven": set()}
        elif keyword == ".ends":
            name = None
        elif name and keyword[0] in "xrcd":
            # every terminal but a gate counts as driven, so a pin seen only at gates is an input
            *nodes, model = [field for field in fields[1:] if "=" not in field]
            if "fet" in model and len(nodes) == 4:
                del nodes[1]
            cells[name]["driven"].update(nodes)
    if not cells:
        raise NetlistError(f"{path} holds no .subckt")
    for cell in cells.values():
        cell["inputs"] = {pin for pin in cell["pins"]
                          if pin not in cell["driven"] and pin not in POWER_PINS}
    return cells


# verilog netlist

def tokens(text, path):
    text = re.sub(r"/\*.*?\*/", lambda match: re.sub(r"[^\n]", " ", match.group()), text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", lambda match: re.sub(r"[^\n]", " ", match.group()), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"{path}:{line}: unparsed text {text[position:position + 30]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "space":
            line += value.count("\n")
        elif kind == "escaped":
            yield ("name", value[1:], line)
        else:
            yield (kind, value, line)
        position = match.end()


def statements(text, path):
    current = []
    for token in tokens(text, path):
        if token[0] == "name" and token[1] in ("endmodule",) and not current:
            yield [token]
            continue
        current.append(token)
        if token[1] == ";" and token[0] == "symbol":
            yield current
            current = []
    if current:
        raise NetlistError(f"{path}:{current[0][2]}: statement without its closing ';'")


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []


class Parser:
    def __init__(self, statement, path):
        self.items = statement
        self.index = 0
        self.path = path
        self.line = statement[0][2]

    def fail(self, what):
        text = " ".join(item[1] for item in self.items)
        raise NetlistError(f"{self.path}:{self.line}: {what} in unparsed statement: {text[:120]}")

    def peek(self):
        return self.items[self.index][1] if self.index < len(self.items) else None

    def take(self, expected=None, kind=None):
        if self.index >= len(self.items):
            self.fail("unexpected end")
        item = self.items[self.index]
        if expected is not None and item[1] != expected:
            self.fail(f"expected {expected!r}, found {item[1]!r}")
        if kind is not None and item[0] != kind:
            self.fail(f"expected a {kind}, found {item[1]!r}")
        self.index += 1
        return item[1]

    def done(self):
        if self.index != len(self.items):
            self.fail(f"unexpected {self.peek()!r}")

    def integer(self):
        value = self.take(kind="number")
        if not value.isdigit():
            self.fail(f"expected an index, found {value!r}")
        return int(value)

    def expression(self):
        """One operand: name, name[i], name[m:l], a constant or a concatenation."""
        if self.peek() == "{":
            self.take("{")
            parts = [self.expression()]
            while self.peek() == ",":
                self.take(",")
                parts.append(self.expression())
            self.take("}")
            return ("concat", parts)
        item = self.items[self.index] if self.index < len(self.items) else None
        if item and item[0] == "number":
            self.index += 1
            return ("const", item[1])
        name = self.take(kind="name")
        if self.peek() == "[":
            self.take("[")
            high = self.integer()
            low = high
            if self.peek() == ":":
                self.take(":")
                low = self.integer()
            self.take("]")
            return ("slice", name, high, low)
        return ("name", name)


def constant_bits(text, parser):
    match = re.fullmatch(r"(\d*)'[sS]?([bBhHdD])([0-9a-fA-FxXzZ_]+)", text)
    if not match:
        if text.isdigit():
            return [int(bit) for bit in format(int(text), "032b")]
        parser.fail(f"bad constant {text!r}")
    width = int(match.group(1) or 32)
    base = {"b": 2, "h": 16, "d": 10}[match.group(2).lower()]
    digits = match.group(3).replace("_", "")
    if re.search(r"[xXzZ]", digits):
        parser.fail(f"undefined constant {text!r}")
    value = int(digits, base)
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def parse_module(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None

    modules = []
    module = None
    for statement in statements(text, path):
        parser = Parser(statement, path)
        head = parser.peek()
        if head == "module":
            if module:
                parser.fail("module inside a module")
            parser.take("module")
            module = Module(parser.take(kind="name"))
            if parser.peek() == "(":
                parser.take("(")
                while parser.peek() != ")":
                    module.ports.append(parser.take(kind="name"))
                    if parser.peek() == ",":
                        parser.take(",")
                parser.take(")")
            parser.take(";")
            parser.done()
            modules.append(module)
        elif head == "endmodule":
            if not module:
                parser.fail("endmodule without module")
            module = None
        elif module is None:
            parser.fail("statement outside a module")
        elif head in ("input", "output", "inout", "wire"):
            parser.take(head)
            span = None
            if parser.peek() == "[":
                parser.take("[")
                high = parser.integer()
                parser.take(":")
                low = parser.integer()
                parser.take("]")
                span = (high, low)
            while True:
                name = parser.take(kind="name")
                module.ranges[name] = span
                if head != "wire":
                    module.directions[name] = head
                if parser.peek() != ",":
                    break
                parser.take(",")
            parser.take(";")
            parser.done()
        elif head == "assign":
            parser.take("assign")
            left = parser.expression()
            parser.take("=")
            right = parser.expression()
            parser.take(";")
            parser.done()
            module.assigns.append((left, right, parser))
        elif parser.items[0][0] == "name":
            cell = parser.take(kind="name")
            name = parser.take(kind="name")
            pins = {}
            parser.take("(")
            while parser.peek() != ")":
                parser.take(".")
                pin = parser.take(kind="name")
                parser.take("(")
                pins[pin] = None if parser.peek() == ")" else parser.expression()
                parser.take(")")
                if parser.peek() == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            parser.done()
            module.instances.append((cell, name, pins, parser))
        else:
            parser.fail("unknown statement")
    if module:
        raise NetlistError(f"{path}: module {module.name} has no endmodule")
    return modules


# parasitics

SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}
BUS_BIT = re.compile(r"(.*[^\\])\[(\d+)\]")


def spef_bit(name):
    """The netlist bit of a SPEF net name: an unescaped trailing [n] is a bus index."""
    match = BUS_BIT.fullmatch(name)
    if match:
        return (re.sub(r"\\(.)", r"\1", match.group(1)), int(match.group(2)))
    return (re.sub(r"\\(.)", r"\1", name), None)


def read_spef(path):
    """Total capacitance in farads of every net in a SPEF file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read parasitics {path}: {error.strerror}") from None

    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, flags=re.M)
    if not unit or unit.group(2).upper() not in SPEF_UNITS:
        raise NetlistError(f"{path}: no *C_UNIT in FF, PF, NF or UF")
    try:
        scale = float(unit.group(1)) * SPEF_UNITS[unit.group(2).upper()]
    except ValueError:
        raise NetlistError(f"{path}: bad *C_UNIT {unit.group(1)!r}") from None

    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, flags=re.M))
    totals = {}
    for net, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, flags=re.M):
        name = names.get(net, net) if net.startswith("*") else net
        if name.startswith("*"):
            raise NetlistError(f"{path}: net {net} is not in the name map")
        try:
            farads = float(value) * scale
        except ValueError:
            raise NetlistError(f"{path}: net {name} has a bad total capacitance {value!r}") from None
        if not farads >= 0:
            raise NetlistError(f"{path}: net {name} has a negative total capacitance")
        bit = spef_bit(name)
        if bit in totals:
            raise NetlistError(f"{path}: net {name} is given twice")
        totals[bit] = farads
    if not totals:
        raise NetlistError(f"{path} holds no *D_NET")
    return totals


# nets

class Nets:
    def __init__(self, module):
        self.module = module
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def indices(self, name, parser):
        if name not in self.module.ranges:
            parser.fail(f"undeclared net {name!r}")
        span = self.module.ranges[name]
        if span is None:
            return [None]
        high, low = span
        step = -1 if high >= low else 1
        return list(range(high, low + step, step))

    def bits(self, expression, parser):
        kind = expression[0]
        if kind == "concat":
            return [bit for part in expression[1] for bit in self.bits(part, parser)]
        if kind == "const":
            return [("const", value) for value in constant_bits(expression[1], parser)]
        if kind == "name":
            return [(expression[1], index) for index in self.indices(expression[1], parser)]
        _, name, high, low = expression
        declared = self.indices(name, parser)
        step = -1 if high >= low else 1
        wanted = list(range(high, low + step, step))
        if any(index not in declared for index in wanted):
            parser.fail(f"{name}[{high}:{low}] is outside its declaration")
        return [(name, index) for index in wanted]


def spice_name(name, index):
    text = name.lower() if index is None else f"{name.lower()}{index}"
    return re.sub(r"[^a-z0-9_]", "_", text)


def port_bits(module, nets):
    bits = []
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port {port} of {module.name} has no direction")
        dummy = Parser([("name", port, 0)], "")
        bits += [(port, index) for index in nets.indices(port, dummy)]
    return bits


def only_module(path, top):
    modules = parse_module(path)
    if top:
        modules = [module for module in modules if module.name == top]
        if not modules:
            raise NetlistError(f"{path} has no module {top}")
    if len(modules) != 1:
        raise NetlistError(f"{path} holds {len(modules)} modules, expected exactly one (flatten it)")
    return modules[0]


def convert(netlist, cells_path, top=None, subckt=None, ports_from=None, spef=None):
    cells = read_cells(cells_path)
    module = only_module(netlist, top)
    if ports_from:
        # OpenROAD writes ports in its own order, so the pins follow the RTL's netlist
        order = only_module(ports_from, top or module.name).ports
        if sorted(order) != sorted(module.ports):
            raise NetlistError(f"{netlist} and {ports_from} have different ports")
        module.ports = order
    nets = Nets(module)

    for left, right, parser in module.assigns:
        left_bits = nets.bits(left, parser)
        right_bits = nets.bits(right, parser)
        if len(left_bits) != len(right_bits):
            parser.fail(f"assign of {len(right_bits)} bits to {len(left_bits)}")
        for first, second in zip(left_bits, right_bits):
            nets.join(first, second)

    # name every class once, ports first
    names = {}
    taken = set(RAILS)
    ports = port_bits(module, nets)
    for bit in ports:
        root = nets.find(bit)
        name = spice_name(*bit)
        if root in names:
            raise NetlistError(f"ports {names[root]} and {name} are the same net; "
                               f"buffer them apart (yosys insbuf)")
        if name in taken:
            raise NetlistError(f"port name {name} clashes with another port or a rail")
        names[root] = name
        taken.add(name)
    for value, rail in ((0, "vssd"), (1, "vddd")):
        root = nets.find(("const", value))
        if root in names:
            raise NetlistError(f"port {names[root]} is tied to {rail}; map constants to cells (yosys hilomap)")
        names[root] = rail

    def net(bit):
        root = nets.find(bit)
        if root not in names:
            base = spice_name(*bit)
            if not base[0].isalpha():
                base = "n" + base
            name = base
            count = 1
            while name in taken:
                name = f"{base}_{count}"
                count += 1
            names[root] = name
            taken.add(name)
        return names[root]

    lines = []
    used = set()
    for cell, instance, pins, parser in module.instances:
        if cell not in cells:
            parser.fail(f"unknown cell {cell}, not in {cells_path}")
        kit = cells[cell]
        for pin in pins:
            if pin not in kit["pins"]:
                parser.fail(f"cell {cell} has no pin {pin}")
        nodes = []
        label = re.sub(r"[^a-z0-9_]", "_", instance.lower())
        for pin in kit["pins"]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            expression = pins.get(pin)
            if expression is None:
                if pin in kit["inputs"]:
                    parser.fail(f"input {pin} of {instance} ({cell}) is left open")
                nodes.append(net((f"nc_{label}_{pin}", None)))
                continue
            bits = nets.bits(expression, parser)
            if len(bits) != 1:
                parser.fail(f"pin {pin} of {instance} gets {len(bits)} bits")
            nodes.append(net(bits[0]))
        element = "x" + label
        while element in used:
            element += "_"
        used.add(element)
        lines.append(f"{element} {' '.join(nodes)} {cell}")

    # wiring, lumped to vssd with its coupling
    wiring = {}
    for bit, farads in (read_spef(spef).items() if spef else ()):
        name, index = bit
        label = name if index is None else f"{name}[{index}]"
        if name not in module.ranges or (index is None) != (module.ranges[name] is None):
            raise NetlistError(f"{spef}: net {label} is not in {netlist}")
        root = nets.find(bit)
        if root not in names:
            raise NetlistError(f"{spef}: net {label} reaches no cell or port")
        wiring[names[root]] = wiring.get(names[root], 0.0) + farads
    for name, farads in sorted(wiring.items()):
        if name in RAILS:
            raise NetlistError(f"{spef}: rail {name} has wiring parasitics, which a signal net must not share")
        lines.append(f"cw_{name} {name} vssd {farads:.4g}")

    header = [spice_name(*bit) for bit in ports] + list(RAILS)
    wrapped = []
    row = f".subckt {subckt or module.name + '_gl'}"
    for name in header:
        if len(row) + len(name) > 100:
            wrapped.append(row)
            row = "+"
        row += " " + name
    wrapped.append(row)

    return "\n".join(
        [f"* written by scripts/gl_spice.py from {netlist}, do not edit"]
        + wrapped + lines + [f".ends {subckt or module.name + '_gl'}", ""]), len(lines) - len(wiring)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat gate-level Verilog written by yosys write_verilog -noattr")
    parser.add_argument("cells", help="the kit's cell SPICE netlist")
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--top", help="module to convert, if the file holds several")
    parser.add_argument("--name", help="subcircuit name (default: MODULE_gl)")
    parser.add_argument("--ports-from", help="netlist of the same module whose port order the subcircuit takes")
    parser.add_argument("--spef", help="parasitics whose total net capacitance is added to each net")
    args = parser.parse_args(argv)

    try:
        text, count = convert(args.netlist, args.cells, args.top, args.name, args.ports_from, args.spef)
    except NetlistError as error:
        print(f"gl_spice.py: {error}", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"gl_spice.py: {count} cells written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
