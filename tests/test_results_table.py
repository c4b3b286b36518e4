import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import results_table  # noqa: E402


def test_condition_goes_before_the_netlist():
    row = {"name": "startup", "about": "Start-up from enable, eco range (transistors)"}
    assert results_table.shown_name(row) == "Start-up from enable, eco range, at no load (transistors)"


def test_condition_without_a_netlist():
    row = {"name": "startup", "about": "Start-up from enable"}
    assert results_table.shown_name(row) == "Start-up from enable, at no load"


def test_other_rows_keep_their_words():
    row = {"name": "undershoot", "about": "Undershoot (extracted)"}
    assert results_table.shown_name(row) == "Undershoot (extracted)"
    assert results_table.shown_name({"name": "dropout"}) == "dropout"
