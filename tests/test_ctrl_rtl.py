"""Summary lines of the logic's Icarus testbench."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ctrl_rtl  # noqa: E402

LOG = """mismatch at 181250 ns: READY 1, model 0
ctrl_tb reset done: 86 checks, 3 mismatches, 2 unknown outputs
bench/ctrl_tb.sv:210: $finish called at 451250000 (1ps)
"""


def test_known_summary():
    assert ctrl_rtl.summary(LOG, "reset") == (86, 3, 2)


def test_other_test_is_not_taken():
    with pytest.raises(ctrl_rtl.BenchError, match="did not run to its end"):
        ctrl_rtl.summary(LOG, "sequence")


def test_stopped_bench_fails():
    with pytest.raises(ctrl_rtl.BenchError, match="0 summary lines"):
        ctrl_rtl.summary("FATAL: bench/ctrl_tb.sv:214: time limit reached\n", "reset")


def test_garbled_summary_fails():
    with pytest.raises(ctrl_rtl.BenchError):
        ctrl_rtl.summary(LOG.replace("3 mismatches", "three mismatches"), "reset")


def test_repeated_summary_fails():
    with pytest.raises(ctrl_rtl.BenchError, match="2 summary lines"):
        ctrl_rtl.summary(LOG + LOG, "reset")


def test_bench_without_checks_fails():
    with pytest.raises(ctrl_rtl.BenchError, match="no checks"):
        ctrl_rtl.summary(LOG.replace("86 checks", "0 checks"), "reset")
