#!/usr/bin/env python3
"""Turn a flat Yosys gate netlist on sg13g2_stdcell into a SPICE subcircuit of kit cells."""

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}.,;:=\#])
    """,
    re.VERBOSE,
)


class NetlistError(Exception):
    pass


def read_kit_pins(path):
    """Pin order of every .subckt in a kit SPICE file, keyed by cell name."""
    cells = {}
    lines = Path(path).read_text().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()
        while index < len(lines) and lines[index].startswith("+"):
            words += lines[index][1:].split()
            index += 1
        pins = [word for word in words[2:] if "=" not in word]
        cells[words[1]] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def strip_comments(text):
    # Blank out comments but keep newlines, so line numbers still match the file.
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))

    text = re.sub(r"/\*.*?\*/", blank, text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", blank, text)


def tokenize(text, source):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:].split("\n", 1)[0]
            raise NetlistError(f"{source}:{line}: cannot parse '{snippet.strip()}'")
        kind = match.lastgroup
        value = match.group(0)
        if kind != "space":
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.position = 0

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return ("end", "", self.tokens[-1][2] if self.tokens else 1)

    def fail(self, message):
        raise NetlistError(f"{self.source}:{self.peek()[2]}: {message}")

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end":
            self.fail("unexpected end of file")
        if value is not None and token[1] != value:
            self.fail(f"expected '{value}', found '{token[1]}'")
        if kind is not None and token[0] not in kind:
            self.fail(f"expected a {' or '.join(kind)}, found '{token[1]}'")
        self.position += 1
        return token

    def accept(self, value):
        if self.peek()[1] == value:
            self.position += 1
            return True
        return False

    def identifier(self):
        kind, value, _ = self.take(kind=("name", "escaped"))
        return value[1:] if kind == "escaped" else value

    def integer(self):
        return int(self.take(kind=("number",))[1])

    def net(self):
        """One bit: ('net', name, index or None) or ('constant', 0 or 1)."""
        kind, value, _ = self.peek()
        if kind == "constant":
            self.position += 1
            width, digits = value.split("'")
            digits = digits.lstrip("sS")[1:].replace("_", "")
            if width not in ("", "1") or digits not in ("0", "1"):
                self.fail(f"constant '{value}' is not a single known bit")
            return ("constant", int(digits))
        if kind == "number":
            self.fail(f"bare number '{value}' used as a net")
        name = self.identifier()
        if self.accept("["):
            index = self.integer()
            if self.peek()[1] == ":":
                self.fail(f"part select of '{name}' on a single-bit connection")
            self.take("]")
            return ("net", name, index)
        return ("net", name, None)

    def parse(self):
        self.take("module")
        module = {"name": self.identifier(), "ports": [], "wires": {}, "directions": {},
                  "assigns": [], "cells": []}
        if self.accept("("):
            if not self.accept(")"):
                module["ports"].append(self.identifier())
                while self.accept(","):
                    module["ports"].append(self.identifier())
                self.take(")")
        self.take(";")

        while not self.accept("endmodule"):
            keyword = self.peek()[1]
            if keyword in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif keyword == "assign":
                self.position += 1
                line = self.peek()[2]
                left = self.net()
                self.take("=")
                right = self.net()
                self.take(";")
                module["assigns"].append((left, right, line))
            elif self.peek()[0] in ("name", "escaped"):
                self.instance(module)
            else:
                self.fail(f"cannot parse statement starting with '{keyword}'")

        if self.peek()[0] != "end":
            self.fail("text after endmodule")
        return module

    def declaration(self, module):
        keyword = self.take()[1]
        if self.peek()[1] in ("reg", "wire", "logic"):
            self.position += 1
        bits = None
        if self.accept("["):
            left = self.integer()
            self.take(":")
            right = self.integer()
            self.take("]")
            step = -1 if left > right else 1
            bits = list(range(left, right + step, step))
        names = [self.identifier()]
        while self.accept(","):
            names.append(self.identifier())
        self.take(";")
        for name in names:
            previous = module["wires"].get(name, bits)
            if previous != bits:
                self.fail(f"'{name}' declared with two different ranges")
            module["wires"][name] = bits
            if keyword != "wire":
                module["directions"][name] = keyword

    def instance(self, module):
        line = self.peek()[2]
        cell = self.identifier()
        if self.peek()[1] == "#":
            self.fail(f"parameters on instance of '{cell}' are not supported")
        name = self.identifier()
        self.take("(")
        pins = {}
        if not self.accept(")"):
            while True:
                self.take(".")
                pin = self.identifier()
                if pin in pins:
                    self.fail(f"pin '{pin}' of '{name}' connected twice")
                self.take("(")
                if self.accept(")"):
                    pins[pin] = None
                else:
                    pins[pin] = self.net()
                    self.take(")")
                if not self.accept(","):
                    break
            self.take(")")
        self.take(";")
        module["cells"].append({"cell": cell, "name": name, "pins": pins, "line": line})


def node_name(name, index):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return base if index is None else f"{base}{index}"


class Nodes:
    """Maps Verilog bits to SPICE nodes, with assign statements merged."""

    def __init__(self, module, source):
        self.module = module
        self.source = source
        self.parent = {}

    def bit(self, net, line):
        if net[0] == "constant":
            return ("constant", net[1])
        _, name, index = net
        if name not in self.module["wires"]:
            raise NetlistError(f"{self.source}:{line}: net '{name}' is not declared")
        bits = self.module["wires"][name]
        if bits is None and index is not None:
            raise NetlistError(f"{self.source}:{line}: '{name}' is a scalar, not a bus")
        if bits is not None:
            if index is None:
                if len(bits) != 1:
                    raise NetlistError(
                        f"{self.source}:{line}: whole bus '{name}' on a single-bit pin")
                index = bits[0]
            if index not in bits:
                raise NetlistError(f"{self.source}:{line}: '{name}[{index}]' is out of range")
        return ("net", name, index)

    def find(self, key):
        while self.parent.get(key, key) != key:
            key = self.parent[key]
        return key

    def join(self, first, second):
        for key in (first, second):
            self.parent.setdefault(key, key)
        self.parent[self.find(first)] = self.find(second)

    def resolve(self, port_bits):
        groups = {}
        for key in list(self.parent):
            groups.setdefault(self.find(key), []).append(key)
        names = {}
        for members in groups.values():
            constants = {key[1] for key in members if key[0] == "constant"}
            ports = [key for key in members if key in port_bits]
            if len(constants) > 1:
                raise NetlistError(f"{self.source}: 1 and 0 assigned to the same net")
            if len(ports) > 1:
                shown = ", ".join(node_name(key[1], key[2]) for key in ports)
                raise NetlistError(f"{self.source}: ports {shown} are shorted by assign")
            if constants and ports:
                raise NetlistError(
                    f"{self.source}: port {node_name(ports[0][1], ports[0][2])} is tied to a constant")
            if constants:
                target = "vdd" if constants.pop() else "vss"
            elif ports:
                target = node_name(ports[0][1], ports[0][2])
            else:
                target = node_name(*sorted(members, key=str)[0][1:])
            for key in members:
                names[key] = target
        return names

    def name(self, key, names):
        if key in names:
            return names[key]
        if key[0] == "constant":
            return "vdd" if key[1] else "vss"
        return node_name(key[1], key[2])


def convert(netlist_path, kit_path):
    source = str(netlist_path)
    text = strip_comments(Path(netlist_path).read_text())
    module = Parser(tokenize(text, source), source).parse()
    kit = read_kit_pins(kit_path)
    nodes = Nodes(module, source)

    # port list in declaration order
    port_bits = []
    for port in module["ports"]:
        if port not in module["directions"]:
            raise NetlistError(f"{source}: port '{port}' has no direction")
        bits = module["wires"][port]
        for index in bits if bits is not None else [None]:
            port_bits.append(("net", port, index))

    # assigns
    for left, right, line in module["assigns"]:
        nodes.join(nodes.bit(left, line), nodes.bit(right, line))
    names = nodes.resolve(set(port_bits))

    # instances in kit pin order
    lines = []
    instance_names = set()
    for instance in module["cells"]:
        cell, name, line = instance["cell"], instance["name"], instance["line"]
        where = f"{source}:{line}"
        if cell not in kit:
            raise NetlistError(f"{where}: cell '{cell}' of '{name}' is not in {kit_path}")
        kit_pins = kit[cell]
        for pin in instance["pins"]:
            if pin not in kit_pins or pin in SUPPLY_PINS:
                raise NetlistError(f"{where}: '{name}' connects pin '{pin}', which {cell} lacks")
        connections = []
        for pin in kit_pins:
            if pin in SUPPLY_PINS:
                connections.append(SUPPLY_PINS[pin])
                continue
            net = instance["pins"].get(pin)
            if net is None:
                raise NetlistError(f"{where}: pin '{pin}' of '{name}' ({cell}) is unconnected")
            connections.append(nodes.name(nodes.bit(net, line), names))
        instance_name = "X" + node_name(name, None)
        if instance_name.lower() in instance_names:
            raise NetlistError(f"{where}: instance name '{instance_name}' is used twice")
        instance_names.add(instance_name.lower())
        lines.append(" ".join([instance_name] + connections + [cell]))

    # every output must reach a cell
    used = {node for line in lines for node in line.split()[1:-1]}
    for key in port_bits:
        if module["directions"][key[1]] == "output" and nodes.name(key, names) not in used:
            raise NetlistError(f"{source}: output {node_name(key[1], key[2])} drives no cell pin")

    # node names must stay distinct once SPICE folds case
    owners = {}
    for wire, bits in module["wires"].items():
        for index in bits if bits is not None else [None]:
            key = ("net", wire, index)
            spice = nodes.name(key, names)
            if spice in ("vdd", "vss") and key in names:
                continue
            if spice.lower() in ("vdd", "vss"):
                raise NetlistError(f"{source}: net '{spice}' clashes with a supply node")
            owner = owners.setdefault(spice.lower(), nodes.find(key))
            if owner != nodes.find(key):
                raise NetlistError(f"{source}: two nets map to SPICE node '{spice}'")

    header = " ".join([module["name"]] + [node_name(key[1], key[2]) for key in port_bits]
                      + ["vdd", "vss"])
    return "\n".join(
        [f"* {module['name']} on sg13g2_stdcell, converted from {Path(netlist_path).name}",
         f".subckt {header}"] + lines + [f".ends {module['name']}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate netlist written by Yosys write_verilog")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--kit", help="kit standard-cell SPICE (default from PDK_ROOT)")
    arguments = parser.parse_args(argv)

    kit = arguments.kit
    if kit is None:
        if "PDK_ROOT" not in os.environ:
            print("netlist_spice: error: PDK_ROOT is not set and --kit is not given",
                  file=sys.stderr)
            return 1
        kit = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)

    try:
        text = convert(arguments.netlist, kit)
    except (NetlistError, OSError) as error:
        print(f"netlist_spice: error: {error}", file=sys.stderr)
        return 1

    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
