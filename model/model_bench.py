#!/usr/bin/env python3
"""Model bench: one sample's chopped and held output errors, the block runs, then the model."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import aurel_model as model  # noqa: E402

ROOT = Path.cwd()
ERROR_DECK = ROOT / "bench" / "model_error.sp"
AMPLIFIER_DECK = ROOT / "bench" / "model_amplifier.sp"
DIVIDER_DECK = ROOT / "bench" / "model_divider.sp"
START_DECK = ROOT / "bench" / "model_noise_start.sp"
NOISE_DECK = ROOT / "bench" / "model_noise.sp"
RESPONSE_DECK = ROOT / "bench" / "model_response.sp"

VOUT_TARGET = 1.2
VOUT_WINDOW = 0.2
START_DRIFT_LIMIT_MV = 0.5
OP_SHIFT_LIMIT = 0.002
# the eco start-up's phase A state, 5 us before its clock steps to phase B
STATE_AT = 350e-6
# the amplifier deck's window, two whole periods once settled
AMPLIFIER_START = 160e-6
AMPLIFIER_STOP = 180e-6
# input-referred, so 0.1 mV at VOUT
AMPLIFIER_SETTLE_MV = 0.05
# below this share of 4kTR at FB the kit's poly resistors count as silent in .noise
SILENT_SHARE = 0.1
NOISE_CELLS = ("aurel_ea", "aurel_fb")
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+", re.I)


def fail(message):
    print("model_bench: %s, no model figure" % message)
    sys.exit(1)


def expand(path, seen=()):
    """A deck's lines with every project .include read in."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and not os.path.isabs(match.group(1)):
            included = ROOT / match.group(1)
            if included in seen:
                raise ValueError("%s includes itself" % included)
            lines.extend(expand(included, seen + (included,)))
        else:
            lines.append(line)
    return lines


def write_deck(name, source, netlist, extra=()):
    lines = expand(source)
    deck = [lines[0], ".include %s" % os.environ["SIGNOFF_HEADER"], ".include %s" % netlist]
    deck += list(extra) + lines[1:]
    path = Path(os.environ["SIGNOFF_DIR"]) / name
    path.write_text("\n".join(deck) + "\n")
    return path


def run(deck, wanted, op_check=False):
    """Run a deck and return its printed figures, failing on any missing one."""
    log = deck.with_suffix(".log")
    before = os.times()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                              stderr=subprocess.STDOUT)
    after = os.times()
    text = log.read_text()
    if done.returncode != 0:
        fail("ngspice stopped with code %d on %s" % (done.returncode, deck.name))
    if op_check and "Transient op started" in text:
        fail("the operating point of %s fell back to a transient" % deck.name)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}
    missing = [name for name in wanted if name not in figures]
    if missing:
        fail("%s printed no %s" % (deck.name, ", ".join(missing)))
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    print("%s: %.1f s of CPU" % (deck.name, cpu))
    return figures


def columns(path, count):
    """wrdata's columns, one (scale, value) pair a vector, as arrays."""
    if not path.exists():
        fail("%s was not written" % path.name)
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * count or table.shape[0] < 3:
        fail("%s holds %s values, not %d vectors" % (path.name, table.shape, count))
    return table[:, 0], [table[:, 2 * k + 1] for k in range(count)]


def logical_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def kit_resistors(lines):
    """Kit resistor instances inside the noise cells: (line index, r0, r1, model and sizes)."""
    found = []
    cell = None
    for index, line in enumerate(lines):
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
        elif words[0].lower() == ".ends":
            cell = None
        elif cell in NOISE_CELLS and words[0][:1] in "Xx":
            names = [k for k, word in enumerate(words) if RESISTOR.fullmatch(word)]
            if names:
                key = " ".join(words[names[0]:])
                found.append((index, words[1], words[2], key))
    return found


def resistor_values(resistors, netlist):
    """Each kind of resistor's value at this corner, from its own operating point at 1 V."""
    kinds = sorted({key for *_, key in resistors})
    body = ["* AUREL model bench, values of the kit resistors the noise deck makes noisy"]
    for number, key in enumerate(kinds):
        body += ["XR%d r%d 0 0 %s" % (number, number, key), "VR%d r%d 0 1" % (number, number)]
    body += [".control", "set num_threads=1", "op"]
    for number in range(len(kinds)):
        body += ["let value = 1/(-i(vr%d))" % number, "echo \"resistor_%d = $&value\"" % number]
    body += [".endc", ".end"]
    source = Path(os.environ["SIGNOFF_DIR"]) / "resistors_body.sp"
    source.write_text("\n".join(body) + "\n")
    figures = run(write_deck("resistors.sp", source, netlist), ["resistor_%d" % k for k in range(len(kinds))])
    values = {key: figures["resistor_%d" % number] for number, key in enumerate(kinds)}
    if any(value <= 0 for value in values.values()):
        fail("a kit resistor read a value of zero or less")
    return values


def noisy_netlist(netlist, directory):
    """The netlist with a 4kT/R current across every kit resistor of the amplifier and divider.

    Each current comes from a plain resistor of the same value on a node of its own, through
    a transconductance of 1/R. It carries no DC, so the operating point is unchanged.
    """
    lines = logical_lines(Path(netlist).read_text())
    resistors = kit_resistors(lines)
    if not resistors:
        fail("no kit resistor found in %s" % ", ".join(NOISE_CELLS))
    values = resistor_values(resistors, netlist)
    extra = {}
    for number, (index, first, second, key) in enumerate(resistors):
        value = values[key]
        extra[index] = ["RNZ%d nz%d 0 %.6g" % (number, number, value),
                        "GNZ%d %s %s nz%d 0 %.6g" % (number, first, second, number, 1 / value)]
    out = []
    for index, line in enumerate(lines):
        out.append(line)
        out.extend(extra.get(index, []))
    path = directory / "cells_noisy.spice"
    path.write_text("\n".join(out) + "\n")
    return path, len(resistors)


def read_raw_row(path, at):
    """Names and the row at time `at` of an ASCII raw file."""
    text = path.read_text()
    header, _, data = text.partition("Values:\n")
    count = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
    names = [line.split()[1] for line in re.search(r"Variables:\n(.*)", header, re.S).group(1).splitlines()[:count]]
    if names[0] != "time":
        fail("%s does not start with time" % path.name)
    numbers = data.split()
    rows = len(numbers) // (count + 1)
    table = np.array(numbers[:rows * (count + 1)], dtype=float).reshape(rows, count + 1)[:, 1:]
    index = np.argmin(np.abs(table[:, 0] - at))
    if rows < 1 or abs(table[index, 0] - at) > 1e-9:
        fail("%s holds no point at %g s" % (path.name, at))
    return names, list(table[index])


def error_runs(netlist):
    wanted = []
    for run_name in ("chopped", "held_a", "held_b"):
        wanted += ["error_%s_mv" % run_name, "boost_ratio_%s" % run_name, "drift_%s_mv" % run_name]
    figures = run(write_deck("error.sp", ERROR_DECK, netlist), wanted)
    for run_name in ("chopped", "held_a", "held_b"):
        if figures["boost_ratio_%s" % run_name] > 0.5:
            fail("boost was still high at 160 us in the %s run" % run_name)
    return figures


def amplifier_run(netlist, vdd):
    """The amplifier block's chopped and held offsets, its phase shares and its chopping residual."""
    wanted = []
    for run_name in ("chopped", "held_a", "held_b"):
        wanted += ["amp_%s_mv" % run_name, "amp_drift_%s_mv" % run_name, "amp_fb_%s_mv" % run_name]
    figures = run(write_deck("amplifier.sp", AMPLIFIER_DECK, netlist), wanted)
    for run_name in ("chopped", "held_a", "held_b"):
        if abs(figures["amp_drift_%s_mv" % run_name]) > AMPLIFIER_SETTLE_MV:
            fail("the amplifier's %s offset still moved %.4f mV in its last 20 us"
                 % (run_name.replace("_", " "), figures["amp_drift_%s_mv" % run_name]))
    time_s, (p1, p2) = columns(Path(os.environ["SIGNOFF_DIR"]) / "amplifier_clocks.txt", 2)
    try:
        model.check_window(time_s, AMPLIFIER_START, AMPLIFIER_STOP)
        shares = model.phase_shares(time_s, p1, p2, vdd, AMPLIFIER_START, AMPLIFIER_STOP)
        residual = model.chopper_residual(figures["amp_chopped_mv"] * 1e-3, figures["amp_held_a_mv"] * 1e-3,
                                          figures["amp_held_b_mv"] * 1e-3, shares[0], shares[1])
    except model.ModelError as error:
        fail("amplifier run: %s" % error)
    return shares, residual, figures


def divider_silent(netlist, temp):
    figures = run(write_deck("divider.sp", DIVIDER_DECK, netlist),
                  ["divider_current_a", "divider_fb_v", "divider_density_v"])
    current = figures["divider_current_a"]
    level = figures["divider_fb_v"]
    if current <= 0 or not 0 < level < VOUT_TARGET:
        fail("the divider's operating point is off (%g A, FB %g V)" % (current, level))
    thevenin = (VOUT_TARGET - level) * level / (VOUT_TARGET * current)
    share = figures["divider_density_v"] ** 2 / model.thermal_density(thevenin, temp)
    print("divider: %.4g kOhm at FB, .noise gives %.3g of its 4kTR" % (thevenin / 1e3, share))
    return share < SILENT_SHARE, thevenin, share


def eco_runs(netlist, directory):
    wanted = ["eco_held_a_v", "eco_drift_a_mv", "eco_held_b_v", "eco_drift_b_mv"]
    start = run(write_deck("noise_start.sp", START_DECK, netlist), wanted)
    for phase in ("a", "b"):
        if abs(start["eco_held_%s_v" % phase] - VOUT_TARGET) > VOUT_WINDOW:
            fail("eco start-up in phase %s ended at VOUT %.4f V" % (phase.upper(), start["eco_held_%s_v" % phase]))
        if abs(start["eco_drift_%s_mv" % phase]) > START_DRIFT_LIMIT_MV:
            fail("eco start-up in phase %s still moving %.3f mV a 20 us"
                 % (phase.upper(), start["eco_drift_%s_mv" % phase]))
    raw = directory / "start.raw"
    if not raw.exists():
        fail("the start-up wrote no start.raw")
    names, state = read_raw_row(raw, STATE_AT)
    nodesets = []
    for name, volts in zip(names, state):
        if name == "time" or "#" in name or name.startswith("i("):
            continue
        node = name[2:-1] if name.startswith("v(") else name
        nodesets.append(".nodeset v(%s)=%.9g" % (node, volts))
    raw.unlink()

    # the state linearised about must be the start-up's own
    for deck, source, level in (("noise.sp", NOISE_DECK, "noise_vout_v"),
                                ("response.sp", RESPONSE_DECK, "response_vout_v")):
        figures = run(write_deck(deck, source, netlist, nodesets), [level], op_check=True)
        if abs(figures[level] - start["eco_held_a_v"]) > OP_SHIFT_LIMIT:
            fail("%s linearised about VOUT %.4f V, not the start-up's %.4f V"
                 % (deck, figures[level], start["eco_held_a_v"]))
    frequency, (output_density, input_density) = columns(directory / "noise.txt", 2)
    response_frequency, (real, imaginary) = columns(directory / "response.txt", 2)
    return start, frequency, input_density, output_density, response_frequency, real + 1j * imaginary


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if name not in os.environ:
            fail("%s is not set" % name)
    directory = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    kit_init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/ngspice/spinit"
    (directory / ".spiceinit").write_text(kit_init.read_text() + "set num_threads=1\nset numdgt=10\n")

    # transistors, one session
    errors = error_runs(netlist)
    held_a = errors["error_held_a_mv"] * 1e-3
    held_b = errors["error_held_b_mv"] * 1e-3
    chopped = errors["error_chopped_mv"] * 1e-3

    # block runs
    (share_a, share_b, dead), residual, amplifier = amplifier_run(netlist, vdd)
    silent, thevenin, share = divider_silent(netlist, temp)
    noise_netlist = netlist
    if silent:
        noise_netlist, count = noisy_netlist(netlist, directory)
        print("the kit's poly resistors make no noise in .noise, so 4kT/R is added across %d of them" % count)
    eco, frequency, input_density, output_density, response_frequency, response = eco_runs(noise_netlist, directory)
    eco_a = eco["eco_held_a_v"] - VOUT_TARGET
    eco_b = eco["eco_held_b_v"] - VOUT_TARGET

    # the model
    try:
        terms = model.chopped_error(held_a, held_b, share_a, share_b, residual)
        ripple = model.ripple_pp(eco_a, eco_b, response_frequency, response)
        noise = model.output_noise(frequency, input_density, output_density)
    except model.ModelError as error:
        fail(str(error))

    rows = np.column_stack([noise["frequency"], noise["density"]])
    np.savetxt(directory / "noise_density.csv", rows, fmt="%.6g", delimiter=",",
               header="freq_hz,vout_v_per_rthz", comments="")
    (directory / "model_sample.csv").write_text(
        "held_a_mv,held_b_mv,chopped_mv,predicted_mv\n%.6f,%.6f,%.6f,%.6f\n"
        % (held_a * 1e3, held_b * 1e3, chopped * 1e3, terms["predicted"] * 1e3))

    print("transistors, normal range, 100 uA: held A %.4f mV, held B %.4f mV, chopped %.4f mV"
          % (held_a * 1e3, held_b * 1e3, chopped * 1e3))
    print("amplifier block, unity loop, on X: held A %.4f mV, held B %.4f mV, chopped %.4f mV "
          "(FB against VREF %.4f, %.4f and %.4f mV)"
          % (amplifier["amp_held_a_mv"], amplifier["amp_held_b_mv"], amplifier["amp_chopped_mv"],
             amplifier["amp_fb_held_a_mv"], amplifier["amp_fb_held_b_mv"], amplifier["amp_fb_chopped_mv"]))
    print("model terms: phase A %.4f mV, phase B %.4f mV, dead time %.4f mV, chopping residual %.4f mV "
          "(unchopped share %.4f mV, duty %.4f mV; shares %.5f, %.5f, %.5f)"
          % (terms["phase_a"] * 1e3, terms["phase_b"] * 1e3, terms["dead_time"] * 1e3,
             terms["residual"] * 1e3, terms["unchopped"] * 1e3, terms["duty"] * 1e3, share_a, share_b, dead))
    print("model, eco at 50 uA: held A %.4f mV, held B %.4f mV" % (eco_a * 1e3, eco_b * 1e3))
    print("model: " + model.NOISE_NOTE)
    print("model noise: 1/f fit %.4g V^2, white %.4g V^2/Hz at the input; divider %.4g kOhm at FB"
          % (noise["flicker"], noise["white"], thevenin / 1e3))
    print("Figure from the transistors (chopped run of this session):")
    print("transistor_error_mv = %.6f" % (chopped * 1e3))
    print("Figures from the model (Python model on block simulations at this corner and sample):")
    print("model_error_mv = %.6f" % (terms["predicted"] * 1e3))
    print("agreement_mv = %.6f" % abs(terms["predicted"] * 1e3 - chopped * 1e3))
    print("residual_mv = %.6f" % (terms["residual"] * 1e3))
    print("ripple_model_mv = %.6f" % (ripple * 1e3))
    print("noise_uvrms = %.6f" % (noise["rms"] * 1e6))


if __name__ == "__main__":
    main()
