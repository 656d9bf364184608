# ------------------------------------------------------------------------------
# test_flow.py    report parsers of the logic's OpenROAD flow
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
ROUTE = (CASES / "flow_route.log").read_text()
REPORT = (CASES / "flow_report.log").read_text()
TIMING = (CASES / "flow_timing.log").read_text()


# ------------------------------------------------------------------------------
# Known figures
# ------------------------------------------------------------------------------

def test_route_log_takes_the_last_routing():
    assert flow.parse_route_log(ROUTE) == {"drc": 0, "antenna_nets": 0, "antenna_pins": 0}


def test_route_log_counts_violations_left():
    text = ROUTE.replace("Number of violations = 0.", "Number of violations = 7.")
    text = text.replace("Found 0 net violations.", "Found 2 net violations.")
    assert flow.parse_route_log(text) == {"drc": 7, "antenna_nets": 2, "antenna_pins": 0}


def test_timing_output():
    assert flow.parse_slack(TIMING) == {"setup": -4.6953, "hold": 0.2342}
    assert flow.parse_unrouted(TIMING) == 0
    assert flow.parse_unrouted(TIMING.replace("unrouted nets = 0", "unrouted nets = 3")) == 3


def test_cell_report():
    assert flow.parse_cell_report(REPORT) == {"cells": 2867, "area_um2": 27523.0, "utilisation_pct": 45.0}


def test_empty_drc_report():
    assert flow.parse_drc_report("") == 0


def test_corners_of_the_flow_configuration():
    text = (ROOT / "flow" / "config.mk").read_text()
    for corner, (lib, _) in flow.CORNERS.items():
        assert f"{corner.upper()}_LIB_FILES     = $(MDLL_LIB_DIR)/{lib}" in text


def test_rtl_list_of_the_makefile():
    names = [path.name for path in flow.rtl_files()]
    assert names[-1] == "mdll_logic.sv" and "freq_counter.sv" in names


# ------------------------------------------------------------------------------
# Unreadable reports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    ROUTE[:ROUTE.rindex("Complete detail routing")],
    ROUTE.replace("[INFO DRT-0199]", "[INFO DRT-0000]"),
    ROUTE.replace("[INFO ANT-0002]", "[INFO ANT-0000]"),
])
def test_route_log_unparsed(text):
    with pytest.raises(flow.ReportError):
        flow.parse_route_log(text)


@pytest.mark.parametrize("text", [
    "",
    TIMING.replace("hold slack", "hold"),
    TIMING + "setup slack = 1.0 ns\n",
    TIMING.replace("setup slack = -4.6953 ns", "setup slack = 1e+30 ns"),
])
def test_timing_output_unparsed(text):
    with pytest.raises(flow.ReportError):
        flow.parse_slack(text)


def test_unrouted_count_missing():
    with pytest.raises(flow.ReportError):
        flow.parse_unrouted(TIMING.replace("unrouted nets = 0\n", ""))


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("Total", "Sum"),
    REPORT.replace("Design area", "Area"),
])
def test_cell_report_unparsed(text):
    with pytest.raises(flow.ReportError):
        flow.parse_cell_report(text)


def test_drc_report_unparsed():
    with pytest.raises(flow.ReportError):
        flow.parse_drc_report("no report written\n")
