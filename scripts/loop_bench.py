#!/usr/bin/env python3
"""Loop bench: start the open-loop copies up from EN low, then take each load's loop gain about the state it settled in."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
COPIES_INC = ROOT / "bench" / "loop.inc"
LOOP_DECK = ROOT / "bench" / "loop.sp"
COPIES = ("vout1", "vout2", "vout3", "vout4")

# range (0 eco, 1 normal), load, and when the load ramps in and is read, in us after t = 0.
# EN rises at 1 us, and boost is held until 150 us as the logic would hold it.
LEVELS = [
    (0, "10u", 80, 400),
    (0, "50u", 400, 600),
    (0, "200u", 600, 800),
    (1, "10u", 800, 1050),
    (1, "100u", 1050, 1130),
    (1, "1m", 1130, 1210),
    (1, "3m", 1210, 1290),
]
BOOST_END_US = 150
RANGE_STEP_US = 950
RAMP_US = 5
READ_STEP_US = 10
DRIFT_SPAN_US = 20

VOUT_TARGET = 1.2
VOUT_WINDOW = 0.05
# a state that moves more than this between the start-up's end and the operating point is another state
OP_SHIFT_LIMIT = 0.005
DRIVER_SHIFT_LIMIT = 0.01
DRIFT_LIMIT = 0.001
TRACE = {"vout1_v": "vout1", "vout2_v": "vout2", "vout3_v": "vout3", "vout4_v": "vout4",
         "g_v": "x1.xldo.g", "x_v": "x1.xldo.x", "bias_ok_v": "x1.xldo.bias_ok"}


def fail(message):
    print("loop_bench: %s" % message)
    sys.exit(1)


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def expand(path, seen=()):
    """The deck's text with every project .include replaced by the file itself."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and not os.path.isabs(match.group(1)):
            included = ROOT / match.group(1)
            if included in seen:
                raise ValueError("%s includes itself" % included)
            lines.append("* from %s" % match.group(1))
            lines.extend(expand(included, seen + (included,)))
        else:
            lines.append(line)
    return lines


def load_pwl():
    points = [(0, "0")]
    for _, load, start, read in LEVELS:
        points.append((start, points[-1][1]))
        points.append((start + RAMP_US, load))
    points.append((LEVELS[-1][3], LEVELS[-1][1]))
    return " ".join("%gu %s" % point for point in points)


def write_deck(name, title, body, params):
    head = [title,
            ".include %s" % os.environ["SIGNOFF_HEADER"],
            ".include %s" % os.environ["SIGNOFF_NETLIST"]]
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    head += [".param %s=%s" % (key, text) for key, text in params.items()
             if not re.search(r"^\.param\s+%s\s*=" % key, header, re.M | re.I)]
    path = Path(os.environ["SIGNOFF_DIR"]) / name
    path.write_text("\n".join(head + body) + "\n")
    return path


def run(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0:
        fail("ngspice stopped with code %d on %s" % (done.returncode, deck.name))
    # a failed operating point quietly becomes a short transient, which is no operating point
    if "Transient op started" in text:
        fail("the operating point of %s fell back to a transient" % deck.name)
    return text


def read_raw(path):
    """Variables and values of an ASCII raw file from ngspice's write."""
    text = path.read_text()
    header, _, data = text.partition("Values:\n")
    count = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
    names = re.search(r"Variables:\n(.*)", header, re.S).group(1).splitlines()[:count]
    names = [line.split()[1] for line in names]
    numbers = np.array(data.split(), dtype=object)
    # every point starts with its index
    table = numbers.reshape(-1, count + 1)[:, 1:].astype(float)
    return names, table


def column(names, node):
    for name in ("v(%s)" % node, node):
        if name in names:
            return names.index(name)
    raise KeyError("the start-up saved no %s" % node)


def nodesets(names, row):
    lines = []
    for name, volts in zip(names, row):
        if name == "time" or "#" in name or name.startswith("i("):
            continue
        node = name[2:-1] if name.startswith("v(") else name
        lines.append(".nodeset v(%s)=%.9g" % (node, volts))
    return lines


def wrapped(margin):
    """A margin in (-180, 180] deg."""
    return 180.0 - (180.0 - margin) % 360.0


def start_up(params):
    body = expand(COPIES_INC)
    body += ["VEN en_src 0 PWL(0 0 1u 0 1.1u {vdd})",
             "VRANGE range_src 0 PWL(0 0 %gu 0 %gu {vdd})" % (RANGE_STEP_US, RANGE_STEP_US + 1),
             "VBOOST boost_src 0 PWL(0 {vdd} %gu {vdd} %gu 0)" % (BOOST_END_US, BOOST_END_US + 1)]
    body += ["ILOAD%d vout%d 0 PWL(%s)" % (copy, copy, load_pwl()) for copy in range(1, 5)]
    # At the default reltol one copy of four once jumped to a false divider state (a tap at
    # 428 V) 20 us into the start-up, tt, phase 1. Every node is written, on a grid that
    # holds each read time.
    body += [".control", "set num_threads=1", "option reltol=1e-4",
             "tran %du %du 0 1u" % (READ_STEP_US, LEVELS[-1][3]),
             "linearize", "set filetype=ascii", "write start.raw", ".endc", ".end"]
    deck = write_deck("start.sp", "* AUREL loop bench, start-up of the open-loop copies", body, params)
    run(deck)
    raw = deck.with_name("start.raw")
    if not raw.exists():
        fail("the start-up wrote no %s" % raw.name)
    names, table = read_raw(raw)
    time = table[:, names.index("time")]
    if time[-1] < LEVELS[-1][3] * 1e-6 * (1 - 1e-9):
        fail("the start-up ended at %g s" % time[-1])

    # every copy must start from the off state, the one state with EN low
    vdd = float(os.environ["SIGNOFF_VDD"])
    for copy in range(1, 5):
        gate = table[0, column(names, "x%d.xldo.g" % copy)]
        bias_ok = table[0, column(names, "x%d.xldo.bias_ok" % copy)]
        if gate < vdd - 0.05 or bias_ok > 0.1:
            fail("copy %d did not start from the regulator off (G %.3f V, bias_ok %.3f V)"
                 % (copy, gate, bias_ok))
    trace = {name: table[:, column(names, node)] for name, node in TRACE.items()}

    # the raw file holds every node, so only a trace of the copy's main nodes is kept
    columns = ["time_us"] + list(trace)
    rows = np.column_stack([time * 1e6] + list(trace.values()))
    np.savetxt(raw.with_name("start_trace.csv"), rows, fmt="%.6g", delimiter=",", header=",".join(columns),
               comments="")
    raw.unlink()
    return names, table, time


def main():
    phase = os.environ.get("SIGNOFF_PHASE")
    if phase is None:
        fail("SIGNOFF_PHASE is not set")
    params = {"phase": phase}
    directory = Path(os.environ["SIGNOFF_DIR"])
    kit_init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/ngspice/spinit"
    (directory / ".spiceinit").write_text(kit_init.read_text() + "set num_threads=1\nset numdgt=10\n")

    names, table, time = start_up(params)
    vout_columns = [column(names, copy) for copy in COPIES]
    margins = {0: {"fb": [], "cmp": [], "fc": []}, 1: {"fb": [], "cmp": [], "fc": []}}
    vouts = []
    for range_, load, _, read in LEVELS:
        row = np.argmin(np.abs(time - read * 1e-6))
        before = np.argmin(np.abs(time - (read - DRIFT_SPAN_US) * 1e-6))
        vout_tran = table[row, vout_columns]
        drift = table[row, vout_columns] - table[before, vout_columns]
        label = "%s_%s" % ("eco" if range_ == 0 else "normal", load)
        print("%s: VOUT %s V at %d us into the start-up, moving %s mV over the last %d us"
              % (label, " ".join("%.4f" % level for level in vout_tran), read,
                 " ".join("%.3f" % (step * 1e3) for step in drift), DRIFT_SPAN_US))
        if np.any(np.abs(vout_tran - VOUT_TARGET) > VOUT_WINDOW):
            fail("%s: a copy did not regulate in the start-up" % label)
        if np.any(np.abs(drift) > DRIFT_LIMIT):
            fail("%s had not settled when read" % label)
        (directory / ("state_%s.inc" % label)).write_text("\n".join(nodesets(names, table[row])) + "\n")

        body = [".param range=%d load=%s" % (range_, load), ".include state_%s.inc" % label]
        body += expand(LOOP_DECK)
        deck = write_deck("loop_%s.sp" % label, "* AUREL loop gain, %s, phase %s" % (label, phase),
                          body, params)
        text = run(deck)
        written = directory / "loop_ac.dat"
        if not written.exists():
            fail("%s wrote no loop_ac.dat" % label)
        written.replace(directory / ("loop_ac_%s.dat" % label))
        figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M))
        wanted = ["op_" + copy for copy in COPIES] + ["op_g", "op_x", "fc_fb_hz", "pm_fb_deg", "fc_cmp_hz", "pm_cmp_deg"]
        missing = [name for name in wanted if name not in figures]
        if missing:
            fail("%s printed no %s" % (label, ", ".join(missing)))
        for copy, level in zip(COPIES, vout_tran):
            vout_op = float(figures["op_" + copy])
            vouts.append(vout_op)
            if abs(vout_op - VOUT_TARGET) > VOUT_WINDOW:
                fail("%s linearised about VOUT %.4f V in %s" % (label, vout_op, copy))
            if abs(vout_op - level) > OP_SHIFT_LIMIT:
                fail("%s: the operating point of %s (VOUT %.4f V) is not its start-up state (%.4f V)"
                     % (label, copy, vout_op, level))
        for node in ("g", "x"):
            shift = float(figures["op_" + node]) - table[row, column(names, "x1.xldo." + node)]
            if abs(shift) > DRIVER_SHIFT_LIMIT:
                fail("%s: %s moved %.1f mV from its start-up state at the operating point"
                     % (label, node.upper(), shift * 1e3))
        # With CMP broken the main loop alone is not stable, so the phase can wrap once
        # through +180 deg below the crossing (normal, 10 uA) and the margin is read modulo 360.
        pm_fb = wrapped(float(figures["pm_fb_deg"]))
        pm_cmp = wrapped(float(figures["pm_cmp_deg"]))
        print("%s: VOUT at the operating point %s V; fc_fb %s Hz pm_fb %.4g deg, fc_cmp %s Hz pm_cmp %.4g deg"
              % (label, " ".join(figures["op_" + copy] for copy in COPIES), figures["fc_fb_hz"],
                 pm_fb, figures["fc_cmp_hz"], pm_cmp))
        margins[range_]["fb"].append(pm_fb)
        margins[range_]["cmp"].append(pm_cmp)
        margins[range_]["fc"].append(float(figures["fc_fb_hz"]))

    print("vout_op_min_v = %.6f" % min(vouts))
    print("vout_op_max_v = %.6f" % max(vouts))
    for range_, name in ((0, "eco"), (1, "normal")):
        fb = min(margins[range_]["fb"])
        cmp = min(margins[range_]["cmp"])
        print("pm_%s_deg = %.4g" % (name, min(fb, cmp)))
        print("pm_%s_fb_deg = %.4g" % (name, fb))
        print("pm_%s_cmp_deg = %.4g" % (name, cmp))
        # local loop damping from its margin, by the second-order rule zeta = PM/100
        print("zeta_local_%s = %.4g" % (name, cmp / 100))
        print("fc_%s_max_hz = %.4g" % (name, max(margins[range_]["fc"])))


if __name__ == "__main__":
    main()
