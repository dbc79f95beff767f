#!/usr/bin/env python3
import argparse
import os
import re
import sys

DEFAULT_CELLS = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"),
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
)
SUPPLY_PINS = ("VDD", "VSS")
BEHAVIOURAL_KEYWORDS = {
    "always", "always_comb", "always_ff", "always_latch", "initial", "reg", "logic",
    "parameter", "localparam", "generate", "function", "task", "supply0", "supply1",
    "tri", "wand", "wor", "genvar", "defparam", "specify",
}


class NetlistError(Exception):
    pass


# KIT CELL PINS

def read_cell_pins(path):
    try:
        with open(path) as handle:
            raw_lines = handle.readlines()
    except OSError as error:
        raise NetlistError(f"cannot read cell SPICE file {path}: {error.strerror}")

    # Join continuation lines, remembering where each statement started.
    statements = []
    for number, line in enumerate(raw_lines, 1):
        text = line.strip()
        if text.startswith("+") and statements:
            statements[-1][1] += " " + text[1:]
        else:
            statements.append([number, text])

    cells = {}
    for number, text in statements:
        words = text.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise NetlistError(f"{path}:{number}: .subckt without a name")
        pins = [word for word in words[2:] if "=" not in word]
        cells[words[1]] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


# VERILOG TOKENS

TOKEN_PATTERN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<number>\d+'[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{};:,.=])
    """,
    re.VERBOSE | re.DOTALL,
)


class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line


def tokenize(text, path):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN_PATTERN.match(text, position)
        if not match:
            snippet = text[position:position + 20].split("\n")[0]
            raise NetlistError(f"{path}:{line}: cannot parse near '{snippet}'")
        kind = match.lastgroup
        value = match.group()
        if kind == "attribute":
            raise NetlistError(f"{path}:{line}: attributes are not supported (write the netlist with -noattr)")
        if kind not in ("space", "comment"):
            if kind == "escaped":
                value = value[1:]
            tokens.append(Token(kind, value, line))
        line += value.count("\n") if kind in ("space", "comment") else 0
        position = match.end()
    return tokens


# VERILOG NETLIST

class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.directions = {}
        self.ranges = {}
        self.instances = []
        self.aliases = []


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.index = 0

    def error(self, message, token=None):
        token = token or self.peek()
        raise NetlistError(f"{self.path}:{token.line}: {message}")

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return Token("end", "end of file", self.tokens[-1].line if self.tokens else 1)

    def take(self, text=None, kind=None):
        token = self.peek()
        if token.kind == "end":
            self.error("unexpected end of file")
        if text is not None and token.text != text:
            self.error(f"expected '{text}', found '{token.text}'")
        if kind is not None and token.kind != kind:
            self.error(f"expected a {kind}, found '{token.text}'")
        self.index += 1
        return token

    def identifier(self):
        token = self.peek()
        if token.kind not in ("name", "escaped"):
            self.error(f"expected an identifier, found '{token.text}'")
        self.index += 1
        return token.text

    def integer(self):
        token = self.take(kind="number")
        if not token.text.isdigit():
            self.error(f"expected a bit index, found '{token.text}'", token)
        return int(token.text)

    def parse(self):
        modules = []
        while self.peek().kind != "end":
            token = self.take()
            if token.text != "module":
                self.error(f"expected 'module', found '{token.text}'", token)
            modules.append(self.module())
        if not modules:
            raise NetlistError(f"{self.path}: no module found")
        return modules

    def module(self):
        module = Module(self.identifier())
        self.take("(")
        while self.peek().text != ")":
            module.port_order.append(self.identifier())
            if self.peek().text != ")":
                self.take(",")
        self.take(")")
        self.take(";")

        while True:
            token = self.peek()
            if token.kind == "end":
                self.error("missing endmodule")
            if token.text == "endmodule":
                self.take()
                break
            if token.text in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif token.text == "assign":
                self.assignment(module)
            elif token.text in BEHAVIOURAL_KEYWORDS:
                self.error(f"'{token.text}' is not part of a structural netlist")
            elif token.kind in ("name", "escaped"):
                self.instance(module)
            else:
                self.error(f"unexpected '{token.text}'")

        for port in module.port_order:
            if port not in module.directions:
                raise NetlistError(f"{self.path}: port '{port}' of module {module.name} has no direction")
        return module

    def declaration(self, module):
        keyword = self.take().text
        if keyword == "inout":
            self.error("inout ports are not supported")
        bits = None
        if self.peek().text == "[":
            self.take("[")
            msb = self.integer()
            self.take(":")
            lsb = self.integer()
            self.take("]")
            bits = (msb, lsb)
        while True:
            name = self.identifier()
            if name in module.ranges and module.ranges[name] != bits:
                self.error(f"'{name}' is declared twice with different widths")
            module.ranges[name] = bits
            if keyword in ("input", "output"):
                module.directions[name] = keyword
            if self.peek().text == ";":
                self.take(";")
                break
            self.take(",")

    def net(self, module):
        token = self.peek()
        if token.kind == "number":
            self.error(f"constant '{token.text}' cannot be netlisted (map constants to tie cells)")
        if token.text == "{":
            self.error("concatenations are not supported")
        name = self.identifier()
        if name not in module.ranges:
            self.error(f"net '{name}' is not declared", self.tokens[self.index - 1])
        bits = module.ranges[name]
        if self.peek().text == "[":
            self.take("[")
            bit = self.integer()
            if self.peek().text == ":":
                self.error("part selects are not supported")
            self.take("]")
            if bits is None:
                self.error(f"'{name}' is a scalar but is indexed")
            low, high = min(bits), max(bits)
            if not low <= bit <= high:
                self.error(f"bit {bit} is outside '{name}' [{bits[0]}:{bits[1]}]")
            return (name, bit)
        if bits is not None:
            self.error(f"bus '{name}' is used without a bit select", self.tokens[self.index - 1])
        return (name, None)

    def assignment(self, module):
        line = self.take("assign").line
        left = self.net(module)
        self.take("=")
        right = self.net(module)
        self.take(";")
        module.aliases.append((left, right, line))

    def instance(self, module):
        cell_token = self.take()
        name = self.identifier()
        self.take("(")
        connections = {}
        while self.peek().text != ")":
            if self.peek().text != ".":
                self.error("only named pin connections (.PIN(net)) are supported")
            self.take(".")
            pin_token = self.peek()
            pin = self.identifier()
            if pin in connections:
                self.error(f"pin {pin} of {name} is connected twice", pin_token)
            self.take("(")
            if self.peek().text == ")":
                self.error(f"pin {pin} of {name} is left unconnected", pin_token)
            connections[pin] = self.net(module)
            self.take(")")
            if self.peek().text != ")":
                self.take(",")
        self.take(")")
        self.take(";")
        module.instances.append((cell_token.text, name, connections, cell_token.line))


# SPICE OUTPUT

def bit_names(module, name):
    bits = module.ranges[name]
    if bits is None:
        return [(name, None)]
    msb, lsb = bits
    step = -1 if msb >= lsb else 1
    return [(name, bit) for bit in range(msb, lsb + step, step)]


def spice_name(net, renames):
    name, bit = net
    base = renames.get(name, name)
    base = re.sub(r"[^A-Za-z0-9_]", "_", base)
    return base if bit is None else f"{base}{bit}"


def convert(module, cells, power, ground, renames, path):
    for old in renames:
        if old not in module.port_order:
            raise NetlistError(f"{path}: --rename {old} names no port of {module.name}")

    ports = []
    for port in module.port_order:
        ports.extend(bit_names(module, port))
    port_set = set(ports)

    # Aliases from assign statements, resolved so that a port name wins.
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right, line in module.aliases:
        left_root, right_root = find(left), find(right)
        if left_root == right_root:
            continue
        if left_root in port_set and right_root in port_set:
            raise NetlistError(
                f"{path}:{line}: assign joins ports {spice_name(left_root, renames)} and "
                f"{spice_name(right_root, renames)}, which needs a buffer cell")
        if right_root in port_set:
            parent[left_root] = right_root
        else:
            parent[right_root] = left_root

    names = {}

    def net_name(net):
        text = spice_name(find(net), renames)
        owner = names.setdefault(text, find(net))
        if owner != find(net):
            raise NetlistError(f"{path}: nets {owner} and {find(net)} both map to SPICE name '{text}'")
        return text

    supply_names = {power, ground}
    port_names = [net_name(port) for port in ports]
    clashes = supply_names.intersection(port_names)
    if clashes:
        raise NetlistError(f"{path}: port name {sorted(clashes)[0]} clashes with a supply")
    if len(set(port_names)) != len(port_names):
        raise NetlistError(f"{path}: two ports map to the same SPICE name")

    lines = []
    used = set()
    instance_names = set()
    for cell, name, connections, line in module.instances:
        if cell not in cells:
            raise NetlistError(f"{path}:{line}: cell '{cell}' is not in the kit's cell SPICE file")
        pins = cells[cell]
        for pin in connections:
            if pin not in pins:
                raise NetlistError(f"{path}:{line}: {cell} has no pin '{pin}' (instance {name})")
            if pin in SUPPLY_PINS:
                raise NetlistError(f"{path}:{line}: supply pin {pin} of {name} is connected explicitly")
        nodes = []
        for pin in pins:
            if pin == "VDD":
                nodes.append(power)
            elif pin == "VSS":
                nodes.append(ground)
            elif pin in connections:
                node = net_name(connections[pin])
                if node in supply_names:
                    raise NetlistError(f"{path}:{line}: net '{node}' of {name} clashes with a supply")
                nodes.append(node)
                used.add(find(connections[pin]))
            else:
                raise NetlistError(f"{path}:{line}: pin {pin} of {cell} instance {name} is missing")
        instance = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        if instance in instance_names:
            raise NetlistError(f"{path}:{line}: instance name {instance} is used twice")
        instance_names.add(instance)
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    for port in ports:
        if find(port) not in used:
            raise NetlistError(f"{path}: port bit {spice_name(port, renames)} reaches no cell")

    header = f".subckt {module.name} {power} {ground} {' '.join(port_names)}"
    return [header] + lines + [f".ends {module.name}"]


# COMMAND LINE

def parse_renames(items):
    renames = {}
    for item in items:
        if item.count("=") != 1 or not all(item.split("=")):
            raise NetlistError(f"bad --rename '{item}', expected old=new")
        old, new = item.split("=")
        renames[old] = new
    return renames


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Turn a flat structural Verilog netlist of kit cells into a SPICE subcircuit.")
    parser.add_argument("netlist", help="structural Verilog from synthesis")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--cells", default=DEFAULT_CELLS, help="kit cell SPICE file")
    parser.add_argument("--top", help="module to convert (default: the only one)")
    parser.add_argument("--power", default="VDD", help="net for the cells' VDD")
    parser.add_argument("--ground", default="VSS", help="net for the cells' VSS")
    parser.add_argument("--rename", action="append", default=[], help="port rename old=new")
    parser.add_argument("--source", required=True, help="RTL named in the first line")
    parser.add_argument("--target", required=True, help="make target named in the first line")
    options = parser.parse_args(argv)

    try:
        renames = parse_renames(options.rename)
        cells = read_cell_pins(options.cells)
        try:
            with open(options.netlist) as handle:
                text = handle.read()
        except OSError as error:
            raise NetlistError(f"cannot read netlist {options.netlist}: {error.strerror}")
        modules = Parser(tokenize(text, options.netlist), options.netlist).parse()
        if options.top:
            chosen = [module for module in modules if module.name == options.top]
            if not chosen:
                raise NetlistError(f"{options.netlist}: module {options.top} not found")
            module = chosen[0]
        elif len(modules) == 1:
            module = modules[0]
        else:
            raise NetlistError(f"{options.netlist}: several modules, pick one with --top")
        body = convert(module, cells, options.power, options.ground, renames, options.netlist)
    except NetlistError as error:
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1

    first = (f"* Generated by tools/verilog_to_spice.py from {options.source} by "
             f"`make {options.target}`. Do not edit by hand.")
    text = "\n".join([first] + body) + "\n"
    try:
        with open(options.output, "w") as handle:
            handle.write(text)
    except OSError as error:
        print(f"verilog_to_spice: error: cannot write {options.output}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
