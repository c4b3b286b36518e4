#!/usr/bin/env python3
"""Type the logic's gate netlist out as XSPICE gates, with its port cells kept as transistors."""

import argparse
import os
import re
import sys

from ctrl_state import LATCH_STATE, READY_STATE
from ctrl_to_spice import (CONSTANTS, POWER, NetlistError, parse_netlist, read_subckt_ports,
                           resolve_aliases, spice_node)

# Delays come from the Liberty tables at 53 ps input slew and 3.5 fF load (the third
# point of each axis), about a fanout of two on short wires.
SLEW_INDEX = 2
LOAD_INDEX = 2
TINY = "1e-12"
STORAGE_KEYS = ("next_state", "clocked_on", "clear", "preset", "data_in", "enable")


def read_liberty(path, wanted):
    """Pin directions and functions, flop or latch, and worst delays in ns of each wanted cell."""
    cells = {}
    stack = []
    table = None
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")

    for line in text.splitlines():
        line = line.strip()
        head = re.match(r'(\w+)\s*\(([^)]*)\)\s*\{', line)
        if head:
            stack.append((head.group(1), head.group(2).split(",")[0].strip().strip('"')))
            if head.group(1) == "cell" and stack[-1][1] in wanted:
                cells[stack[-1][1]] = {"pins": {}, "storage": None, "delays": {}}
            elif head.group(1) in ("ff", "latch") and _cell(stack) in cells:
                cells[_cell(stack)]["storage"] = {"kind": head.group(1)}
            elif head.group(1) in ("cell_rise", "cell_fall"):
                table = head.group(1)
            continue
        if line.startswith("}"):
            if stack:
                kind = stack.pop()[0]
                if kind in ("cell_rise", "cell_fall"):
                    table = None
            continue

        cell = _cell(stack)
        if cell not in cells:
            continue
        entry = cells[cell]
        kinds = [kind for kind, _ in stack]

        values = re.match(r"values\s*\((.*)\)\s*;", line)
        if values and table is not None:
            rows = [[float(v) for v in row.split(",")]
                    for row in re.findall(r'"([^"]*)"', values.group(1))]
            delay = rows[min(SLEW_INDEX, len(rows) - 1)][min(LOAD_INDEX, len(rows[0]) - 1)]
            entry["delays"][table] = max(entry["delays"].get(table, 0.0), delay)
            continue

        attribute = re.match(r'(\w+)\s*:\s*"?([^";]*?)"?\s*;', line)
        if not attribute:
            continue
        key, value = attribute.groups()
        if kinds[-1] in ("ff", "latch") and key in STORAGE_KEYS:
            entry["storage"][key] = value
        elif kinds[-1] == "pin" and key in ("direction", "function"):
            entry["pins"].setdefault(stack[-1][1], {})[key] = value
        elif kinds[-1] == "pin" and key == "capacitance":
            entry["pins"].setdefault(stack[-1][1], {})[key] = float(value)

    missing = sorted(set(wanted) - set(cells))
    if missing:
        raise NetlistError("no Liberty view of %s" % ", ".join(missing))
    return cells


def _cell(stack):
    return next((name for kind, name in stack if kind == "cell"), None)


def sum_of_products(function):
    """A Liberty function as a list of terms, each a list of literals like '!A'."""
    terms = []
    for term in function.split("|"):
        term = term.strip()
        if term.startswith("(") and term.endswith(")"):
            term = term[1:-1]
        if not re.fullmatch(r"!?\w+(\s*&\s*!?\w+)*", term):
            raise NetlistError("cannot read function %r" % function)
        terms.append([part.strip() for part in term.split("&")])
    return terms


class Xspice:
    def __init__(self, liberty, find, used):
        self.liberty = liberty
        self.find = find
        self.used = used
        self.models = {}
        self.lines = []

    def node(self, net):
        return spice_node(self.find(net), self.used)

    def digital(self, net):
        if self.find(net) in CONSTANTS:
            raise NetlistError("constant %s on a gate input; expected a tie cell" % net)
        return "d_" + self.node(net)

    def model(self, kind, **params):
        text = " ".join("%s=%s" % item for item in sorted(params.items()))
        key = (kind, text)
        if key not in self.models:
            self.models[key] = "%s_%d" % (kind, len(self.models))
        return self.models[key]

    def gate(self, label, kind, inputs, output, rise, fall):
        # XSPICE gates delay by transport, so with a faster fall than rise an input glitch
        # shorter than the difference leaves the output stuck. Both edges take the slower delay.
        slower = max((rise, fall), key=lambda text: float(text.rstrip("n")) * (1e-9 if text.endswith("n") else 1))
        model = self.model(kind, rise_delay=slower, fall_delay=slower)
        if kind in ("d_buffer", "d_inverter"):
            self.lines.append("A%s %s %s %s" % (label, inputs[0], output, model))
        else:
            self.lines.append("A%s [%s] %s %s" % (label, " ".join(inputs), output, model))

    def combinational(self, label, function, wired, output, rise, fall):
        def literal(text):
            name = text.lstrip("!")
            if name not in wired:
                raise NetlistError("cannot read function literal %r" % text)
            return ("~" if text.startswith("!") else "") + wired[name]

        if function in ("0", "1"):
            self.lines.append("A%s %s %s" % (label, output,
                                             self.model("d_pullup" if function == "1" else "d_pulldown")))
            return
        terms = sum_of_products(function)
        if len(terms) == 1 and len(terms[0]) == 1:
            source = literal(terms[0][0])
            kind = "d_inverter" if source.startswith("~") else "d_buffer"
            self.gate(label, kind, [source.lstrip("~")], output, rise, fall)
        elif len(terms) == 1:
            self.gate(label, "d_and", [literal(t) for t in terms[0]], output, rise, fall)
        else:
            sums = []
            for index, term in enumerate(terms):
                if len(term) == 1:
                    sums.append(literal(term[0]))
                    continue
                inner = "%s_t%d" % (output, index)
                self.gate("%s_t%d" % (label, index), "d_and", [literal(t) for t in term],
                          inner, TINY, TINY)
                sums.append(inner)
            self.gate(label, "d_or", sums, output, rise, fall)

    def storage(self, cell, name, label, pins, wired, rise, fall, ready_state, latch_state):
        view = self.liberty[cell]
        store = view["storage"]
        outputs = {"IQ": "NULL", "IQ_N": "NULL"}
        q_net = None
        for pin, info in view["pins"].items():
            if info.get("direction") == "output" and pins.get(pin) is not None:
                if info.get("function") not in outputs:
                    raise NetlistError("cannot read output %s of %s" % (pin, cell))
                outputs[info["function"]] = self.digital(pins[pin])
                if info["function"] == "IQ":
                    q_net = self.node(pins[pin])

        def control(key):
            text = store.get(key)
            if text is None:
                return "NULL"
            if text.lstrip("!") not in wired:
                raise NetlistError("cannot read %s of %s: %r" % (key, cell, text))
            return ("~" if text.startswith("!") else "") + wired[text.lstrip("!")]

        # start values: the reset state, or the state after READY when ready=1
        if store["kind"] == "ff":
            if q_net not in ready_state:
                raise NetlistError("%s (%s) drives %s, which has no READY value" % (cell, name, q_net))
            reset_value = 1 if store.get("preset") and not store.get("clear") else 0
            ready_value = ready_state[q_net]
        else:
            if q_net not in latch_state:
                raise NetlistError("%s (%s) drives %s, which has no READY value" % (cell, name, q_net))
            reset_value, ready_value = latch_state[q_net]
        start = "{%d+(%d)*ready}" % (reset_value, ready_value - reset_value)

        if store["kind"] == "ff":
            model = self.model("d_dff", clk_delay=rise, set_delay=rise, reset_delay=fall,
                               rise_delay=TINY, fall_delay=TINY, ic=start)
            data, clock = control("next_state"), control("clocked_on")
        else:
            model = self.model("d_dlatch", data_delay=rise, enable_delay=rise, set_delay=rise,
                               reset_delay=fall, rise_delay=TINY, fall_delay=TINY, ic=start)
            data, clock = control("data_in"), control("enable")
        self.lines.append("A%s %s %s %s %s %s %s %s" % (
            label, data, clock, control("preset"), control("clear"),
            outputs["IQ"], outputs["IQ_N"], model))


def ns(value):
    return "%.4gn" % max(value, 0.001)


def convert(netlist_text, cell_ports, liberty, source_name, module_name,
            ready_state=READY_STATE, latch_state=LATCH_STATE):
    module, ports, port_dirs, instances, assigns = parse_netlist(netlist_text)
    find = resolve_aliases(ports, assigns)
    used = {}
    for port in ports:
        spice_node(port, used)
    xspice = Xspice(liberty, find, used)
    lines = [
        "* generated by scripts/ctrl_to_xspice.py from %s, do not edit" % source_name,
        ".subckt %s VIN VSS %s params: ready=0" % (module_name, " ".join(ports)),
    ]
    bridges_in, bridges_out = [], []
    # pF of gate input pins on each digital net, so the transistor port cell that drives
    # the net through a bridge sees the load that the gates would put on it
    pin_load = {}

    for cell, name, pins in instances:
        if cell not in liberty:
            raise NetlistError("cell %s (%s) has no Liberty view" % (cell, name))
        view = liberty[cell]
        label = re.sub(r"[^A-Za-z0-9_]", "_", name)
        for pin in pins:
            if pin not in view["pins"]:
                raise NetlistError("%s (%s) has no port %s" % (cell, name, pin))
        directions = {pin: info.get("direction") for pin, info in view["pins"].items()}
        at_input = any(directions[pin] == "input" and net is not None and find(net) in ports
                       for pin, net in pins.items())
        at_output = any(directions[pin] == "output" and net is not None and find(net) in ports
                        for pin, net in pins.items())

        # port cells stay transistors, so the bridges sit inside the logic
        if at_input or at_output:
            if view["storage"] is not None or list(directions.values()).count("input") != 1:
                raise NetlistError("port cell %s (%s) is not a buffer; synthesize with port buffers"
                                   % (cell, name))
            if cell not in cell_ports:
                raise NetlistError("cell %s (%s) has no SPICE model" % (cell, name))
            nodes = []
            for port in cell_ports[cell]:
                if port in POWER:
                    nodes.append(POWER[port])
                    continue
                if pins.get(port) is None:
                    raise NetlistError("%s (%s) leaves %s unconnected" % (cell, name, port))
                analog = xspice.node(pins[port])
                if at_input and directions.get(port) == "output":
                    bridges_in.append((analog, xspice.digital(pins[port])))
                if at_output and directions.get(port) == "input":
                    bridges_out.append((xspice.digital(pins[port]), analog))
                nodes.append(analog)
            lines.append("X%s %s %s" % (label, " ".join(nodes), cell))
            continue

        wired = {}
        for pin, direction in directions.items():
            if direction == "input":
                if pins.get(pin) is None:
                    raise NetlistError("%s (%s) leaves input %s unconnected" % (cell, name, pin))
                wired[pin] = xspice.digital(pins[pin])
                if "capacitance" not in view["pins"][pin]:
                    raise NetlistError("%s has no capacitance on %s" % (cell, pin))
                pin_load[wired[pin]] = pin_load.get(wired[pin], 0.0) + view["pins"][pin]["capacitance"]
        rise = ns(view["delays"].get("cell_rise", 0.0))
        fall = ns(view["delays"].get("cell_fall", 0.0))
        if view["storage"] is not None:
            xspice.storage(cell, name, label, pins, wired, rise, fall, ready_state, latch_state)
            continue
        for pin, info in view["pins"].items():
            if info.get("direction") != "output" or pins.get(pin) is None:
                continue
            if "function" not in info:
                raise NetlistError("%s has no function on %s" % (cell, pin))
            xspice.combinational("%s_%s" % (label, pin), info["function"], wired,
                                 xspice.digital(pins[pin]), rise, fall)

    # bridges at VIN levels
    lines += xspice.lines
    for index, (analog, digital) in enumerate(bridges_in):
        model = xspice.model("adc_bridge", in_low="{vdd/2}", in_high="{vdd/2}")
        lines.append("Abridge_in%d [%s] [%s] %s" % (index, analog, digital, model))
        if pin_load.get(digital):
            lines.append("Cload_in%d %s VSS %.4gp" % (index, analog, pin_load[digital]))
    for index, (digital, analog) in enumerate(bridges_out):
        model = xspice.model("dac_bridge", out_low="0", out_high="{vdd}", t_rise="100p", t_fall="100p")
        lines.append("Abridge_out%d [%s] [%s] %s" % (index, digital, analog, model))
    if not bridges_in or not bridges_out:
        raise NetlistError("no port cells found; synthesize with port buffers")

    for (kind, params), model in sorted(xspice.models.items(), key=lambda item: item[1]):
        lines.append(".model %s %s(%s)" % (model, kind, params))
    lines.append(".ends %s" % module_name)
    return "\n".join(lines) + "\n"


def main(argv=None):
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--name", default="aurel_ctrl_xspice")
    parser.add_argument("--cells", default=os.path.join(kit, "spice/sky130_fd_sc_hd.spice"))
    parser.add_argument("--liberty",
                        default=os.path.join(kit, "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"))
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            text = handle.read()
        used = {cell for cell, _, _ in parse_netlist(text)[3]}
        spice = convert(text, read_subckt_ports(args.cells), read_liberty(args.liberty, used),
                        args.netlist, args.name)
    except (OSError, NetlistError, ValueError, IndexError) as error:
        print("ctrl_to_xspice: %s" % error, file=sys.stderr)
        return 1

    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
