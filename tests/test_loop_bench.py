"""The loop bench's start-up state: raw file reading, nodesets and the load schedule."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
import loop_bench  # noqa: E402

DECK = """* divider settling through a capacitor
V1 in 0 PWL(0 0 1u 1)
R1 in a 1k
R2 a 0 1k
C1 a 0 1n
.control
tran 1u 20u
linearize
set filetype=ascii
write out.raw
.endc
.end
"""


def test_state_of_a_settled_divider(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "rc.sp").write_text(DECK)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, timeout=60, check=True)
    names, table = loop_bench.read_raw(tmp_path / "out.raw")
    time = table[:, names.index("time")]
    assert time[-1] == pytest.approx(20e-6)
    lines = loop_bench.nodesets(names, table[-1])
    assert ".nodeset v(a)=0.5" in lines
    assert ".nodeset v(in)=1" in lines
    assert not any("#" in line or "time" in line for line in lines)


def test_load_schedule_holds_each_level_until_the_next():
    points = loop_bench.load_pwl().split()
    pairs = list(zip(points[::2], points[1::2]))
    assert pairs[0] == ("0u", "0")
    for (_, load, start, _), ramp_end in zip(loop_bench.LEVELS, pairs[2::2]):
        assert ramp_end == ("%gu" % (start + loop_bench.RAMP_US), load)
    assert pairs[-1] == ("%gu" % loop_bench.LEVELS[-1][3], loop_bench.LEVELS[-1][1])


def test_every_read_settles_after_its_ramp():
    for _, _, start, read in loop_bench.LEVELS:
        assert read - loop_bench.DRIFT_SPAN_US > start + loop_bench.RAMP_US
        assert read % loop_bench.READ_STEP_US == 0


def test_margin_wraps_into_one_turn():
    assert loop_bench.wrapped(415.687) == pytest.approx(55.687)
    assert loop_bench.wrapped(55.7) == pytest.approx(55.7)
    assert loop_bench.wrapped(-5.2) == pytest.approx(-5.2)
    assert loop_bench.wrapped(181.0) == pytest.approx(-179.0)
    assert loop_bench.wrapped(-181.0) == pytest.approx(179.0)
