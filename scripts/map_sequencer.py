#!/usr/bin/env python3
"""Write a Yosys-mapped gate netlist as a SPICE subcircuit of the kit's cells.

Usage: map_sequencer.py MAPPED_V STDCELL_SPICE OUT_SPICE

Bus ports come out bit by bit from bit 0 (wstart_0), followed by VDD and VSS.
"""

import re
import sys


def fail(message):
    sys.exit(f"map_sequencer.py: {message}")


def kit_pins(path):
    pins = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 2 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    if not pins:
        fail(f"no .subckt lines in {path}")
    return pins


NAMES = {}


def node_name(expression):
    expression = expression.strip()
    if expression.startswith("\\"):
        expression = expression[1:].strip()
    match = re.fullmatch(r"([A-Za-z_][\w$.]*)\s*(?:\[(\d+)\])?", expression)
    if not match:
        fail(f"cannot read the net '{expression}'")
    name, bit = match.groups()
    node = re.sub(r"[^\w]", "_", name)
    node = f"{node}_{bit}" if bit is not None else node
    source = (name, bit)
    if NAMES.setdefault(node, source) != source:
        fail(f"two nets map to the node {node}")
    return node


class Aliases:
    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, keep, other):
        keep, other = self.find(keep), self.find(other)
        if keep != other:
            self.parent[other] = keep


def parse(path):
    text = open(path).read()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    statements = [s.strip() for s in text.split(";")]

    module = None
    ports = []
    widths = {}
    directions = {}
    cells = []
    assigns = []
    for statement in statements:
        if not statement:
            continue
        if statement == "endmodule":
            continue
        match = re.fullmatch(r"module\s+(\w+)\s*\((.*)\)", statement, flags=re.S)
        if match:
            if module is not None:
                fail("more than one module")
            module = match.group(1)
            ports = [p.strip() for p in match.group(2).split(",")]
            continue
        match = re.fullmatch(r"(input|output|wire)\s*(?:\[(\d+):(\d+)\])?\s*(\\?\S+)", statement)
        if match:
            kind, msb, lsb, name = match.groups()
            name = name.lstrip("\\")
            if msb is not None:
                widths[name] = (int(msb), int(lsb))
            if kind != "wire":
                directions[name] = kind
            continue
        match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement, flags=re.S)
        if match:
            assigns.append(match.groups())
            continue
        match = re.fullmatch(r"(sg13g2_\w+)\s+(\\?\S+)\s*\((.*)\)", statement, flags=re.S)
        if match:
            cell, instance, body = match.groups()
            connections = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", body):
                connections[pin] = net.strip()
            cells.append((cell, instance.lstrip("\\"), connections))
            continue
        fail(f"cannot read the statement '{statement[:80]}'")
    if module is None:
        fail("no module")
    return module, ports, widths, directions, cells, assigns


def main():
    if len(sys.argv) != 4:
        fail("usage: map_sequencer.py MAPPED_V STDCELL_SPICE OUT_SPICE")
    mapped, stdcell, output = sys.argv[1:]
    pins = kit_pins(stdcell)
    module, ports, widths, directions, cells, assigns = parse(mapped)

    # PORTS
    port_nodes = []
    for port in ports:
        port = port.lstrip("\\").strip()
        if port not in directions:
            fail(f"port {port} has no direction")
        if port in widths:
            msb, lsb = widths[port]
            for bit in range(min(msb, lsb), max(msb, lsb) + 1):
                port_nodes.append(node_name(f"{port}[{bit}]"))
        else:
            port_nodes.append(node_name(port))

    # ALIASES
    aliases = Aliases()
    for node in port_nodes:
        aliases.find(node)
    for left, right in assigns:
        if re.search(r"[{}']", left + right):
            fail(f"assign of a constant or concatenation: {left} = {right}")
        left, right = node_name(left), node_name(right)
        if right in port_nodes and left in port_nodes:
            fail(f"two ports joined: {left} and {right}")
        if left in port_nodes:
            aliases.join(left, right)
        else:
            aliases.join(right, left)

    # CELLS
    lines = [f".subckt {module} " + " ".join(port_nodes) + " VDD VSS"]
    for cell, instance, connections in cells:
        if cell not in pins:
            fail(f"cell {cell} is not in {stdcell}")
        nodes = []
        for pin in pins[cell]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin)
            elif connections.get(pin):
                net = connections[pin]
                if "'" in net or "{" in net:
                    fail(f"constant or concatenation on {instance}.{pin}")
                nodes.append(aliases.find(node_name(net)))
            else:
                nodes.append(f"unconnected_{node_name(instance)}_{pin}")
        for pin in connections:
            if pin not in pins[cell]:
                fail(f"pin {pin} of {cell} is not in the kit's subcircuit")
        lines.append(f"X{node_name(instance)} " + " ".join(nodes) + f" {cell}")
    lines.append(f".ends {module}")

    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"map_sequencer.py: {len(cells)} cells written to {output}")


if __name__ == "__main__":
    main()
