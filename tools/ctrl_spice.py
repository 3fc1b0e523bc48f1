#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}
TIE_CELL = "sky130_fd_sc_hd__conb_1"
TIE_PIN = {1: "HI", 0: "LO"}

TOKEN = re.compile(r"""
    (?P<space>[ \t\r]+)
  | (?P<newline>\n)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<const>\d*\s*'[sS]?[bBhHdDoO]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*|\\\S+)
  | (?P<punct>[()\[\]{}:;,.=])
""", re.S | re.X)


class ConvertError(Exception):
    pass


class Token:
    def __init__(self, kind, text, line):
        self.kind, self.text, self.line = kind, text, line


def tokenize(text):
    tokens, pos, line = [], 0, 1
    while pos < len(text):
        match = TOKEN.match(text, pos)
        if not match:
            snippet = text[pos:pos + 20].split("\n")[0]
            raise ConvertError(f"line {line}: cannot read '{snippet}'")
        kind, value = match.lastgroup, match.group()
        if kind == "name" and value.startswith("\\"):
            value = value[1:]
        if kind not in ("space", "newline", "comment"):
            tokens.append(Token(kind, value, line))
        line += match.group().count("\n")
        pos = match.end()
    tokens.append(Token("end", "", line))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens, self.pos = tokens, 0

    def peek(self, offset=0):
        return self.tokens[min(self.pos + offset, len(self.tokens) - 1)]

    def fail(self, what):
        token = self.peek()
        found = token.text or "end of file"
        raise ConvertError(f"line {token.line}: expected {what}, found '{found}'")

    def take(self, text=None, kind=None):
        token = self.peek()
        if (text is not None and token.text != text) or (kind is not None and token.kind != kind):
            self.fail(f"'{text}'" if text is not None else kind)
        self.pos += 1
        return token

    def accept(self, text):
        if self.peek().text == text and self.peek().kind == "punct":
            self.pos += 1
            return True
        return False

    def number(self):
        return int(self.take(kind="number").text)

    def range(self):
        if not self.accept("["):
            return None
        msb = self.number()
        self.take(":")
        lsb = self.number()
        self.take("]")
        return msb, lsb

    def constant(self, token):
        match = re.fullmatch(r"(\d*)\s*'[sS]?([bBhHdDoO])\s*(\S+)", token.text)
        width, base, digits = match.groups()
        digits = digits.replace("_", "").lower()
        if re.search(r"[xz?]", digits):
            raise ConvertError(f"line {token.line}: undefined constant '{token.text}'")
        radix = {"b": 2, "o": 8, "d": 10, "h": 16}[base.lower()]
        try:
            value = int(digits, radix)
        except ValueError:
            raise ConvertError(f"line {token.line}: bad constant '{token.text}'") from None
        width = int(width) if width else 32
        return [("const", (value >> bit) & 1) for bit in reversed(range(width))]

    def expression(self, wires):
        """Bits of a signal expression, most significant first."""
        token = self.peek()
        if token.kind == "const":
            self.pos += 1
            return self.constant(token)
        if self.accept("{"):
            bits = self.expression(wires)
            while self.accept(","):
                bits += self.expression(wires)
            self.take("}")
            return bits
        name = self.take(kind="name")
        if name.text not in wires:
            raise ConvertError(f"line {name.line}: undeclared net '{name.text}'")
        msb, lsb = wires[name.text]
        if self.accept("["):
            high = low = self.number()
            if self.accept(":"):
                low = self.number()
            self.take("]")
            if msb is None or not all(min(msb, lsb) <= i <= max(msb, lsb) for i in (high, low)):
                raise ConvertError(f"line {name.line}: index out of range on '{name.text}'")
        elif msb is None:
            return [("net", name.text, None)]
        else:
            high, low = msb, lsb
        step = -1 if high >= low else 1
        return [("net", name.text, i) for i in range(high, low + step, step)]


def bit_indices(span):
    msb, lsb = span
    if msb is None:
        return [None]
    return list(range(min(msb, lsb), max(msb, lsb) + 1))


def parse_netlist(text):
    """Module name, ordered ports, wires, assigns and cells of a mapped netlist."""
    parser = Parser(tokenize(text))
    parser.take("module")
    module = parser.take(kind="name").text
    port_names = []
    parser.take("(")
    if not parser.accept(")"):
        port_names.append(parser.take(kind="name").text)
        while parser.accept(","):
            port_names.append(parser.take(kind="name").text)
        parser.take(")")
    parser.take(";")

    wires, directions, assigns, cells = {}, {}, [], []
    while True:
        token = parser.peek()
        if token.text == "endmodule" and token.kind == "name":
            parser.pos += 1
            break
        if token.kind != "name":
            parser.fail("a declaration, assign or cell")
        parser.pos += 1

        if token.text in ("input", "output", "inout", "wire"):
            span = parser.range() or (None, None)
            names = [parser.take(kind="name").text]
            while parser.accept(","):
                names.append(parser.take(kind="name").text)
            parser.take(";")
            for name in names:
                if name in wires and wires[name] != span:
                    raise ConvertError(f"line {token.line}: '{name}' declared twice with different widths")
                wires[name] = span
                if token.text != "wire":
                    directions[name] = token.text
            continue

        if token.text == "assign":
            left = parser.expression(wires)
            parser.take("=")
            right = parser.expression(wires)
            parser.take(";")
            if len(left) != len(right):
                raise ConvertError(f"line {token.line}: assign of {len(right)} bits to {len(left)}")
            assigns.append((token.line, left, right))
            continue

        cell_type = token.text
        instance = parser.take(kind="name").text
        pins = {}
        parser.take("(")
        if not parser.accept(")"):
            while True:
                parser.take(".")
                pin = parser.take(kind="name")
                parser.take("(")
                bits = [] if parser.peek().text == ")" else parser.expression(wires)
                parser.take(")")
                if pin.text in pins:
                    raise ConvertError(f"line {pin.line}: pin {pin.text} of {instance} connected twice")
                if len(bits) > 1:
                    raise ConvertError(f"line {pin.line}: pin {pin.text} of {instance} gets {len(bits)} bits")
                pins[pin.text] = bits[0] if bits else None
                if not parser.accept(","):
                    break
            parser.take(")")
        parser.take(";")
        cells.append((token.line, cell_type, instance, pins))

    if parser.peek().kind != "end":
        parser.fail("end of file after endmodule")
    for name in port_names:
        if name not in directions:
            raise ConvertError(f"port '{name}' has no direction")
    return module, port_names, wires, assigns, cells


def read_kit(path):
    """Port lists and verbatim text of every .subckt in the kit's cell netlist."""
    ports, bodies = {}, {}
    lines = Path(path).read_text().splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if not words or words[0].lower() != ".subckt":
            index += 1
            continue
        if len(words) < 2:
            raise ConvertError(f"{path}: line {index + 1}: .subckt without a name")
        start = index
        header = words[1:]
        while index + 1 < len(lines) and lines[index + 1].startswith("+"):
            index += 1
            header += lines[index][1:].split()
        while index < len(lines) and not lines[index].lower().startswith(".ends"):
            index += 1
        if index == len(lines):
            raise ConvertError(f"{path}: .subckt {header[0]} has no .ends")
        name = header[0]
        ports[name] = [word for word in header[1:] if "=" not in word]
        bodies[name] = "\n".join(lines[start:index + 1])
        index += 1
    return ports, bodies


class Nets:
    """Union-find over net bits and constant drivers."""

    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def spice_name(text):
    name = re.sub(r"[^a-z0-9_]", "_", text.lower())
    return name if name and not name.isdigit() else "n" + name


def convert(netlist_text, kit_ports, kit_bodies, source):
    module, port_names, wires, assigns, cells = parse_netlist(netlist_text)
    nets = Nets()
    constants = 0

    def node(bit):
        nonlocal constants
        if bit[0] != "const":
            return bit
        constants += 1
        return ("const", bit[1], constants)

    for line, left, right in assigns:
        for target, value in zip(left, right):
            if target[0] == "const":
                raise ConvertError(f"line {line}: assign to a constant")
            nets.join(node(target), node(value))

    tied = {}
    for item in list(nets.parent):
        if item[0] == "const":
            root = nets.find(item)
            if tied.setdefault(root, item[1]) != item[1]:
                raise ConvertError("a net is tied to both 0 and 1")

    # ports name their nets
    subckt_ports, labels = [], {}
    for name in port_names:
        for index in bit_indices(wires[name]):
            label = spice_name(name if index is None else f"{name}{index}")
            if label in subckt_ports or label in ("vdd", "vss"):
                raise ConvertError(f"port name '{label}' is used twice")
            root = nets.find(("net", name, index))
            if root in labels:
                raise ConvertError(f"ports {labels[root]} and {label} are shorted")
            subckt_ports.append(label)
            labels[root] = label
    used = set(subckt_ports) | {"vdd", "vss", "0", "gnd"}

    def unique(base):
        name, count = base, 1
        while name in used:
            count += 1
            name = f"{base}_{count}"
        used.add(name)
        return name

    shared_ties = {}

    def tie_net(value):
        if value not in shared_ties:
            shared_ties[value] = unique("tie_hi" if value else "tie_lo")
        return shared_ties[value]

    def net_of(bit):
        if bit[0] == "const":
            return tie_net(bit[1])
        root = nets.find(bit)
        if root not in labels:
            if root in tied:
                labels[root] = tie_net(tied[root])
            else:
                _, name, index = bit
                labels[root] = unique(spice_name(name if index is None else f"{name}_{index}"))
        return labels[root]

    lines, cell_types = [], set()

    def instance_line(name, cell_type, connected):
        connections = []
        for pin in kit_ports[cell_type]:
            if pin in SUPPLIES:
                connections.append(SUPPLIES[pin])
            elif pin in connected:
                connections.append(connected[pin])
            else:
                connections.append(unique(f"nc_{name[1:]}_{pin.lower()}"))
        lines.append(" ".join([name] + connections + [cell_type]))
        cell_types.add(cell_type)

    for line, cell_type, instance, pins in cells:
        if cell_type not in kit_ports:
            raise ConvertError(f"line {line}: unknown cell '{cell_type}'")
        for pin in pins:
            if pin not in kit_ports[cell_type]:
                raise ConvertError(f"line {line}: cell {cell_type} has no pin '{pin}'")
            if pin in SUPPLIES:
                raise ConvertError(f"line {line}: supply pin {pin} of {instance} is connected in the netlist")
        connected = {pin: net_of(bit) for pin, bit in pins.items() if bit is not None}
        instance_line(unique("x" + spice_name(instance)), cell_type, connected)

    # a tie cell of its own for each constant port, one more shared by constant cell pins
    tied_ports = [(label, tied[root]) for root, label in labels.items()
                  if root in tied and label in subckt_ports]
    if (tied_ports or shared_ties) and TIE_CELL not in kit_ports:
        raise ConvertError(f"the kit has no {TIE_CELL} for constant nets")
    for label, value in tied_ports:
        instance_line(unique(f"xtie_{label}"), TIE_CELL, {TIE_PIN[value]: label})
    if shared_ties:
        connected = {TIE_PIN[value]: net for value, net in shared_ties.items()}
        instance_line(unique("xtie"), TIE_CELL, connected)

    out = [f"* {module} generated by tools/ctrl_spice.py from {source}, do not edit", ""]
    out.append(f".subckt {module} " + " ".join(subckt_ports + ["vdd", "vss"]))
    out += lines
    out += [f".ends {module}", ""]
    out.append("* kit cells copied from sky130_fd_sc_hd.spice")
    for cell_type in sorted(cell_types):
        out += [kit_bodies[cell_type], ""]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="Convert a mapped Yosys netlist to an ngspice subcircuit.")
    parser.add_argument("netlist", help="output of Yosys write_verilog -noattr -noexpr")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit", help="cell netlist of sky130_fd_sc_hd, default from PDK_ROOT")
    args = parser.parse_args()
    try:
        if args.kit:
            kit = Path(args.kit)
        elif os.environ.get("PDK_ROOT"):
            kit = Path(os.environ["PDK_ROOT"]) / KIT_SPICE
        else:
            raise ConvertError("PDK_ROOT is not set and no --kit was given")
        for path in (Path(args.netlist), kit):
            if not path.is_file():
                raise ConvertError(f"{path}: no such file")
        kit_ports, kit_bodies = read_kit(kit)
        text = convert(Path(args.netlist).read_text(), kit_ports, kit_bodies, Path(args.netlist).name)
    except (ConvertError, OSError, UnicodeDecodeError) as error:
        sys.exit(f"ctrl_spice: {error}")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
