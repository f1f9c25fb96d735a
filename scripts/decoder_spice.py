#!/usr/bin/env python3
"""Turn the decoder's gate-level Verilog into a SPICE subcircuit of kit cells."""

import argparse
import os
import re
import sys

SUBCKT = "dewpa_decoder"
PINS = [
    "vdd", "vss",
    "gain_code3", "gain_code2", "gain_code1", "gain_code0",
    "gain_load", "rst_n",
    "rs_sel1", "rs_sel0", "sh_en2", "sh_en1", "sh_en0",
]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd")
KIT_SPICE = os.path.join(KIT, "spice", "sky130_fd_sc_hd.spice")
KIT_LIBERTY = os.path.join(KIT, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+ | \d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=])
  | (?P<space>\s+)
  | (?P<other>.)
""", re.VERBOSE)


class MapError(Exception):
    pass


# kit data

def read_cell_pins(path):
    pins = {}
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise MapError(f"no .subckt found in {path}")
    return pins


def read_output_pins(path):
    outputs = {}
    cell = None
    pin = None
    cell_line = re.compile(r'^\s*cell\s*\(\s*"?([^")]+)"?\s*\)')
    pin_line = re.compile(r'^\s*pin\s*\(\s*"?([^")]+)"?\s*\)')
    direction_line = re.compile(r'^\s*direction\s*:\s*"?(\w+)"?')
    with open(path) as liberty:
        for line in liberty:
            match = cell_line.match(line)
            if match:
                cell = match.group(1)
                outputs.setdefault(cell, set())
                continue
            match = pin_line.match(line)
            if match:
                pin = match.group(1)
                continue
            match = direction_line.match(line)
            if match and cell and pin and match.group(1) == "output":
                outputs[cell].add(pin)
    return outputs


# Verilog reading

def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "space":
            continue
        if kind == "other":
            raise MapError(f"unexpected character {match.group()!r} in the netlist")
        value = match.group()
        if kind == "escaped":
            value = value[1:]
            kind = "name"
        tokens.append((kind, value))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position][1]
        return None

    def take(self, expected=None):
        if self.position >= len(self.tokens):
            raise MapError("netlist ends early")
        kind, value = self.tokens[self.position]
        if expected is not None and value != expected:
            raise MapError(f"expected {expected!r} but found {value!r}")
        self.position += 1
        return value

    def take_name(self):
        if self.position >= len(self.tokens):
            raise MapError("netlist ends early")
        kind, value = self.tokens[self.position]
        if kind != "name":
            raise MapError(f"expected a name but found {value!r}")
        self.position += 1
        return value

    def until(self, end):
        items = []
        while self.peek() != end:
            items.append(self.take())
        self.take(end)
        return items


def constant_bits(literal):
    if "'" not in literal:
        raise MapError(f"unsized number {literal!r} in the netlist")
    width, body = literal.split("'")
    body = body.lstrip("sS")
    base = {"b": 2, "h": 16, "o": 8, "d": 10}[body[0].lower()]
    digits = body[1:].replace("_", "")
    if re.search(r"[xXzZ]", digits):
        raise MapError(f"undefined constant {literal!r} in the netlist")
    value = int(digits, base)
    width = int(width) if width else 32
    return [f"1'b{(value >> bit) & 1}" for bit in reversed(range(width))]


class Module:
    def __init__(self):
        self.name = None
        self.port_order = []
        self.ranges = {}
        self.directions = {}
        self.instances = []
        self.assigns = []

    def bits(self, name):
        if name not in self.ranges:
            raise MapError(f"net {name!r} is used but never declared")
        bounds = self.ranges[name]
        if bounds is None:
            return [name]
        high, low = bounds
        step = -1 if high >= low else 1
        return [f"{name}[{index}]" for index in range(high, low + step, step)]

    def expression(self, parser):
        if parser.peek() == "{":
            parser.take("{")
            bits = []
            while True:
                bits += self.expression(parser)
                if parser.peek() == ",":
                    parser.take(",")
                    continue
                parser.take("}")
                return bits
        token_kind = parser.tokens[parser.position][0]
        if token_kind == "number":
            return constant_bits(parser.take())
        name = parser.take_name()
        if parser.peek() == "[":
            parser.take("[")
            high = int(parser.take())
            low = high
            if parser.peek() == ":":
                parser.take(":")
                low = int(parser.take())
            parser.take("]")
            available = self.bits(name)
            step = -1 if high >= low else 1
            selected = [f"{name}[{index}]" for index in range(high, low + step, step)]
            for bit in selected:
                if bit not in available:
                    raise MapError(f"bit {bit} is outside the declared range of {name}")
            return selected
        return self.bits(name)


def parse_verilog(text):
    parser = Parser(tokenize(text))
    modules = []
    while parser.peek() is not None:
        word = parser.take()
        if word != "module":
            raise MapError(f"expected 'module' but found {word!r}")
        module = Module()
        module.name = parser.take_name()
        parser.take("(")
        while parser.peek() != ")":
            module.port_order.append(parser.take_name())
            if parser.peek() == ",":
                parser.take(",")
        parser.take(")")
        parser.take(";")
        while True:
            word = parser.take()
            if word == "endmodule":
                break
            if word in ("input", "output", "inout", "wire"):
                bounds = None
                if parser.peek() == "[":
                    parser.take("[")
                    high = int(parser.take())
                    parser.take(":")
                    low = int(parser.take())
                    parser.take("]")
                    bounds = (high, low)
                while True:
                    name = parser.take_name()
                    if module.ranges.get(name, bounds) != bounds:
                        raise MapError(f"{name} is declared with two different ranges")
                    module.ranges[name] = bounds
                    if word != "wire":
                        module.directions[name] = word
                    if parser.peek() == ",":
                        parser.take(",")
                        continue
                    parser.take(";")
                    break
            elif word == "assign":
                left = module.expression(parser)
                parser.take("=")
                right = module.expression(parser)
                parser.take(";")
                if len(left) != len(right):
                    raise MapError(f"assign of {len(right)} bits to {len(left)} bits cannot be resolved")
                module.assigns += list(zip(left, right))
            else:
                cell = word
                instance = parser.take_name()
                parser.take("(")
                connections = {}
                while parser.peek() != ")":
                    parser.take(".")
                    pin = parser.take_name()
                    parser.take("(")
                    if parser.peek() == ")":
                        bits = []
                    else:
                        bits = module.expression(parser)
                    parser.take(")")
                    if len(bits) > 1:
                        raise MapError(f"{instance}.{pin} of {cell} is wider than one bit")
                    if pin in connections:
                        raise MapError(f"{instance}.{pin} of {cell} is connected twice")
                    connections[pin] = bits[0] if bits else None
                    if parser.peek() == ",":
                        parser.take(",")
                parser.take(")")
                parser.take(";")
                module.instances.append((cell, instance, connections))
        modules.append(module)
    return modules


# net naming

def pin_name(bit):
    match = re.fullmatch(r"(\w+)\[(\d+)\]", bit)
    return f"{match.group(1)}{match.group(2)}" if match else bit


def spice_name(bit):
    name = re.sub(r"[^A-Za-z0-9_]", "_", bit).strip("_") or "net"
    return name if name[0].isalpha() else "n" + name


def resolve(module):
    port_bits = []
    directions = {}
    for port in module.port_order:
        if port not in module.directions:
            raise MapError(f"port {port} has no direction")
        for bit in module.bits(port):
            port_bits.append(bit)
            directions[bit] = module.directions[port]

    # assigns become shared nets
    parent = {}

    def root(bit):
        while parent.get(bit, bit) != bit:
            bit = parent[bit]
        return bit

    for left, right in module.assigns:
        if left.startswith("1'b") or right.startswith("1'b"):
            raise MapError(f"assign {left} = {right} ties a net to a constant; "
                           "synthesis must drive constants from the conb tie cell")
        a, b = root(left), root(right)
        if a == b:
            continue
        if a in port_bits and b in port_bits:
            raise MapError(f"assign joins ports {a} and {b}, which a subcircuit cannot short")
        if b in port_bits:
            a, b = b, a
        parent[b] = a

    names = {}
    used = {}
    for bit in port_bits:
        names[bit] = pin_name(bit)
        used[names[bit].lower()] = bit
    for supply in ("vdd", "vss"):
        if supply in used:
            raise MapError(f"port {used[supply]} clashes with the supply {supply}")
        used[supply] = supply

    def net(bit):
        bit = root(bit)
        if bit.startswith("1'b"):
            raise MapError(f"constant {bit} on a cell pin; synthesis must tie it with the conb cell")
        if bit not in names:
            name = spice_name(bit)
            if name.lower() in used:
                raise MapError(f"nets {used[name.lower()]} and {bit} both become {name}")
            names[bit] = name
            used[name.lower()] = bit
        return names[bit]

    return port_bits, directions, names, net


def write_spice(module, cell_pins, output_pins, source):
    port_bits, directions, names, net = resolve(module)

    signal_pins = [names[bit] for bit in port_bits]
    expected = [pin for pin in PINS if pin not in ("vdd", "vss")]
    if sorted(signal_pins) != sorted(expected):
        missing = sorted(set(expected) - set(signal_pins))
        extra = sorted(set(signal_pins) - set(expected))
        raise MapError(f"module ports do not match the subcircuit: missing {missing}, extra {extra}")

    lines = [
        f"* generated by scripts/decoder_spice.py from {source}; do not edit",
        f".subckt {SUBCKT} " + " ".join(PINS),
    ]
    instance_names = set()
    driven = set()
    for cell, instance, connections in module.instances:
        if cell not in cell_pins:
            raise MapError(f"cell {cell} (instance {instance}) is not in {KIT_SPICE}")
        pins = cell_pins[cell]
        for pin in connections:
            if pin not in pins:
                raise MapError(f"{instance} connects pin {pin}, which {cell} does not have")
            if pin in SUPPLIES:
                raise MapError(f"{instance} connects supply pin {pin} in the netlist")
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif connections.get(pin) is not None:
                node = net(connections[pin])
                if pin in output_pins.get(cell, set()):
                    driven.add(node)
                nodes.append(node)
            elif pin in output_pins.get(cell, set()):
                # an unused output (the spare side of a tie cell) gets a net of its own
                nodes.append(net(f"{instance}_{pin}_open"))
            else:
                raise MapError(f"input pin {pin} of {instance} ({cell}) is not connected")
        name = "x" + spice_name(instance)
        if name.lower() in instance_names:
            raise MapError(f"instances collide as {name}")
        instance_names.add(name.lower())
        lines.append(f"{name} " + " ".join(nodes) + f" {cell}")

    for bit in port_bits:
        if directions[bit] == "output" and names[bit] not in driven:
            raise MapError(f"output {names[bit]} is driven by no cell")
    lines.append(f".ends {SUBCKT}")
    return "\n".join(lines) + "\n"


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("netlist", help="gate-level Verilog from Yosys")
    arguments.add_argument("output", help="SPICE subcircuit to write")
    options = arguments.parse_args()

    try:
        for path in (options.netlist, KIT_SPICE, KIT_LIBERTY):
            if not os.path.isfile(path):
                raise MapError(f"{path} does not exist")
        modules = [module for module in parse_verilog(open(options.netlist).read())
                   if module.name == SUBCKT]
        if len(modules) != 1:
            raise MapError(f"expected one module {SUBCKT} in {options.netlist}, found {len(modules)}")
        text = write_spice(modules[0], read_cell_pins(KIT_SPICE), read_output_pins(KIT_LIBERTY),
                           options.netlist)
    except (MapError, IndexError, KeyError, ValueError) as error:
        print(f"decoder_spice: {options.netlist}: {error}", file=sys.stderr)
        return 1

    os.makedirs(os.path.dirname(options.output) or ".", exist_ok=True)
    with open(options.output, "w") as output:
        output.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
