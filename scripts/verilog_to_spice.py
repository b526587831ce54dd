#!/usr/bin/env python3
"""Write a SPICE subcircuit from a Yosys netlist mapped to kit standard cells."""

import argparse
import re
import sys
from pathlib import Path

SUPPLY_PINS = ("VDD", "VSS")

TOKEN = re.compile(
    r"""\s*(?:
        (?P<escaped>\\\S+)
      | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
      | (?P<number>\d+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<symbol>\(\*|\*\)|[()\[\]{};,.:=\#])
    )""",
    re.VERBOSE,
)


class NetlistError(Exception):
    pass


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", lambda match: " " + "\n" * match[0].count("\n"), text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            return tokens
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            value = value[1:]
            kind = "name"
        if kind == "symbol" and value in ("(*", "*)"):
            raise NetlistError("attributes found, write the netlist with write_verilog -noattr")
        tokens.append((kind, value))
        position = match.end()


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index][1]
        return None

    def take(self, kind=None, value=None):
        if self.index >= len(self.tokens):
            raise NetlistError("unexpected end of file")
        token_kind, token_value = self.tokens[self.index]
        if (kind and token_kind != kind) or (value and token_value != value):
            wanted = value or kind
            raise NetlistError(f"expected {wanted}, found {token_value!r}")
        self.index += 1
        return token_value

    def take_range(self):
        self.take(value="[")
        high = int(self.take("number"))
        self.take(value=":")
        low = int(self.take("number"))
        self.take(value="]")
        return high, low

    def module(self):
        self.take(value="module")
        name = self.take("name")
        ports = []
        self.take(value="(")
        while True:
            ports.append(self.take("name"))
            if self.peek() != ",":
                break
            self.take()
        self.take(value=")")
        self.take(value=";")

        buses = {}
        instances = []
        while self.peek() != "endmodule":
            word = self.take("name")
            if word in ("input", "output", "inout", "wire"):
                bus = self.take_range() if self.peek() == "[" else None
                while True:
                    net = self.take("name")
                    if bus:
                        buses[net] = bus
                    if self.peek() != ",":
                        break
                    self.take()
                self.take(value=";")
            elif word == "assign":
                raise NetlistError(f"assign statement found ({self.take()} = ...), map it to a cell")
            else:
                instances.append(self.instance(word, buses))
        self.take()
        if self.peek() is not None:
            raise NetlistError("more than one module in the file")
        return name, ports, buses, instances

    def instance(self, cell, buses):
        if self.peek() == "#":
            raise NetlistError(f"parameters on cell {cell} are not supported")
        name = self.take("name")
        pins = {}
        self.take(value="(")
        while self.peek() != ")":
            self.take(value=".")
            pin = self.take("name")
            if pin in pins:
                raise NetlistError(f"{name}: pin {pin} connected twice")
            self.take(value="(")
            pins[pin] = self.net(name, pin, buses)
            self.take(value=")")
            if self.peek() == ",":
                self.take()
        self.take(value=")")
        self.take(value=";")
        return cell, name, pins

    def net(self, instance, pin, buses):
        where = f"{instance}.{pin}"
        if self.peek() == ")":
            raise NetlistError(f"{where} is left open")
        kind, value = self.tokens[self.index]
        if kind == "constant" or kind == "number":
            raise NetlistError(f"{where} is tied to the constant {value}, use a tie cell")
        if kind != "name":
            raise NetlistError(f"{where}: cannot flatten {value!r}")
        self.take()
        if self.peek() != "[":
            if value in buses:
                raise NetlistError(f"{where}: cannot flatten the whole bus {value}")
            return value
        self.take()
        bit = int(self.take("number"))
        if self.peek() != "]":
            raise NetlistError(f"{where}: cannot flatten a part select of {value}")
        self.take()
        if value not in buses:
            raise NetlistError(f"{where}: {value} is not declared as a bus")
        high, low = buses[value]
        if not min(high, low) <= bit <= max(high, low):
            raise NetlistError(f"{where}: bit {bit} is outside {value}[{high}:{low}]")
        return f"{value}[{bit}]"


def read_cells(path):
    cells = {}
    lines = Path(path).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def spice_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net.replace("]", ""))


def convert(verilog, cells, vdd, vss, source):
    name, ports, buses, instances = Parser(tokenize(verilog)).module()
    for port in ports:
        if port in buses:
            raise NetlistError(f"port {port} is a bus, split it with splitnets -ports")

    node_of = {}
    owner = {vdd.lower(): "the supply", vss.lower(): "the ground"}

    def node(net):
        if net not in node_of:
            spice = spice_name(net)
            key = spice.lower()
            if key in owner and owner[key] != net:
                raise NetlistError(f"nets {owner[key]} and {net} both become node {spice}")
            owner[key] = net
            node_of[net] = spice
        return node_of[net]

    header_ports = [vdd, vss] + [node(port) for port in ports]

    lines = [
        f"* {name}: generated from {source} by verilog_to_spice.py, do not edit",
        f".subckt {name} {' '.join(header_ports)}",
    ]
    for cell, instance, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{instance}: unknown cell {cell}")
        order = cells[cell]
        unknown = sorted(set(pins) - set(order))
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {', '.join(unknown)}")
        nodes = []
        for pin in order:
            if pin == SUPPLY_PINS[0]:
                nodes.append(vdd)
            elif pin == SUPPLY_PINS[1]:
                nodes.append(vss)
            elif pin in pins:
                nodes.append(node(pins[pin]))
            else:
                raise NetlistError(f"{instance}: pin {pin} of {cell} is not connected")
        lines.append(f"x{spice_name(instance)} {' '.join(nodes)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", len(instances)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="netlist from write_verilog -noattr")
    parser.add_argument("cells", help="SPICE file with the cell subcircuits")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--vdd", default="vddd")
    parser.add_argument("--vss", default="vss")
    args = parser.parse_args(argv)

    try:
        cells = read_cells(args.cells)
        verilog = Path(args.verilog).read_text()
        try:
            text, count = convert(verilog, cells, args.vdd, args.vss, args.verilog)
        except (NetlistError, ValueError) as error:
            raise NetlistError(f"{args.verilog}: {error}") from error
        Path(args.output).write_text(text)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1

    print(f"verilog_to_spice: {count} cells written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
