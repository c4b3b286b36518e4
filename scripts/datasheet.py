#!/usr/bin/env python3
"""Writes the generated tables of doc/datasheet.md from the folders of one sign-off run."""
import argparse
import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import results_table  # noqa: E402

# configuration and its folder under the run
CONFIGS = [(config, Path(config).stem) for config in results_table.CONFIGS]
PENDING = "signoff/pending"
SECTIONS = ("ranges", "other", "error")

# side by side, as parameter, eco row and normal row
# A row that covers both ranges (BOTH) shows its worst in either column.
BOTH = "both"
LOAD = ("Load current", "0 to 200 uA", "0 to 3 mA")
RANGES = [
    ("Quiescent current at no load, tt", "iq_eco", "iq_normal"),
    ("Output error, chopper running, 100 uA, |mean| + 3 sigma over 30 samples", None, "output_error"),
    ("Output error, chopper held in phase A, 100 uA, mean plus or minus 3 sigma over 30 samples (stretch)", None, "output_error_held"),
    ("Output error at 1 mA, tt", None, "function_tt"),
    ("Worst settled output error, no load to full load", BOTH, "function"),
    ("Output at 1.45 V input and 3 mA (dropout)", None, "dropout"),
    ("Undershoot, 0.1 to 3 mA in 10 us", None, "undershoot"),
    ("Peak VOUT rise after a load release", BOTH, "release_peak"),
    ("Ripple, peak-to-peak (eco 50 uA over 30 samples, normal 3 mA)", "ripple", "ripple_normal"),
    ("Phase margin, chopper held in either phase, 10 uA to full load", "pm_eco", "pm_normal"),
    ("Start-up from EN to within 1%, at no load", "startup", None),
    ("Overshoot during start-up, at no load", "startup_overshoot", None),
    ("Output noise, 10 Hz to 100 kHz (stretch)", "noise", None),
    ("VOUT excursion on a RANGE change under 100 uA, either way", BOTH, "range_change"),
    ("Recovery from an overload (eco 2 mA, normal 20 mA, 20 us)", BOTH, "overload_recovery"),
]
MODEL_BENCHES = {"model"}
# command benches of the logic, which simulate no SPICE cell
LOGIC_BENCHES = {"ctrl_rtl": "RTL and gate netlist (Icarus)", "ctrl_flow": "routed logic (OpenROAD)"}


class SheetError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SheetError(f"{what}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise SheetError(f"{what}: {text!r} is not finite")
    return value


def margin(row, value):
    """Distance inside the row's limits, negative outside, None for a row without limits."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides) if sides else None


def worst(row, values):
    """The (value, where) of least margin, or of largest magnitude for a row without limits."""
    if not values:
        raise SheetError(f"{row['name']}: no values to pick a worst from")
    if margin(row, values[0][0]) is None:
        return max(values, key=lambda pair: abs(pair[0]))
    return min(values, key=lambda pair: margin(row, pair[0]))


def read_values(path):
    """{row: [(value, where)]} and {row: netlist label} from a run's values.csv."""
    if not path.is_file():
        raise SheetError(f"{path} is missing")
    values, netlists = {}, {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise SheetError(f"{path}: unexpected header {reader.fieldnames}")
        for line, record in enumerate(reader, 2):
            if None in record.values() or None in record:
                raise SheetError(f"{path}:{line}: wrong number of fields")
            if not record["row"] or not record["where"]:
                raise SheetError(f"{path}:{line}: empty row or where")
            value = number(record["value"], f"{path}:{line}")
            values.setdefault(record["row"], []).append((value, record["where"]))
            netlists.setdefault(record["row"], set()).add(record["netlist"])
    return values, netlists


def read_table(path):
    """{about: (worst text, status)} from a run's table.md."""
    if not path.is_file():
        raise SheetError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit | Worst |"):
        raise SheetError(f"{path}: not a sign-off table")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise SheetError(f"{path}: cannot read {line!r}")
        table[cells[0]] = (cells[2], cells[7])
    return table


def read_pending(path):
    if not Path(path).is_file():
        raise SheetError(f"{path} is missing")
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip():
            keys.add(line.split()[0])
    return keys


def netlist_label(folder, bench):
    """How the run simulated the project's cells in this bench, from its runs' cells.spice."""
    if bench in MODEL_BENCHES:
        return "model"
    if bench in LOGIC_BENCHES:
        if not (folder / "spec" / bench).is_dir():
            raise SheetError(f"no run of bench {bench} under {folder / 'spec'}")
        return LOGIC_BENCHES[bench]
    files = sorted((folder / "spec" / bench).glob("*/cells.spice"))
    if not files:
        raise SheetError(f"no run of bench {bench} under {folder / 'spec'}")
    extracted, defined = set(), set()
    for path in files:
        text = path.read_text()
        extracted |= set(re.findall(r"^\* (aurel_\w+), extracted by ", text, re.M))
        # A block's own configuration leaves the neighbours that a deck includes in run.sp.
        deck = path.with_name("run.sp")
        if deck.is_file():
            text += deck.read_text()
        defined |= set(re.findall(r"^\.subckt\s+(aurel_\w+)", text, re.M | re.I))
    if not defined:
        raise SheetError(f"{files[0]} defines none of the project's cells")
    blocks = sorted(extracted & defined)
    if not blocks:
        return "schematic"
    if blocks == sorted(defined):
        return "extracted"
    return "extracted " + ", ".join(name.replace("aurel_", "") for name in blocks)


def short(value):
    return f"{value:.4g}"


def place(where):
    """The corner and conditions of a value, as 'ff_hot, 1.95 V' or 'tt, phase B'."""
    words = where.split(",")[0].split()
    shown = words[:1]
    plain = False
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if name == "vdd":
            shown.append(f"{float(value):g} V")
        elif name == "phase":
            shown.append("phase " + "AB"[int(float(value))])
        elif plain:
            shown[-1] += " " + word
        else:
            shown.append(word)
        plain = not equals
    return ", ".join(shown)


def escaped(text):
    return str(text).replace("|", r"\|")


class Run:
    """The rows, figures and statuses of one sign-off run over every configuration."""

    def __init__(self, root):
        self.rows, self.values, self.status, self.netlist, self.config = {}, {}, {}, {}, {}
        for config, name in CONFIGS:
            folder = Path(root) / name
            _, rows = results_table.rows_of(config)
            values, _ = read_values(folder / "spec" / "values.csv")
            table = read_table(folder / "spec" / "table.md")
            for row in rows:
                key = row["name"]
                about = row.get("about", key)
                if about not in table:
                    raise SheetError(f"row {key} is not in {folder / 'spec' / 'table.md'}")
                shown, status = table[about]
                status = status.removesuffix(" (stretch)")
                found = values.get(key, [])
                if status == "not measured":
                    if found or shown:
                        raise SheetError(f"row {key} is not measured in table.md but has values")
                else:
                    if not found:
                        raise SheetError(f"row {key} has no values in {folder / 'spec' / 'values.csv'}")
                    picked = worst(row, found)[0]
                    if margin(row, picked) is not None and number(shown, f"{key} in table.md") != number(f"{picked:.5g}", key):
                        raise SheetError(f"row {key}: worst {picked:.5g} in values.csv, {shown} in table.md")
                self.rows[key], self.values[key], self.status[key], self.config[key] = row, found, status, name
                bench = row["figure"].split(".")[0]
                self.netlist[key] = netlist_label(folder, bench) if found or bench in MODEL_BENCHES else "not run"

    def judged(self, key, pending):
        """met, missed, measured or not measured, with the pending note where the row is listed."""
        status = self.status[key].replace(" on the schematic", "")
        if status not in ("met", "missed", "measured", "not measured"):
            raise SheetError(f"row {key}: unknown status {self.status[key]!r}")
        if status in ("missed", "not measured") and f"{self.config[key]}:spec:{key}" in pending:
            status += ", pending"
        if self.rows[key].get("stretch"):
            status += " (stretch)"
        return status

    def cell(self, key, pending):
        row = self.rows[key]
        if not self.values[key]:
            return self.judged(key, pending)
        value, where = worst(row, self.values[key])
        text = f"{short(value)} {row.get('unit', '')}".strip() + f" at {place(where)}"
        room = margin(row, value)
        if room is None:
            return text + ", no limit"
        word = "missed by" if room < 0 else "met by"
        status = self.judged(key, pending)
        note = ", pending" if status.startswith("missed, pending") else ""
        return f"{text}, {word} {short(abs(room))} {row.get('unit', '')}".rstrip() + note


def ranges_table(run, pending):
    lines = ["| Parameter | Eco | Normal | Limit | Netlist |", "|---|---|---|---|---|",
             f"| {LOAD[0]} | {LOAD[1]} | {LOAD[2]} | | design |"]
    for parameter, eco, normal in RANGES:
        missing = [key for key in (eco, normal) if key not in (None, BOTH) and key not in run.rows]
        if missing:
            raise SheetError(f"the run has no row {', '.join(missing)}")
        if eco == BOTH:
            keys = [normal]
            cells = [run.cell(normal, pending) + ", either range"] * 2
        else:
            keys = [key for key in (eco, normal) if key]
            cells = [run.cell(key, pending) if key else "not specified" for key in (eco, normal)]
        limits = [results_table.limit(run.rows[key]) for key in keys]
        netlists = [run.netlist[key] for key in keys]
        limit = limits[0] if len(set(limits)) == 1 else f"eco {limits[0]}, normal {limits[1]}"
        netlist = netlists[0] if len(set(netlists)) == 1 else f"eco {netlists[0]}, normal {netlists[1]}"
        lines.append("| " + " | ".join(map(escaped, (parameter, *cells, limit, netlist))) + " |")
    return lines


def other_table(run, pending):
    used = {key for _, eco, normal in RANGES for key in (eco, normal)}
    lines = ["| Row | Figure | Limit | Margin | Worst at | Netlist | Status |", "|---|---|---|---|---|---|---|"]
    for key, row in run.rows.items():
        if key in used:
            continue
        if run.values[key]:
            value, where = worst(row, run.values[key])
            room = margin(row, value)
            figure = f"{short(value)} {row.get('unit', '')}".strip()
            room_text = "none" if room is None else short(room)
        else:
            figure, room_text, where = "not measured", "", ""
        cells = (row.get("about", key), figure, results_table.limit(row), room_text, place(where), run.netlist[key],
                 run.judged(key, pending))
        lines.append("| " + " | ".join(map(escaped, cells)) + " |")
    return lines


def spread(values):
    """{place: (mean, sigma)} from the mean - 3 sigma and mean + 3 sigma pairs of a 3sigma row."""
    pairs = {}
    for value, where in values:
        if "3sigma of" not in where:
            raise SheetError(f"{where!r} is not a 3 sigma figure")
        pairs.setdefault(place(where), []).append(value)
    found = {}
    for point, numbers in pairs.items():
        if len(numbers) != 2:
            raise SheetError(f"{point}: {len(numbers)} values where a 3 sigma row gives 2")
        low, high = sorted(numbers)
        found[point] = ((low + high) / 2, (high - low) / 6)
    return found


def error_table(run):
    chopped = spread(run.values["output_error"])
    held = spread(run.values["output_error_held"]) if run.values["output_error_held"] else {}
    lines = ["| Corner and supply | Chopped mean (mV) | Chopped sigma (mV) | Chopped worst (mV) | Held mean (mV) "
             "| Held sigma (mV) | Held worst (mV) |",
             "|---|---|---|---|---|---|---|"]
    for point, (mean, sigma) in chopped.items():
        cells = [short(mean), short(sigma), short(abs(mean) + 3 * sigma)]
        if point in held:
            held_mean, held_sigma = held[point]
            cells += [short(held_mean), short(held_sigma), short(abs(held_mean) + 3 * held_sigma)]
        else:
            cells += ["not run"] * 3
        lines.append(f"| {point} | " + " | ".join(cells) + " |")
    return lines


def replace(text, name, body):
    begin, end = f"<!-- datasheet {name}: begin -->", f"<!-- datasheet {name}: end -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise SheetError(f"the datasheet needs one {begin} and one {end}")
    start, stop = text.index(begin) + len(begin), text.index(end)
    return text[:start] + "\n" + body + "\n" + text[stop:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder holding aurel, aurel_ea and aurel_fb of one sign-off run")
    parser.add_argument("datasheet")
    parser.add_argument("--source", required=True, help="the run, for example 'the clean-clone .ci/run of commit 6584197'")
    args = parser.parse_args(argv)
    try:
        run = Run(args.run)
        pending = read_pending(PENDING)
        path = Path(args.datasheet)
        text = path.read_text()
        stamp = f"Generated by scripts/datasheet.py from {args.source}."
        tables = {"ranges": ranges_table(run, pending), "other": other_table(run, pending), "error": error_table(run)}
        for name in SECTIONS:
            text = replace(text, name, stamp + "\n\n" + "\n".join(tables[name]) + "\n")
        path.write_text(text)
    except SheetError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
