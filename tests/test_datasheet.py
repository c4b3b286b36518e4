"""Margins, worst picks and input checks of scripts/datasheet.py."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
import datasheet  # noqa: E402

AT_MOST = {"name": "ripple", "max": 15.0, "unit": "mV"}
AT_LEAST = {"name": "pm_eco", "min": 45.0, "unit": "deg"}
WINDOW = {"name": "output_error", "min": -6.0, "max": 6.0, "unit": "mV"}
NO_LIMIT = {"name": "output_error_held", "unit": "mV", "stretch": True}
HEADER = "row,where,value,unit,netlist\n"


def test_margin_sign_for_a_max_limit():
    assert datasheet.margin(AT_MOST, 11.3) == pytest.approx(3.7)
    assert datasheet.margin(AT_MOST, 21.7) == pytest.approx(-6.7)


def test_margin_sign_for_a_min_limit():
    assert datasheet.margin(AT_LEAST, 52.0) == pytest.approx(7.0)
    assert datasheet.margin(AT_LEAST, 2.9) == pytest.approx(-42.1)


def test_margin_of_a_window_is_its_nearer_side():
    assert datasheet.margin(WINDOW, 4.0) == pytest.approx(2.0)
    assert datasheet.margin(WINDOW, -6.17) == pytest.approx(-0.17)
    assert datasheet.margin(NO_LIMIT, 4.0) is None


@pytest.mark.parametrize("values", [
    [(11.3, "ff_hot sample 19"), (2.1, "tt sample 3")],
    [(2.1, "tt sample 3"), (11.3, "ff_hot sample 19")],
])
def test_worst_of_a_max_limit_in_both_orders(values):
    assert datasheet.worst(AT_MOST, values) == (11.3, "ff_hot sample 19")


@pytest.mark.parametrize("values", [
    [(44.9, "tt phase=1"), (61.0, "tt phase=0")],
    [(61.0, "tt phase=0"), (44.9, "tt phase=1")],
])
def test_worst_of_a_min_limit_in_both_orders(values):
    assert datasheet.worst(AT_LEAST, values) == (44.9, "tt phase=1")


@pytest.mark.parametrize("values", [
    [(-5.5, "ss_cold"), (4.9, "ff_hot")],
    [(4.9, "ff_hot"), (-5.5, "ss_cold")],
])
def test_worst_of_a_window_and_of_no_limit_in_both_orders(values):
    assert datasheet.worst(WINDOW, values) == (-5.5, "ss_cold")
    assert datasheet.worst(NO_LIMIT, values) == (-5.5, "ss_cold")


def test_spread_recovers_mean_and_sigma():
    values = [(-6.0, "ss_cold vdd=1.45, 3sigma of 30 samples"), (3.0, "ss_cold vdd=1.45, 3sigma of 30 samples")]
    mean, sigma = datasheet.spread(values)["ss_cold, 1.45 V"]
    assert mean == pytest.approx(-1.5)
    assert sigma == pytest.approx(1.5)


def test_spread_needs_both_ends():
    with pytest.raises(datasheet.SheetError):
        datasheet.spread([(-6.0, "tt vdd=1.45, 3sigma of 30 samples")])


def test_values_are_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "ripple,tt sample 1,2.5,mV,schematic\nripple,tt sample 2,3.25,mV,schematic\n")
    values, netlists = datasheet.read_values(path)
    assert values["ripple"] == [(2.5, "tt sample 1"), (3.25, "tt sample 2")]
    assert netlists["ripple"] == {"schematic"}


@pytest.mark.parametrize("body", [
    "ripple,tt sample 1,,mV,schematic\n",
    "ripple,tt sample 1,2.5 mV,mV,schematic\n",
    "ripple,tt sample 1,nan,mV,schematic\n",
    "ripple,tt sample 1,2.5\n",
    ",tt,2.5,mV,schematic\n",
])
def test_garbled_values_fail(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + body)
    with pytest.raises(datasheet.SheetError):
        datasheet.read_values(path)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(datasheet.SheetError):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(datasheet.SheetError):
        datasheet.read_table(tmp_path / "table.md")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n| ripple | at most 15 | 2.5 |\n")
    with pytest.raises(datasheet.SheetError):
        datasheet.read_table(path)


def test_table_with_a_bar_in_a_row_name(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n" + "|---" * 8 + "|\n"
                    r"| Output error, \|mean\| + 3 sigma | at most 6 | 2.5 | mV | tt | 2.5 | 2.5 | met on the schematic |" + "\n")
    assert datasheet.read_table(path) == {"Output error, |mean| + 3 sigma": ("2.5", "met on the schematic")}


def test_missing_markers_fail():
    with pytest.raises(datasheet.SheetError):
        datasheet.replace("no markers here", "ranges", "table")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        datasheet.main([str(tmp_path), str(tmp_path / "sheet.md"), "--source", "nothing"])
    assert stop.value.code != 0


def run_folder(root, bench, cells, deck=""):
    run = root / "spec" / bench / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(cells)
    if deck:
        (run / "run.sp").write_text(deck)
    return root


def test_netlist_labels(tmp_path):
    mixed = "* aurel_ea, extracted by the project\n.subckt aurel_ea A\n.ends\n* aurel_bias\n.subckt aurel_bias A\n.ends\n"
    assert datasheet.netlist_label(run_folder(tmp_path / "a", "startup", mixed), "startup") == "extracted ea"
    plain = "* aurel_bias\n.subckt aurel_bias A\n.ends\n"
    assert datasheet.netlist_label(run_folder(tmp_path / "b", "biasstart", plain), "biasstart") == "schematic"
    alone = "* aurel_ea, extracted by Magic\n.subckt aurel_ea A\n.ends\n"
    assert datasheet.netlist_label(run_folder(tmp_path / "c", "ea_offset", alone), "ea_offset") == "extracted"
    neighbours = ".include cells.spice\n.subckt aurel_clk A\n.ends\n"
    assert datasheet.netlist_label(run_folder(tmp_path / "d", "ea_offset", alone, neighbours), "ea_offset") == "extracted ea"


def test_netlist_label_needs_a_run(tmp_path):
    with pytest.raises(datasheet.SheetError):
        datasheet.netlist_label(tmp_path, "startup")


def test_places_read_as_corner_and_conditions():
    assert datasheet.place("ff_hot vdd=1.95, 3sigma of 30 samples") == "ff_hot, 1.95 V"
    assert datasheet.place("ff_hot phase=1") == "ff_hot, phase B"
    assert datasheet.place("tt phase=0.0") == "tt, phase A"
    assert datasheet.place("ff_hot sample 9") == "ff_hot, sample 9"
    assert datasheet.place("tt") == "tt"
    assert datasheet.place("ss_cold phase=1 vdd=1.95") == "ss_cold, phase B, 1.95 V"
    assert datasheet.place("ss_cold vdd=1.95 phase=0") == "ss_cold, 1.95 V, phase A"


def test_logic_benches_are_labelled_and_must_have_run(tmp_path):
    (tmp_path / "spec" / "ctrl_rtl" / "tt").mkdir(parents=True)
    assert datasheet.netlist_label(tmp_path, "ctrl_rtl") == "RTL and gate netlist (Icarus)"
    with pytest.raises(datasheet.SheetError):
        datasheet.netlist_label(tmp_path, "ctrl_flow")
