#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# seq_spice.py  types the synthesised sequencer out as SPICE
# ----------------------------------------------------------------------------
"""Type a flat Yosys netlist of sky130_fd_sc_hd cells out as one .subckt."""

import argparse
import os
import re
import sys

SUPPLY_PINS = {"VPWR": "VDDH", "VPB": "VDDH", "VGND": "VSS", "VNB": "VSS"}
SUPPLY_PORTS = ["VDDH", "VSS"]
TIE_CELL = "sky130_fd_sc_hd__conb_1"
TIE_NETS = {"1'b1": "tie_hi", "1'b0": "tie_lo"}
DEFAULT_KIT = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"),
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

def read_kit(path):
    """Map each kit cell to its SPICE port order."""
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [w for w in words[2:] if "=" not in w]
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<const>\d*'[bB][01xXzZ]+)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[().,;=\[\]:])
""", re.VERBOSE | re.DOTALL)


def tokenize(text, path):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 20].split("\n")[0]
            raise NetlistError(f"{path}:{line}: cannot read '{snippet}'")
        kind = match.lastgroup
        value = match.group()
        if kind not in ("space", "comment"):
            if kind == "escaped":
                kind, value = "name", value[1:]
            tokens.append((kind, value, line))
        line += value.count("\n") if kind in ("space", "comment") else 0
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.index = 0
        self.path = path

    def fail(self, message):
        line = self.tokens[min(self.index, len(self.tokens) - 1)][2] \
            if self.tokens else 1
        raise NetlistError(f"{self.path}:{line}: {message}")

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return (None, None, None)

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] is None:
            self.fail("unexpected end of file")
        if (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind
            self.fail(f"expected {wanted}, found '{token[1]}'")
        self.index += 1
        return token[1]

    def net(self):
        kind, value, _ = self.peek()
        if kind == "const":
            self.index += 1
            bits = value.split("'")
            if bits[0] not in ("", "1") or value.lower()[-1] in "xz":
                self.fail(f"constant {value} is not one defined bit")
            return "1'b" + value[-1]
        return self.take("name")

    def module(self):
        design = {"ports": [], "directions": {}, "wires": set(),
                  "cells": [], "assigns": []}
        self.take("name", "module")
        design["name"] = self.take("name")
        self.take("punct", "(")
        while self.peek()[1] != ")":
            design["ports"].append(self.take("name"))
            if self.peek()[1] == ",":
                self.take()
        self.take("punct", ")")
        self.take("punct", ";")

        while True:
            kind, value, _ = self.peek()
            if value == "endmodule":
                self.take()
                break
            if value in ("input", "output", "inout", "wire"):
                self.declaration(design)
            elif value == "assign":
                self.take()
                left = self.net()
                self.take("punct", "=")
                right = self.net()
                self.take("punct", ";")
                design["assigns"].append((left, right))
            elif kind == "name":
                self.instance(design)
            else:
                self.fail(f"cannot read '{value}'")

        if self.peek()[0] is not None:
            self.fail("more than one module")
        return design

    def declaration(self, design):
        direction = self.take()
        while True:
            if self.peek()[1] == "[":
                self.fail("buses are not handled")
            name = self.take("name")
            if direction == "wire":
                design["wires"].add(name)
            else:
                design["directions"][name] = direction
            if self.peek()[1] != ",":
                break
            self.take()
        self.take("punct", ";")

    def instance(self, design):
        cell = self.take("name")
        name = self.take("name")
        self.take("punct", "(")
        pins = {}
        while self.peek()[1] != ")":
            self.take("punct", ".")
            pin = self.take("name")
            self.take("punct", "(")
            if self.peek()[1] != ")":
                pins[pin] = self.net()
            self.take("punct", ")")
            if self.peek()[1] == ",":
                self.take()
        self.take("punct", ")")
        self.take("punct", ";")
        design["cells"].append((cell, name, pins))


def read_verilog(path):
    with open(path) as handle:
        text = handle.read()
    return Parser(tokenize(text, path), path).module()


# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def resolve_nets(design):
    """Merge assigned nets and give every class one SPICE name."""
    ports = design["ports"]
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for left, right in design["assigns"]:
        if left in TIE_NETS:
            raise NetlistError(f"assign to constant {left}")
        parent[find(left)] = find(right)

    members = {}
    for net in list(parent):
        members.setdefault(find(net), []).append(net)

    names = {}
    keys = {}
    for group in members.values():
        in_ports = [net for net in group if net in ports]
        constants = [net for net in group if net in TIE_NETS]
        if len(in_ports) + len(constants) > 1:
            joined = ", ".join(sorted(in_ports + constants))
            raise NetlistError(
                f"{joined} are joined by assigns, which SPICE can only "
                "do with a device; buffer them in synthesis")
        if in_ports:
            label = in_ports[0].upper()
        elif constants:
            label = TIE_NETS[constants[0]]
        else:
            label = spice_name(sorted(group)[0])
        for net in group:
            names[net] = label
            keys[net] = sorted(group)[0]

    def name_of(net):
        if net in names:
            return names[net]
        if net in ports:
            return net.upper()
        if net in TIE_NETS:
            return TIE_NETS[net]
        return spice_name(net)

    def key_of(net):
        return keys.get(net, net)

    return name_of, key_of


# ----------------------------------------------------------------------------
# SPICE
# ----------------------------------------------------------------------------

def to_spice(design, kit, source):
    for port in design["ports"]:
        if port not in design["directions"]:
            raise NetlistError(f"port {port} has no direction")
    declared = set(design["ports"]) | design["wires"] | set(TIE_NETS)
    for cell, instance, pins in design["cells"]:
        for net in pins.values():
            if net not in declared:
                raise NetlistError(f"{instance}: net {net} is not declared")
    for left, right in design["assigns"]:
        for net in (left, right):
            if net not in declared:
                raise NetlistError(f"assign: net {net} is not declared")
    name_of, key_of = resolve_nets(design)

    lines = []
    used = {}
    constants = set()

    def claim(name, owner):
        key = name.lower()
        if key in used and used[key] != owner:
            raise NetlistError(
                f"{owner} and {used[key]} are both '{name}' in SPICE")
        used[key] = owner

    for port in design["ports"]:
        claim(name_of(port), f"net {key_of(port)}")
    for port in SUPPLY_PORTS:
        claim(port, f"supply {port}")

    # cell instances
    for cell, instance, pins in design["cells"]:
        if cell not in kit:
            raise NetlistError(f"{instance}: cell {cell} is not in the kit")
        order = kit[cell]
        for pin in pins:
            if pin not in order:
                raise NetlistError(f"{instance}: {cell} has no pin {pin}")
            if pin in SUPPLY_PINS:
                raise NetlistError(f"{instance}: supply pin {pin} connected")
        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in pins:
                net = pins[pin]
                if net in TIE_NETS:
                    constants.add(net)
                node = name_of(net)
                claim(node, f"net {key_of(net)}")
                nodes.append(node)
            else:
                node = spice_name(f"open_{instance}_{pin}")
                claim(node, f"open pin {pin} of {instance}")
                nodes.append(node)
        label = "X" + spice_name(instance)
        claim(label, f"instance {instance}")
        lines.append(" ".join([label] + nodes + [cell]))

    # constants
    for left, right in design["assigns"]:
        if right in TIE_NETS:
            constants.add(right)
    if constants:
        if TIE_CELL not in kit:
            raise NetlistError(f"constants need {TIE_CELL}, not in the kit")
        nodes = []
        for pin in kit[TIE_CELL]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in ("HI", "LO"):
                constant = "1'b1" if pin == "HI" else "1'b0"
                nodes.append(name_of(constant))
                claim(name_of(constant), f"net {key_of(constant)}")
            else:
                raise NetlistError(f"{TIE_CELL} has an unknown pin {pin}")
        claim("Xtie", "the tie cell")
        lines.append(" ".join(["Xtie"] + nodes + [TIE_CELL]))

    ports = [name_of(port) for port in design["ports"]] + SUPPLY_PORTS
    header = [
        f"* {design['name']}.spice  sequencer netlist of kit cells",
        f"* generated by scripts/seq_spice.py from {source}",
        "",
        f".subckt {design['name']} {' '.join(ports)}",
    ]
    return "\n".join(header + lines + [f".ends {design['name']}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--kit", default=DEFAULT_KIT)
    args = parser.parse_args(argv)

    try:
        kit = read_kit(args.kit)
        design = read_verilog(args.verilog)
        text = to_spice(design, kit, args.verilog)
    except (OSError, NetlistError) as error:
        print(f"seq_spice: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
