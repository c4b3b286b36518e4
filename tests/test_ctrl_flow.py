"""Reports of the logic's OpenROAD flow: slack by corner, route metrics, KLayout DRC."""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ctrl_flow  # noqa: E402

# flow/slack.tcl's report, as the flow wrote it for the first routed aurel_ctrl
SLACK = """corner slow
setup
Group                                    Slack
----------------------------------------------
gated clock                          4996.9531
path delay                            993.9804
clk                                   999.1611

hold
Group                                    Slack
----------------------------------------------
gated clock                             1.6862
clk                                     1.2828

corner fast
setup
Group                                    Slack
----------------------------------------------
gated clock                          4999.3799
path delay                            998.8372
clk                                   999.8574

hold
Group                                    Slack
----------------------------------------------
gated clock                             0.2615
clk                                     0.1673

"""


def corners(slow_setup, slow_hold, fast_setup, fast_hold):
    return "".join(
        f"corner {corner}\nsetup\nGroup  Slack\n---\nclk  {setup}\n\nhold\nGroup  Slack\n---\nclk  {hold}\n\n"
        for corner, setup, hold in (("slow", slow_setup, slow_hold), ("fast", fast_setup, fast_hold)))


def test_known_slacks():
    assert ctrl_flow.slacks(SLACK) == (993.9804, 0.1673)


def test_worst_corner_in_either_order():
    assert ctrl_flow.slacks(corners(2.5, 0.4, 7.0, 0.9)) == (2.5, 0.4)
    assert ctrl_flow.slacks(corners(7.0, 0.9, 2.5, 0.4)) == (2.5, 0.4)
    assert ctrl_flow.slacks(corners(7.0, 0.4, 2.5, 0.9)) == (2.5, 0.4)


def test_worst_group_in_either_order():
    first = SLACK.replace("path delay                            993.9804", "path delay  -0.25")
    second = SLACK.replace("gated clock                          4996.9531", "gated clock  -0.25")
    assert ctrl_flow.slacks(first)[0] == ctrl_flow.slacks(second)[0] == -0.25


def test_missing_corner_fails():
    with pytest.raises(ctrl_flow.FlowError, match="no fast setup, fast hold"):
        ctrl_flow.slacks(SLACK.split("corner fast")[0])


def test_group_without_paths_fails():
    with pytest.raises(ctrl_flow.FlowError, match="not understood"):
        ctrl_flow.slacks(SLACK.replace("clk                                     0.1673", "No paths found."))


def test_garbled_slack_fails():
    with pytest.raises(ctrl_flow.FlowError, match="not understood"):
        ctrl_flow.slacks(SLACK.replace("0.1673", "0.16#73"))
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.slacks("")


ROUTE = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1,
         "detailedroute__route__wirelength": 659}


def test_route_violations_add_up():
    assert ctrl_flow.route_violations(json.dumps(ROUTE)) == 4


def test_route_metrics_missing_or_garbled_fail():
    del_antenna = {key: value for key, value in ROUTE.items() if "antenna" not in key}
    with pytest.raises(ctrl_flow.FlowError, match="antenna"):
        ctrl_flow.route_violations(json.dumps(del_antenna))
    with pytest.raises(ctrl_flow.FlowError, match="drc_errors"):
        ctrl_flow.route_violations(json.dumps(dict(ROUTE, detailedroute__route__drc_errors="3")))
    with pytest.raises(ctrl_flow.FlowError, match="not JSON"):
        ctrl_flow.route_violations(json.dumps(ROUTE)[:-5])


# KLayout's report database from the flow's DRC deck, cut down to two categories and two markers
DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>aurel_ctrl</top-cell>
 <categories>
  <category>
   <name>m1.2</name>
   <description>m1.2 : min. m1 spacing : 0.14um</description>
   <categories>
   </categories>
  </category>
  <category>
   <name>li.3</name>
   <description>li.3 : min. li spacing : 0.17um</description>
   <categories>
   </categories>
  </category>
 </categories>
 <cells>
  <cell>
   <name>aurel_ctrl</name>
  </cell>
 </cells>
 <items>
  <item>
   <tags/>
   <category>'m1.2'</category>
   <cell>aurel_ctrl</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (0,0.2;1,0.2)|(1,0.25;0,0.25)</value>
   </values>
  </item>
  <item>
   <tags/>
   <category>'li.3'</category>
   <cell>aurel_ctrl</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (2,0.2;3,0.2)|(3,0.3;2,0.3)</value>
   </values>
  </item>
 </items>
</report-database>
"""


def test_drc_markers_counted():
    assert ctrl_flow.drc_markers(DRC) == 2
    clean = DRC.split(" <items>")[0] + " <items>\n </items>\n</report-database>\n"
    assert ctrl_flow.drc_markers(clean) == 0


def test_drc_report_missing_or_garbled_fails():
    with pytest.raises(ctrl_flow.FlowError, match="no categories or items"):
        ctrl_flow.drc_markers(DRC.split(" <items>")[0] + "</report-database>\n")
    with pytest.raises(ctrl_flow.FlowError, match="not a KLayout report database"):
        ctrl_flow.drc_markers(DRC[:-30])


def test_missing_report_fails(tmp_path):
    with pytest.raises(ctrl_flow.FlowError, match="missing"):
        ctrl_flow.read(tmp_path / "slack_by_corner.rpt")
