# ============================================================================
# test_flow.py  parsing and figures of the flow bench
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Slack tables
# ----------------------------------------------------------------------------

def test_slow_corner_known_answer():
    timing = flow.corner_timing(text("timing_slow.log"), text("applied_compact.sdc"))
    assert timing["setup_ns"] == pytest.approx(-0.1235)
    assert timing["hold_ns"] == pytest.approx(0.00775)
    assert timing["setup_group"] == "clk1g"
    assert timing["hold_group"] == "clk500"
    assert timing["derate_pct"] == pytest.approx(5.0)


def test_fast_corner_in_nanoseconds():
    timing = flow.corner_timing(text("timing_fast.log"), text("applied_compact.sdc"))
    assert timing["setup_ns"] == pytest.approx(0.2638)
    assert timing["hold_ns"] == pytest.approx(-0.0191)
    assert timing["hold_group"] == "refclk"


def test_group_slacks_of_each_kind():
    parts = flow.sections(text("timing_slow.log"))
    setup = flow.group_slacks(parts["setup"], "setup")
    hold = flow.group_slacks(parts["hold"], "hold")
    assert setup == {"asynchronous": 540.76, "clk1g": -123.50, "clk500": 275.86, "refclk": 40.71}
    assert hold == {"asynchronous": 61.08, "clk1g": 42.21, "clk500": 7.75, "refclk": 24.03}


@pytest.mark.parametrize("slacks, expected", [
    ({"clk1g": -0.2, "refclk": 0.3}, ("clk1g", -0.2)),
    ({"refclk": 0.3, "clk1g": -0.2}, ("clk1g", -0.2)),
    ({"clk500": 0.004, "asynchronous": 0.5}, ("clk500", 0.004)),
    ({"asynchronous": 0.5, "clk500": 0.004}, ("clk500", 0.004)),
])
def test_worst_slack_in_either_order(slacks, expected):
    assert flow.worst_slack(slacks) == expected


def test_worst_slack_of_nothing_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({})


@pytest.mark.parametrize("case, message", [
    ("timing_swapped.log", "min_delay/hold"),
    ("timing_garbled.log", "unparsed line"),
    ("timing_sign.log", "marked MET"),
    ("timing_truncated.log", "ends early"),
    ("timing_no_paths.log", "unparsed line"),
    ("timing_unannotated.log", "12 drivers"),
])
def test_bad_timing_log_fails(case, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.corner_timing(text(case), text("applied_compact.sdc"))


def test_time_unit():
    assert flow.time_unit_ns(" time 1ps\n capacitance 1fF") == pytest.approx(1e-3)
    assert flow.time_unit_ns(" time 1ns") == pytest.approx(1.0)
    with pytest.raises(flow.FlowError):
        flow.time_unit_ns(" capacitance 1fF")


# ----------------------------------------------------------------------------
# Design figures
# ----------------------------------------------------------------------------

def test_design_figures_known_answer():
    parts = flow.sections(text("timing_slow.log"))
    design = flow.design_figures(parts["design"])
    assert design["cells"] == 7694
    assert design["core_area_um2"] == pytest.approx(1673.2)
    assert design["utilization_pct"] == pytest.approx(54.535, abs=0.001)


@pytest.mark.parametrize("case, message", [
    ("design_no_core.txt", "no core_area_um2"),
    ("design_garbled.txt", "unparsed line 3"),
])
def test_bad_design_section_fails(case, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.design_figures(text(case))


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_corner_figures_keep_their_names():
    timing = {"slow": {"setup_ns": -0.12, "hold_ns": 0.031, "derate_pct": 5.0},
              "fast": {"setup_ns": 0.26, "hold_ns": -0.019, "derate_pct": 4.0}}
    figures = flow.slack_figures(timing)
    assert figures == {"setup_slack_slow_ns": -0.12, "hold_slack_slow_ns": 0.031,
                       "setup_slack_fast_ns": 0.26, "hold_slack_fast_ns": -0.019,
                       "derate_pct": 4.0}


def test_corner_conditions_from_liberty():
    assert flow.corner_conditions([CASES / "header_slow.lib"]) == (0.63, 100.0)
    assert flow.corner_conditions([CASES / "header_fast.lib"]) == (0.77, 0.0)


def test_mixed_or_missing_conditions_fail():
    with pytest.raises(flow.FlowError, match="different conditions"):
        flow.corner_conditions([CASES / "header_slow.lib", CASES / "header_typical.lib"])
    with pytest.raises(flow.FlowError, match="no nominal"):
        flow.corner_conditions([CASES / "header_broken.lib"])


def test_swapped_corners_fail():
    flow.check_corner_order({"slow": (0.63, 100.0), "fast": (0.77, 0.0)})
    with pytest.raises(flow.FlowError, match="not below"):
        flow.check_corner_order({"slow": (0.77, 0.0), "fast": (0.63, 100.0)})


def test_flow_variables():
    values = flow.flow_variables(text("flow_variables.log"), ["SLOW_LIB_FILES", "FAST_LIB_FILES"])
    assert values["SLOW_LIB_FILES"] == ["/kit/lib/AO_SS.lib.gz", "/kit/lib/SEQ_SS.lib"]
    assert values["FAST_LIB_FILES"][1] == "/kit/lib/SEQ_FF.lib"
    with pytest.raises(flow.FlowError, match="CORNERS"):
        flow.flow_variables(text("flow_variables.log"), ["CORNERS"])


# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, expected", [
    ("applied_compact.sdc", 5.0),
    ("applied_split.sdc", 3.0),
    ("applied_late_low.sdc", 4.0),
])
def test_derate_read_back(case, expected):
    assert flow.derate_pct(text(case)) == pytest.approx(expected)


@pytest.mark.parametrize("case, message", [
    ("applied_no_late_net.sdc", "late net_delay"),
    ("applied_object.sdc", "unparsed derate"),
])
def test_bad_derate_fails(case, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.derate_pct(text(case))


def test_no_derate_fails():
    with pytest.raises(flow.FlowError, match="no derate"):
        flow.derate_pct("create_clock -name clk1g -period 1000 [get_ports clk1g]\n")


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

KEY = "detailedroute__route__drc_errors"


def test_route_violations_counted():
    assert flow.route_violations(text("route_drc_two.rpt"), {KEY: 2}) == 2
    assert flow.route_violations(text("route_drc_empty.rpt"), {KEY: 0}) == 0


def test_route_report_and_metric_must_agree():
    with pytest.raises(flow.FlowError, match="2 violations"):
        flow.route_violations(text("route_drc_two.rpt"), {KEY: 0})
    with pytest.raises(flow.FlowError, match=KEY):
        flow.route_violations(text("route_drc_empty.rpt"), {})
