#!/usr/bin/env python3
"""Write a gate-level Verilog netlist of kit cells as a SPICE subcircuit."""

import argparse
import re
import sys

POWER_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")
LINE_LIMIT = 100

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: unexpected character {text[position]!r}")
        position = match.end()
        if match.lastgroup != "space":
            tokens.append((match.lastgroup, match.group()))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index][1]
        return None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise NetlistError("unexpected end of netlist")
        kind, value = self.tokens[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value

    def identifier(self):
        kind, value = self.take()
        if kind == "name":
            return value
        if kind == "escaped":
            return value[1:]
        raise NetlistError(f"expected a name, found {value!r}")

    def number(self):
        kind, value = self.take()
        if kind != "number":
            raise NetlistError(f"expected a number, found {value!r}")
        return int(value)

    def optional_range(self):
        if self.peek() != "[":
            return None
        self.take("[")
        msb = self.number()
        self.take(":")
        lsb = self.number()
        self.take("]")
        return msb, lsb

    def name_list(self):
        names = [self.identifier()]
        while self.peek() == ",":
            self.take(",")
            names.append(self.identifier())
        self.take(";")
        return names

    def expression(self):
        """A net bit as (name, index), or None for an open pin."""
        if self.peek() == ")":
            return None
        kind, value = self.tokens[self.index]
        if kind in ("constant", "number"):
            raise NetlistError(f"constant {value} on a cell pin: tie it with a tie cell")
        if value == "{":
            raise NetlistError("concatenation on a cell pin")
        name = self.identifier()
        if self.peek() != "[":
            return name, None
        self.take("[")
        bit = self.number()
        if self.peek() == ":":
            raise NetlistError(f"part select of {name} on a cell pin")
        self.take("]")
        return name, bit


def parse_netlist(text):
    parser = Parser(tokenize(text))
    modules = []
    while parser.peek() is not None:
        parser.take("module")
        modules.append(parse_module(parser))
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    return modules[0]


def parse_module(parser):
    module = {"name": parser.identifier(), "ports": [], "nets": {}, "cells": []}
    header = []
    if parser.peek() == "(":
        parser.take("(")
        if parser.peek() != ")":
            header.append(parser.identifier())
            while parser.peek() == ",":
                parser.take(",")
                header.append(parser.identifier())
        parser.take(")")
    parser.take(";")

    while True:
        word = parser.peek()
        if word is None:
            raise NetlistError(f"module {module['name']} has no endmodule")
        if word == "endmodule":
            parser.take()
            break
        if word in ("input", "output", "inout", "wire"):
            parser.take()
            width = parser.optional_range()
            for name in parser.name_list():
                module["nets"][name] = width
                if word != "wire":
                    module["ports"].append(name)
        elif word == "assign":
            raise NetlistError("assign statement in the netlist: buffer the net with a cell")
        else:
            module["cells"].append(parse_instance(parser))

    undeclared = [name for name in header if name not in module["ports"]]
    if undeclared:
        raise NetlistError(f"port {undeclared[0]} has no direction")
    return module


def parse_instance(parser):
    cell = parser.identifier()
    instance = parser.identifier()
    parser.take("(")
    pins = {}
    while parser.peek() != ")":
        parser.take(".")
        pin = parser.identifier()
        parser.take("(")
        pins[pin] = parser.expression()
        parser.take(")")
        if parser.peek() == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")
    return {"cell": cell, "name": instance, "pins": pins}


def read_subcircuits(path):
    """Pin lists of every .subckt in a SPICE file, continuation lines joined."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    subcircuits = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            subcircuits[fields[1]] = pins
    return subcircuits


def spice_name(name, bit):
    text = name if bit is None else f"{name}{bit}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def bits(width):
    if width is None:
        return [None]
    msb, lsb = width
    step = 1 if msb >= lsb else -1
    return list(range(lsb, msb + step, step))


def check_bit(module, name, bit):
    if name not in module["nets"]:
        raise NetlistError(f"net {name} is not declared")
    width = module["nets"][name]
    if bit is None:
        if width is not None and width[0] != width[1]:
            raise NetlistError(f"vector {name} on a single-bit pin")
        return None if width is None else width[1]
    if width is None or bit not in bits(width):
        raise NetlistError(f"bit {bit} of {name} is outside its range")
    return bit


def convert(module, subcircuits, power, ground, ports):
    owners = {}

    def claim(spice, source):
        previous = owners.setdefault(spice, source)
        if previous != source:
            raise NetlistError(f"{previous} and {source} both map to SPICE node {spice}")
        return spice

    claim(power, "supply")
    claim(ground, "supply")

    port_bits = []
    for name in module["ports"]:
        for bit in bits(module["nets"][name]):
            port_bits.append(claim(spice_name(name, bit), (name, bit)))
    if sorted(port_bits) != sorted(ports):
        missing = sorted(set(port_bits) - set(ports))
        extra = sorted(set(ports) - set(port_bits))
        raise NetlistError(f"port list differs from the netlist (not listed: {missing}, not in netlist: {extra})")

    lines = []
    for instance in module["cells"]:
        cell = instance["cell"]
        if cell not in subcircuits:
            raise NetlistError(f"cell {cell} of {instance['name']} is not in the cell SPICE file")
        pins = subcircuits[cell]
        for pin in instance["pins"]:
            if pin in POWER_PINS + GROUND_PINS:
                raise NetlistError(f"{instance['name']} connects supply pin {pin}")
            if pin not in pins:
                raise NetlistError(f"{instance['name']} connects {pin}, which {cell} does not have")

        instance_name = spice_name(instance["name"], None).strip("_")
        nodes = []
        for pin in pins:
            if pin in POWER_PINS:
                nodes.append(power)
            elif pin in GROUND_PINS:
                nodes.append(ground)
            elif instance["pins"].get(pin) is None:
                # An open pin gets a node of its own, so the open outputs of
                # tie cells do not join.
                nodes.append(claim(f"open_{instance_name}_{pin}", "open"))
            else:
                name, bit = instance["pins"][pin]
                bit = check_bit(module, name, bit)
                nodes.append(claim(spice_name(name, bit), (name, bit)))
        lines.append(wrap([f"X{instance_name}"] + nodes + [cell]))

    names = [line.split()[0] for line in lines]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise NetlistError(f"instance {duplicates[0]} appears twice")
    return lines


def wrap(fields):
    lines = [fields[0]]
    for field in fields[1:]:
        if len(lines[-1]) + 1 + len(field) > LINE_LIMIT:
            lines.append("+ " + field)
        else:
            lines[-1] += " " + field
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog netlist")
    parser.add_argument("--cells", required=True, help="SPICE file with the cell subcircuits")
    parser.add_argument("--power", default="VDDA", help="node for VPWR and VPB")
    parser.add_argument("--ground", default="VSS", help="node for VGND and VNB")
    parser.add_argument("--ports", nargs="+", required=True, help="signal ports in subcircuit order")
    parser.add_argument("--output", "-o", required=True)
    arguments = parser.parse_args(argv)

    try:
        with open(arguments.netlist) as handle:
            module = parse_netlist(handle.read())
        subcircuits = read_subcircuits(arguments.cells)
        lines = convert(module, subcircuits, arguments.power, arguments.ground, arguments.ports)
    except (NetlistError, OSError) as error:
        print(f"netlist_to_spice: {arguments.netlist}: {error}", file=sys.stderr)
        return 1

    name = module["name"]
    header = wrap([".subckt", name, arguments.power, arguments.ground] + arguments.ports)
    with open(arguments.output, "w") as handle:
        handle.write(f"* {name} in kit cells, written from its gate-level netlist\n")
        handle.write(header + "\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {name}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
