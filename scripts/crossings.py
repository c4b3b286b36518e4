"""Run each block's shortest bench, regulate, the overload bench and the loop at the corner
crossings, and write doc/crossings.md.

usage: crossings.py [-j JOBS] [--out build/crossings] [--bench NAME ...]
With --bench, only those benches run, and their rows replace the same benches' rows in
doc/crossings.md; every other row keeps the commit it names.
"""
import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "bench/crossings.toml"
DOC = Path("doc/crossings.md")
CORNERS = ["ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs", "ss_passive_low", "ff_passive_high"]
SUPPLIES = ["1.45", "1.95"]

# The loop bench takes minutes a run, so it runs only where the local loop through Cc was
# found short of margin, with the drawn amplifier and divider, in both chopper phases.
ONLY = {"loop": {"corners": ["ss_room"], "at": {"vdd": ["1.95"], "phase": ["0", "1"]}, "drawn": True}}

RESULT = re.compile(r"^(\w+) (\w+)((?: \w+=[\d.]+)*): (.*)$")
HEADER = "| Bench | Corner | Conditions | Netlist | Commit | Figures |"


def benches():
    return [bench["name"] for bench in tomllib.load(open(CONFIG, "rb"))["bench"]]


def limits():
    """Row limits by figure, from the sign-off configuration and its locked limits."""
    found = {}
    for path in ("signoff/aurel.limits.toml", "signoff/aurel.toml"):
        for row in tomllib.load(open(path, "rb")).get("spec", []):
            found[row["figure"]] = (row["name"], row.get("min"), row.get("max"), row.get("statistic"))
    return found


def plan(bench):
    """Corners, swept conditions and whether the drawn blocks are simulated, for one bench."""
    special = ONLY.get(bench, {})
    at = special.get("at", {"vdd": SUPPLIES})
    return special.get("corners", CORNERS), at, special.get("drawn", False)


def run(bench, corner, out):
    _, at, drawn = plan(bench)
    folder = Path(out) / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(folder)]
    for name, values in at.items():
        command += ["--at", f"{name}={','.join(values)}"]
    if not drawn:
        command.append("--schematic")
    done = subprocess.run(command, capture_output=True, text=True)
    rows = []
    for line in done.stdout.splitlines():
        match = RESULT.match(line.strip())
        if match and match.group(1) == bench and match.group(2) == corner:
            figures = dict(pair.split("=", 1) for pair in match.group(4).split(", "))
            rows.append((match.group(3).strip(), figures))
    expected = 1
    for values in at.values():
        expected *= len(values)
    # signoff sim exits non-zero when a figure misses its row, which the table marks itself
    missed = re.search(r"^row \w+, missed", done.stdout, re.M)
    if len(rows) != expected or (done.returncode != 0 and not missed):
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        rows.append(("", {"error": " / ".join(tail) or f"exit {done.returncode}"}))
    return bench, corner, rows


def judge(bench, name, value, bounds):
    key = f"{bench}.{name}"
    if key not in bounds:
        return ""
    row, low, high, statistic = bounds[key]
    if statistic:
        return ""
    number = float(value)
    if (low is not None and number < low) or (high is not None and number > high):
        return f" (misses {row})"
    return ""


def kept_rows(rerun):
    """Rows of doc/crossings.md whose bench is not being rerun."""
    if not DOC.exists():
        return []
    lines = DOC.read_text().splitlines()
    if HEADER not in lines:
        raise SystemExit(f"{DOC} has no table headed {HEADER!r}; run every bench to write it afresh")
    rows = [line for line in lines[lines.index(HEADER) + 2:] if line.startswith("| ")]
    return [line for line in rows if line.split("|")[1].strip() not in rerun]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=4)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--bench", nargs="+", help="rerun only these benches")
    options = parser.parse_args()

    every = benches()
    chosen = options.bench or every
    unknown = sorted(set(chosen) - set(every))
    if unknown:
        raise SystemExit(f"{CONFIG} has no bench {', '.join(unknown)}")
    kept = kept_rows(set(chosen)) if options.bench else []

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True).stdout.strip()
    label = (commit or "unknown") + (" with changes" if dirty else "")

    bounds = limits()
    jobs = [(bench, corner) for bench in chosen for corner in plan(bench)[0]]
    with ThreadPoolExecutor(options.j) as pool:
        results = list(pool.map(lambda job: run(*job, options.out), jobs))

    lines = []
    for bench, corner, rows in results:
        netlist = "extracted ea, fb" if plan(bench)[2] else "schematic"
        for conditions, figures in rows:
            if "error" in figures:
                lines.append(f"| {bench} | {corner} | {conditions} | {netlist} | {label} | no value: {figures['error']} |")
                continue
            cells = [f"{name} {value}{judge(bench, name, value, bounds)}" for name, value in figures.items()]
            lines.append(f"| {bench} | {corner} | {conditions} | {netlist} | {label} | {'; '.join(cells)} |")

    order = {name: index for index, name in enumerate(every)}
    rows = sorted(kept + lines, key=lambda line: order.get(line.split("|")[1].strip(), len(order)))
    misses = sum("no value:" in line or "(misses " in line for line in rows)
    text = [
        "# Corner crossings",
        "",
        "Generated by scripts/crossings.py (`make crossings`); do not edit by hand.",
        f"Last written on {datetime.date.today()}. Each row names the commit it was run on, with",
        "nominal mismatch. Corners are defined in bench/crossings.toml, where ss_cold and ff_hot are",
        "the sign-off's own. The block benches, regulate and overload run at both ends of the supply",
        "range on the schematics. The loop runs at ss, 27 C and 1.95 V in both chopper phases with",
        "aurel_ea and aurel_fb extracted, as in the sign-off. A figure that a row of the sign-off",
        "names is marked where it misses that row's limit.",
        "",
        f"Runs without a value or with a missed row: {misses}.",
        "",
        HEADER,
        "|---|---|---|---|---|---|",
    ] + rows
    DOC.write_text("\n".join(text) + "\n")
    print(f"{DOC}: {len(lines)} runs written, {len(kept)} kept, {misses} without a value or missing a row")
    return 0


if __name__ == "__main__":
    sys.exit(main())
