# ------------------------------------------------------------------------------
# test_logic_bench.py    tests of the logic bench's output parsing
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tests" / "logic"))
import run_logic_bench as bench  # noqa: E402

GOOD = """\
PASS power_up_tt: LOCK after calibration (210 more cycles)
FAIL power_up_tt: fine code at LOCK away from its ends (coarse 57, fine 3, trim 4, dofs 17)
PASS step_20_codes: LOCK after a 20-code step
FAIL step_5_mhz: exactly one band search after a 5 MHz step (0, fine code 46 before the step)
case power_up_tt done, 4 checks
logic.failures = 2
"""


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def test_figure_reads_its_line():
    assert bench.figure("x\nlogic.unknown_outputs = 7\n", "unknown_outputs") == 7
    assert bench.figure("logic.unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", ["", "logic.unknown_outputs = \n", "logic.unknown_outputs = 2x\n",
                                  "logic.unknown_outputs = 1\nlogic.unknown_outputs = 1\n",
                                  "unknown_outputs = 1\n"])
def test_figure_missing_or_garbled_fails(text):
    with pytest.raises(bench.BenchError):
        bench.figure(text, "unknown_outputs")


# ------------------------------------------------------------------------------
# bench runs
# ------------------------------------------------------------------------------

def test_every_fail_line_counts():
    checks, failed = bench.bench_result(GOOD, "power_up_tt")
    assert failed == 2
    assert len(checks) == 4
    assert sum(line.startswith("FAIL") for line in checks) == 2


def test_model_assertion_counts_once_for_each_place():
    fired = ("ERROR: model_ring.sv:131: runt on CK, low for 0.120 ns\n"
             "ERROR: model_ring.sv:234: VCTRL 1.8032 V outside 0 to VDD\n"
             "ERROR: model_ring.sv:131: runt on CK, low for 0.180 ns\n")
    checks, failed = bench.bench_result(GOOD.replace("case power_up_tt", fired + "case power_up_tt"), "power_up_tt")
    assert failed == 4
    assert checks[-2] == "FAIL power_up_tt: model assertion, model_ring.sv:131: runt on CK, low for 0.120 ns (2 times)"
    assert checks[-1] == "FAIL power_up_tt: model assertion, model_ring.sv:234: VCTRL 1.8032 V outside 0 to VDD (1 times)"


def test_run_that_stops_early_fails():
    with pytest.raises(bench.BenchError, match="ended before its last case"):
        bench.bench_result(GOOD.replace("case power_up_tt done, 4 checks\n", ""), "power_up_tt")


def test_end_line_of_another_run_fails():
    with pytest.raises(bench.BenchError):
        bench.bench_result(GOOD, "trim_shift")


def test_count_against_fail_lines_both_ways():
    with pytest.raises(bench.BenchError, match="counts 1 failures"):
        bench.bench_result(GOOD.replace("logic.failures = 2", "logic.failures = 1"), "power_up_tt")
    with pytest.raises(bench.BenchError, match="counts 3 failures"):
        bench.bench_result(GOOD.replace("logic.failures = 2", "logic.failures = 3"), "power_up_tt")


def test_run_without_checks_fails():
    with pytest.raises(bench.BenchError, match="no checks"):
        bench.bench_result("case registers done, 0 checks\nlogic.failures = 0\n", "registers")
