"""The logic's settled state, written as .ic lines on the kit flops' storage nodes."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ctrl_state  # noqa: E402

CASE = (Path(__file__).parent / "cases" / "ctrl_state_good.spice").read_text()
STATE = {"READY": 1, "boost": 0, "count_0_": 0}


def ic(lines):
    return dict(line.split()[1].split("=") for line in lines)


def test_known_state():
    values = ic(ctrl_state.ic_lines(CASE, "xldo.xctrl", STATE))
    # READY high: the dfrtp slave node is high and the node that drives Q is low
    assert values["v(xldo.xctrl.x_2_.a_1108_47#)"] == "1.4"
    assert values["v(xldo.xctrl.x_2_.a_1283_21#)"] == "0"
    # boost low: the dfstp slave node is low, its complement high
    assert values["v(xldo.xctrl.x_3_.a_1032_413#)"] == "0"
    assert values["v(xldo.xctrl.x_3_.a_1182_261#)"] == "1.4"
    # an inner net gets its own line, a port of the subcircuit does not
    assert values["v(xldo.xctrl.count_0_)"] == "0"
    assert "v(xldo.xctrl.READY)" not in values


def test_swapped_state_swaps_nodes():
    flipped = dict(STATE, READY=0, boost=1)
    values = ic(ctrl_state.ic_lines(CASE, "xldo.xctrl", flipped))
    assert values["v(xldo.xctrl.x_2_.a_1108_47#)"] == "0"
    assert values["v(xldo.xctrl.x_3_.a_1032_413#)"] == "1.4"


def test_unknown_flop_fails():
    text = CASE.replace("sky130_fd_sc_hd__dfstp_1", "sky130_fd_sc_hd__dfbbp_1")
    with pytest.raises(ctrl_state.StateError, match="no storage nodes"):
        ctrl_state.ic_lines(text, "xldo.xctrl", STATE)


def test_register_without_value_fails():
    with pytest.raises(ctrl_state.StateError, match="no value"):
        ctrl_state.ic_lines(CASE, "xldo.xctrl", {"READY": 1, "boost": 0})


def test_value_without_register_fails():
    with pytest.raises(ctrl_state.StateError, match="no flop drives"):
        ctrl_state.ic_lines(CASE, "xldo.xctrl", dict(STATE, run=1))


def test_garbled_line_fails():
    text = CASE.replace("X_1_ count_0_", "?? count_0_")
    with pytest.raises(ctrl_state.StateError, match="cannot read"):
        ctrl_state.ic_lines(text, "xldo.xctrl", STATE)


def test_empty_netlist_fails():
    with pytest.raises(ctrl_state.StateError):
        ctrl_state.ic_lines("* nothing here\n", "xldo.xctrl", STATE)
