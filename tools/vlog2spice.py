#!/usr/bin/env python3

import argparse
import os
import re
import shlex
import sys
import tempfile


class NetlistError(Exception):
    pass


# KIT FILE

def read_kit(path):
    """Return {cell name in lower case: (cell name, [port, ...])} from .subckt lines."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read kit file {path}: {error.strerror}") from None

    # Continuation lines join the line above.
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt":
            continue
        ports = []
        for field in fields[2:]:
            if "=" in field or field.lower() == "params:":
                break
            ports.append(field)
        cells[fields[1].lower()] = (fields[1], ports)
    if not cells:
        raise NetlistError(f"kit file {path} holds no .subckt line")
    return cells


# VERILOG

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=#])
""", re.VERBOSE)

def strip_comments(text):
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))
    text = re.sub(r"/\*.*?\*/", blank, text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", blank, text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def tokenize(text, path):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"{path}:{line}: cannot parse Verilog at {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group(kind)
        if kind != "space":
            if kind == "escaped":
                value = value[1:]
                kind = "name"
            tokens.append((kind, value, line))
        line += value.count("\n") if kind == "space" else 0
        position = match.end()
    tokens.append(("end", "", line))
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.index = 0
        self.path = path

    def peek(self, offset=0):
        return self.tokens[min(self.index + offset, len(self.tokens) - 1)]

    def fail(self, message):
        line = self.peek()[2]
        raise NetlistError(f"{self.path}:{line}: cannot parse Verilog: {message}")

    def take(self, value=None, kind=None):
        token = self.peek()
        if value is not None and token[1] != value:
            self.fail(f"expected '{value}', found '{token[1] or 'end of file'}'")
        if kind is not None and token[0] != kind:
            self.fail(f"expected a {kind}, found '{token[1] or 'end of file'}'")
        self.index += 1
        return token[1]

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "symbol":
            self.index += 1
            return True
        return False

    def modules(self):
        found = {}
        while self.peek()[0] != "end":
            if self.peek()[1] != "module":
                self.fail(f"expected 'module', found '{self.peek()[1]}'")
            module = self.module()
            found[module["name"]] = module
        if not found:
            raise NetlistError(f"{self.path}: no module found")
        return found

    def module(self):
        self.take("module")
        module = {"name": self.take(kind="name"), "ports": [], "widths": {},
                  "directions": {}, "assigns": [], "instances": []}
        if self.accept("("):
            if not self.accept(")"):
                while True:
                    if self.peek()[1] in ("input", "output", "inout"):
                        self.fail("ANSI port declarations are not supported")
                    module["ports"].append(self.take(kind="name"))
                    if self.accept(")"):
                        break
                    self.take(",")
        self.take(";")

        while self.peek()[1] != "endmodule":
            token = self.peek()
            if token[0] == "end":
                self.fail("missing 'endmodule'")
            if token[1] in ("input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1"):
                self.declaration(module)
            elif token[1] == "assign":
                self.take("assign")
                left = self.net()
                self.take("=")
                right = self.net()
                self.take(";")
                module["assigns"].append((left, right, token[2]))
            elif token[0] == "name":
                self.instance(module)
            else:
                self.fail(f"unexpected '{token[1]}'")
        self.take("endmodule")

        for port in module["ports"]:
            if port not in module["directions"]:
                raise NetlistError(f"{self.path}: port {port} of module {module['name']} has no direction")
        return module

    def width(self):
        if not self.accept("["):
            return None
        high = int(self.take(kind="number"))
        self.take(":")
        low = int(self.take(kind="number"))
        self.take("]")
        return (high, low)

    def declaration(self, module):
        kind = self.take()
        if kind in ("input", "output", "inout") and self.peek()[1] in ("wire", "reg"):
            self.take()
        bits = self.width()
        while True:
            name = self.take(kind="name")
            if kind in ("input", "output", "inout"):
                module["directions"][name] = kind
            if bits is not None:
                module["widths"][name] = bits
            if self.accept(";"):
                break
            self.take(",")

    def net(self):
        token = self.peek()
        if token[0] == "constant":
            self.index += 1
            return ("constant", token[1])
        if token[1] == "{":
            self.fail("concatenations are not supported")
        name = self.take(kind="name")
        if self.accept("["):
            bit = int(self.take(kind="number"))
            if self.accept(":"):
                self.fail("part selects are not supported")
            self.take("]")
            return ("bit", name, bit)
        return ("net", name)

    def instance(self, module):
        cell = self.take(kind="name")
        line = self.peek()[2]
        if self.accept("#"):
            self.fail(f"parameters on instance of {cell} are not supported")
        name = self.take(kind="name")
        self.take("(")
        pins = {}
        if not self.accept(")"):
            while True:
                if not self.accept("."):
                    self.fail(f"instance {name} uses positional connections, name every pin")
                pin = self.take(kind="name")
                self.take("(")
                pins[pin] = None if self.peek()[1] == ")" else self.net()
                self.take(")")
                if self.accept(")"):
                    break
                self.take(",")
        self.take(";")
        module["instances"].append({"cell": cell, "name": name, "pins": pins, "line": line})


def read_verilog(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise NetlistError(f"cannot parse Verilog: {path} is not text") from None
    return Parser(tokenize(strip_comments(text), path), path).modules()


# NETS

def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def bit_names(module, name):
    bits = module["widths"].get(name)
    if bits is None:
        return [("net", name)]
    high, low = bits
    step = -1 if high >= low else 1
    return [("bit", name, index) for index in range(high, low + step, step)]


class Nets:
    """Union of Verilog nets joined by assign statements, with one SPICE name for each."""

    def __init__(self, module, path):
        self.module = module
        self.path = path
        self.parent = {}
        self.fixed = {}

    def key(self, net, where):
        if net[0] == "constant":
            raise NetlistError(f"{where}: constant {net[1]} on a pin, map constants to tie cells first")
        name = net[1]
        widths = self.module["widths"]
        if net[0] == "net":
            if name in widths:
                high, low = widths[name]
                if high != low:
                    raise NetlistError(f"{where}: bus {name} on a one-bit pin")
                return (name, high)
            return (name, None)
        bits = widths.get(name)
        if bits is None:
            raise NetlistError(f"{where}: bit select on {name}, which is not declared as a bus")
        if not min(bits) <= net[2] <= max(bits):
            raise NetlistError(f"{where}: bit {net[2]} is outside {name}[{bits[0]}:{bits[1]}]")
        return (name, net[2])

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, left, right, where):
        root_left, root_right = self.find(left), self.find(right)
        if root_left == root_right:
            return
        fixed_left = self.fixed.get(root_left)
        fixed_right = self.fixed.get(root_right)
        if fixed_left and fixed_right:
            raise NetlistError(f"{where}: ports {fixed_left} and {fixed_right} share one net, "
                               "so one of them needs a buffer")
        self.parent[root_right] = root_left
        if fixed_right:
            self.fixed[root_left] = fixed_right

    def fix(self, key, name):
        self.fixed[self.find(key)] = name


def convert(modules, kit, top, ports, power, ground, path):
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{path} holds several modules, name one with --top")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"module {top} is not in {path}")
    module = modules[top]
    nets = Nets(module, path)

    # Top ports, named and ordered as asked.
    verilog_ports = {}
    for port in module["ports"]:
        for bit in bit_names(module, port):
            label = spice_name(port if bit[0] == "net" else f"{port}_{bit[2]}")
            verilog_ports[label.lower()] = (label, nets.key(bit, path))
    if ports is None:
        ports = [label for label, _ in verilog_ports.values()]
    wanted = [port.lower() for port in ports]
    missing = [port for port in ports if port.lower() not in verilog_ports]
    if missing:
        raise NetlistError(f"top port {', '.join(missing)} is missing from module {top} in {path}")
    extra = [label for low, (label, _) in verilog_ports.items() if low not in wanted]
    if extra:
        raise NetlistError(f"port {', '.join(extra)} of module {top} is not in the port list")
    if len(set(wanted)) != len(wanted):
        raise NetlistError("a port is named twice in the port list")
    for supply in (power, ground):
        if supply.lower() in wanted:
            raise NetlistError(f"supply {supply} is also a signal port")
    for port in ports:
        nets.fix(verilog_ports[port.lower()][1], port)

    for left, right, line in module["assigns"]:
        where = f"{path}:{line}"
        nets.join(nets.key(left, where), nets.key(right, where), where)

    # Instances in the kit's port order.
    supplies = {"vdd": power, "vss": ground}
    lines = []
    used = set()
    for instance in module["instances"]:
        where = f"{path}:{instance['line']}"
        entry = kit.get(instance["cell"].lower())
        if entry is None:
            raise NetlistError(f"{where}: cell {instance['cell']} of instance {instance['name']} "
                               "is not in the kit file")
        cell, kit_pins = entry
        by_pin = {pin.lower(): pin for pin in kit_pins}
        connected = {}
        for pin, net in instance["pins"].items():
            if pin.lower() not in by_pin:
                raise NetlistError(f"{where}: cell {cell} has no pin {pin} "
                                   f"(instance {instance['name']})")
            if pin.lower() in supplies:
                raise NetlistError(f"{where}: supply pin {pin} of instance {instance['name']} "
                                   "is connected in the netlist")
            if net is not None:
                connected[pin.lower()] = nets.find(nets.key(net, where))
        row = []
        for pin in kit_pins:
            if pin.lower() in supplies:
                row.append(supplies[pin.lower()])
            elif pin.lower() in connected:
                row.append(connected[pin.lower()])
            else:
                raise NetlistError(f"{where}: pin {pin} of instance {instance['name']} ({cell}) "
                                   "is left unconnected")
        label = "X" + spice_name(instance["name"])
        if label.lower() in used:
            raise NetlistError(f"{where}: instance name {label} is used twice")
        used.add(label.lower())
        lines.append((label, row, cell))

    # SPICE names: ports keep theirs, every other net gets a unique one.
    taken = {port.lower() for port in ports} | {power.lower(), ground.lower()}
    names = {}

    def name_of(item):
        if isinstance(item, str):
            return item
        root = nets.find(item)
        if root in nets.fixed:
            return nets.fixed[root]
        if root not in names:
            base = spice_name(root[0] if root[1] is None else f"{root[0]}_{root[1]}")
            candidate = base
            suffix = 1
            while candidate.lower() in taken:
                candidate = f"{base}_{suffix}"
                suffix += 1
            taken.add(candidate.lower())
            names[root] = candidate
        return names[root]

    body = [f".subckt {top} {' '.join(ports)} {power} {ground}"]
    for label, row, cell in lines:
        body.append(f"{label} {' '.join(name_of(item) for item in row)} {cell}")
    body.append(f".ends {top}")
    return body


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write gate-level Verilog as a SPICE subcircuit, each cell in its kit port order.")
    parser.add_argument("netlist", help="gate-level Verilog")
    parser.add_argument("--kit", required=True, help="SPICE file of the cell library")
    parser.add_argument("--out", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to convert (the only one by default)")
    parser.add_argument("--ports", help="top ports in subcircuit order, with commas between them")
    parser.add_argument("--power", default="VDD", help="net for the cells' VDD pins")
    parser.add_argument("--ground", default="VSS", help="net for the cells' VSS pins")
    args = parser.parse_args(argv)

    command = shlex.join(["python3", "tools/vlog2spice.py"] + (sys.argv[1:] if argv is None else argv))
    ports = None
    if args.ports is not None:
        ports = [port.strip() for port in args.ports.split(",") if port.strip()]

    try:
        modules = read_verilog(args.netlist)
        kit = read_kit(args.kit)
        body = convert(modules, kit, args.top, ports, args.power, args.ground, args.netlist)
    except NetlistError as error:
        print(f"vlog2spice: error: {error}", file=sys.stderr)
        return 1

    text = "\n".join([f"* Generated by {command}; edit the source, not this file"] + body) + "\n"
    folder = os.path.dirname(os.path.abspath(args.out))
    try:
        os.makedirs(folder, exist_ok=True)
        with tempfile.NamedTemporaryFile("w", dir=folder, delete=False, suffix=".tmp") as handle:
            handle.write(text)
        os.replace(handle.name, args.out)
    except OSError as error:
        print(f"vlog2spice: error: cannot write {args.out}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
