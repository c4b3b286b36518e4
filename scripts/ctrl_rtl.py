#!/usr/bin/env python3
"""Icarus testbench of aurel_ctrl on the RTL and on the synthesized netlist."""
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/aurel_ctrl.sv"
NETLIST = ROOT / "build/ctrl/aurel_ctrl.v"
BENCH = [ROOT / "bench/ctrl_tb.sv", ROOT / "bench/ctrl_model.sv"]

# the sequence, then power-up resets from CLK low or high and bias_ok low or high
TESTS = [("sequence", ["+test=sequence"])] + [
    (f"reset_clock{clock}_bias{bias}", ["+test=reset", f"+clock_high={clock}", f"+bias_high={bias}"])
    for clock in (0, 1) for bias in (0, 1)
]

# vvp reports some run-time faults on stdout and still exits with 0
TROUBLE = re.compile(r"\b(ERROR|FATAL|error|fatal)\b")

SUMMARY = re.compile(r"^ctrl_tb (\w+) done: (\d+) checks, (\d+) mismatches, (\d+) unknown outputs$", re.M)


class BenchError(Exception):
    pass


def summary(text, test):
    """(checks, mismatches, unknowns) of one testbench run, which must have reached its end."""
    found = [match for match in SUMMARY.finditer(text) if match[1] == test]
    if len(found) != 1:
        raise BenchError(f"the {test} test printed {len(found)} summary lines, so it did not run to its end")
    checks, mismatches, unknowns = (int(value) for value in found[0].groups()[1:])
    if checks == 0:
        raise BenchError(f"the {test} test made no checks")
    return checks, mismatches, unknowns


def icarus():
    """iverilog and vvp from one installation, version 13 or later."""
    compiler = shutil.which(os.environ.get("IVERILOG", "iverilog"))
    if not compiler:
        raise BenchError("iverilog is not on the PATH")
    runner = Path(compiler).with_name("vvp")
    if not runner.exists():
        raise BenchError(f"no vvp beside {compiler}")
    version = subprocess.run([compiler, "-V"], capture_output=True, text=True).stdout
    found = re.search(r"Icarus Verilog version (\d+)", version)
    if not found or int(found[1]) < 13:
        raise BenchError(f"{compiler} is not Icarus Verilog 13 or later: {version.splitlines()[:1]}")
    return compiler, str(runner)


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def run(command, log):
    done = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"{Path(command[0]).name} exited with {done.returncode}; see {log}")
    if trouble := TROUBLE.search(done.stdout + done.stderr):
        raise BenchError(f"{Path(command[0]).name} printed {trouble[0]}; see {log}")
    return done.stdout


def views():
    """Compile arguments of the RTL and of the gate netlist with the kit's functional cell models."""
    netlist = [NETLIST, *cell_models()]
    for path in [RTL, *BENCH, *netlist]:
        if not path.is_file():
            raise BenchError(f"missing {path}")
    return {
        "rtl": [RTL],
        "netlist": ["-DNETLIST", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", *netlist],
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="ctrl_rtl_"))
    folder.mkdir(parents=True, exist_ok=True)
    failures = unknowns = 0
    try:
        compiler, runner = icarus()
        for view, sources in views().items():
            image = folder / f"{view}.vvp"
            run([compiler, "-g2012", "-s", "ctrl_tb", "-o", image, *BENCH, *sources], folder / f"{view}_compile.log")

            for name, arguments in TESTS:
                test = arguments[0].split("=")[1]
                text = run([runner, "-n", image, *arguments], folder / f"{view}_{name}.log")
                checks, mismatches, unknown = summary(text, test)
                failures += mismatches
                unknowns += unknown
                print(f"{view} {' '.join(arguments)}: {checks} checks, {mismatches} mismatches, {unknown} unknown outputs")
    except BenchError as error:
        print(f"ctrl_rtl: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
