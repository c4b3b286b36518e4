#!/usr/bin/env python3
"""Type a Yosys gate netlist out as a SPICE subcircuit of kit standard cells."""

import argparse
import os
import re
import sys

POWER = {"VPWR": "VIN", "VPB": "VIN", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"1'b0": "VSS", "1'b1": "VIN", "1'h0": "VSS", "1'h1": "VIN"}
IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*|1'[bh][01])"


class NetlistError(Exception):
    pass


def read_subckt_ports(path):
    """Port order of every .subckt in a SPICE library."""
    ports = {}
    current = None
    with open(path) as handle:
        for line in handle:
            text = line.strip()
            if text.lower().startswith(".subckt"):
                fields = text.split()
                current = fields[1]
                ports[current] = [f for f in fields[2:] if "=" not in f]
            elif text.startswith("+") and current is not None:
                ports[current] += [f for f in text[1:].split() if "=" not in f]
            else:
                current = None
    return ports


def read_directions(path):
    """Pin directions per cell from a Liberty file."""
    directions = {}
    cell = pin = None
    cell_re = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)')
    pin_re = re.compile(r'^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)')
    dir_re = re.compile(r'^\s*direction\s*:\s*"?(\w+)"?')
    with open(path) as handle:
        for line in handle:
            match = cell_re.match(line)
            if match:
                cell, pin = match.group(1), None
                directions[cell] = {}
                continue
            match = pin_re.match(line)
            if match and cell is not None:
                pin = match.group(1)
                continue
            match = dir_re.match(line)
            if match and cell is not None and pin is not None:
                directions[cell][pin] = match.group(1)
    return directions


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def clean_name(name):
    return name[1:] if name.startswith("\\") else name


def parse_netlist(text):
    """Return (module, ports, directions, instances, assigns) of the only module."""
    statements = [s.strip() for s in strip_comments(text).split(";")]
    statements = [s for s in statements if s]
    if not statements or statements[-1] != "endmodule":
        raise NetlistError("netlist does not end with endmodule")
    statements[-1] = ""

    head = re.fullmatch(r"module\s+(%s)\s*\(([^)]*)\)" % IDENT, statements[0])
    if not head:
        raise NetlistError("cannot read module header: %r" % statements[0][:80])
    module = clean_name(head.group(1))
    ports = [clean_name(p.strip()) for p in head.group(2).split(",") if p.strip()]

    port_dirs, instances, assigns = {}, [], []
    instance_re = re.compile(r"(%s)\s+(%s)\s*\((.*)\)" % (IDENT, IDENT), re.S)
    pin_re = re.compile(r"\.(%s)\s*\(\s*(%s)?\s*\)" % (IDENT, NET))
    for statement in statements[1:]:
        if not statement:
            continue
        if statement == "endmodule" or statement.startswith("module "):
            raise NetlistError("more than one module")
        words = statement.split(None, 1)
        if words[0] in ("input", "output", "wire"):
            if "[" in words[1].split("\\")[0] or ":" in words[1]:
                raise NetlistError("bus declaration left unsplit: %r" % statement[:80])
            for name in words[1].split(","):
                name = clean_name(name.strip())
                if not re.fullmatch(r"\S+", name):
                    raise NetlistError("cannot read declaration: %r" % statement[:80])
                if words[0] != "wire":
                    port_dirs[name] = words[0]
            continue
        if words[0] == "assign":
            match = re.fullmatch(r"assign\s+(%s)\s*=\s*(%s)" % (IDENT, NET), statement)
            if not match:
                raise NetlistError("cannot resolve assign: %r" % statement[:80])
            assigns.append((clean_name(match.group(1)), clean_name(match.group(2))))
            continue
        match = instance_re.fullmatch(statement)
        if not match:
            raise NetlistError("cannot read statement: %r" % statement[:80])
        cell, name, body = clean_name(match.group(1)), clean_name(match.group(2)), match.group(3)
        pins = {}
        leftover = pin_re.sub("", body).replace(",", "").strip()
        if leftover:
            raise NetlistError("cannot read pins of %s: %r" % (name, leftover[:80]))
        for pin, net in pin_re.findall(body):
            pins[clean_name(pin)] = clean_name(net) if net else None
        instances.append((cell, name, pins))

    missing = [p for p in ports if p not in port_dirs]
    if missing:
        raise NetlistError("ports without direction: %s" % ", ".join(missing))
    return module, ports, port_dirs, instances, assigns


def resolve_aliases(ports, assigns):
    """Map each net to the node it becomes; ports and rails keep their own names."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    fixed = set(ports) | set(CONSTANTS)
    for left, right in assigns:
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in fixed and b in fixed:
            raise NetlistError("cannot resolve assign %s = %s: both ends are ports or constants"
                               % (left, right))
        if a in fixed:
            parent[b] = a
        else:
            parent[a] = b
    return find


def spice_node(net, used):
    if net in CONSTANTS:
        return CONSTANTS[net]
    node = re.sub(r"[^A-Za-z0-9_]", "_", net)
    if not node[0].isalpha():
        node = "n" + node
    if node in ("VIN", "VSS", "0"):
        raise NetlistError("net %s collides with a rail name" % net)
    owner = used.setdefault(node, net)
    if owner != net:
        raise NetlistError("nets %s and %s both become node %s" % (owner, net, node))
    return node


def convert(netlist_text, cell_ports, cell_dirs, source_name):
    module, ports, port_dirs, instances, assigns = parse_netlist(netlist_text)
    find = resolve_aliases(ports, assigns)
    used = {}
    for port in ports:
        spice_node(port, used)

    lines = [
        "* generated by scripts/ctrl_to_spice.py from %s, do not edit" % source_name,
        ".subckt %s VIN VSS %s" % (module, " ".join(ports)),
    ]
    for cell, name, pins in instances:
        if cell not in cell_ports:
            raise NetlistError("cell %s (%s) has no SPICE model" % (cell, name))
        order = cell_ports[cell]
        unknown = [p for p in pins if p not in order or p in POWER]
        if unknown:
            raise NetlistError("%s (%s) has no port %s" % (cell, name, ", ".join(unknown)))
        nodes = []
        for port in order:
            if port in POWER:
                nodes.append(POWER[port])
            elif pins.get(port) is not None:
                nodes.append(spice_node(find(pins[port]), used))
            elif cell_dirs.get(cell, {}).get(port) == "output":
                nodes.append(spice_node("nc_%s_%s" % (name, port), used))
            else:
                raise NetlistError("%s (%s) leaves input %s unconnected" % (cell, name, port))
        instance = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        lines.append("%s %s %s" % (instance, " ".join(nodes), cell))
    lines.append(".ends %s" % module)
    return "\n".join(lines) + "\n"


def main(argv=None):
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--cells", default=os.path.join(kit, "spice/sky130_fd_sc_hd.spice"))
    parser.add_argument("--liberty",
                        default=os.path.join(kit, "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"))
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            text = handle.read()
        spice = convert(text, read_subckt_ports(args.cells), read_directions(args.liberty),
                        args.netlist)
    except (OSError, NetlistError) as error:
        print("ctrl_to_spice: %s" % error, file=sys.stderr)
        return 1

    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
