# ----------------------------------------------------------------------------
# test_run_flow.py       known-answer tests of the flow's report parsers
# ----------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_flow)

FlowError = run_flow.FlowError

# ---- timing ----------------------------------------------------------------
# Laid out as report_timing.tcl prints it.

ANNOTATION = """\
== annotation
Found 2 unannotated drivers.
 clkload0/Y
 clkload1/Y
Found 0 partially unannotated drivers.
floating clkload0/Y
floating clkload1/Y
== check_setup
"""


def timing(slack_lines, annotation=ANNOTATION, check_setup=""):
    return annotation + check_setup + "== slack\n" + slack_lines + "== paths\nStartpoint: rst_n\n"


def test_setup_and_hold_known_answer():
    text = timing("worst slack max 24.0910\nworst slack min 0.1306\n")
    assert run_flow.read_timing(text) == (24.0910, 0.1306)


def test_setup_and_hold_in_either_order():
    text = timing("worst slack min 0.1306\nworst slack max 24.0910\n")
    assert run_flow.read_timing(text) == (24.0910, 0.1306)


def test_negative_slack_keeps_its_sign():
    text = timing("worst slack max -1.2500\nworst slack min -0.0400\n")
    assert run_flow.read_timing(text) == (-1.25, -0.04)


@pytest.mark.parametrize("slack_lines", [
    "worst slack max 24.0910\n",
    "worst slack min 0.1306\n",
    "worst slack max 24.0910\nworst slack min abc\n",
    "worst slack max INF\nworst slack min 0.1306\n",
    "worst slack max 24.0910\nworst slack max 23.0\nworst slack min 0.1306\n",
    "worst slack max 24.0910\nworst slack min 0.1306\nworst slack typ 1.0\n",
    "",
])
def test_missing_or_garbled_slack_fails(slack_lines):
    with pytest.raises(FlowError):
        run_flow.read_timing(timing(slack_lines))


def test_driver_without_parasitics_fails():
    annotation = ANNOTATION.replace("floating clkload1/Y\n", "")
    with pytest.raises(FlowError, match="clkload1/Y"):
        run_flow.read_timing(timing("worst slack max 1.0\nworst slack min 0.1\n", annotation))


def test_partly_annotated_driver_fails():
    annotation = ANNOTATION.replace("Found 0 partially", "Found 1 partially")
    with pytest.raises(FlowError):
        run_flow.read_timing(timing("worst slack max 1.0\nworst slack min 0.1\n", annotation))


def test_missing_annotation_fails():
    with pytest.raises(FlowError):
        run_flow.read_timing(timing("worst slack max 1.0\nworst slack min 0.1\n", "== check_setup\n"))


def test_unconstrained_endpoint_fails():
    check_setup = "Warning: There is 1 unconstrained endpoint.\n  pass\n"
    with pytest.raises(FlowError, match="unconstrained"):
        run_flow.read_timing(timing("worst slack max 1.0\nworst slack min 0.1\n", check_setup=check_setup))


def test_tool_error_fails():
    text = "[ERROR ORD-0001] cannot read 6_final.odb\n" + timing("worst slack max 1.0\nworst slack min 0.1\n")
    with pytest.raises(FlowError):
        run_flow.read_timing(text)


def test_empty_timing_report_fails():
    with pytest.raises(FlowError):
        run_flow.read_timing("")


# ---- worst over corners ----------------------------------------------------

def test_worst_picks_the_least_in_either_order():
    assert run_flow.worst([0.38, 0.13]) == 0.13
    assert run_flow.worst([0.13, 0.38]) == 0.13
    assert run_flow.worst([-0.2, 0.1]) == -0.2


def test_worst_of_nothing_fails():
    with pytest.raises(FlowError):
        run_flow.worst([])


# ---- route -----------------------------------------------------------------
# Laid out as the detailed router's DRC report.

MARKERS = """\
violation type: Metal Spacing
\tsrcs: net:clknet_2_2__leaf_clk
\tbbox = (50.6650, 39.8000) - (50.7800, 40.0450) on Layer Metal2
violation type: Short
\tsrcs: net:_19_ net:_46_
\tbbox = (62.3000, 61.2200) - (62.5000, 61.4200) on Layer Metal2
violation type: Short
\tsrcs: net:_17_ net:net5
\tbbox = (63.2600, 49.8800) - (63.4600, 50.1250) on Layer Metal2
"""


def metrics(drc, antenna=0):
    return {"detailedroute__route__drc_errors": drc, "detailedroute__antenna__violating__nets": antenna}


def write_route(folder, report, values):
    (folder / "5_route_drc.rpt").write_text(report)
    (folder / "5_2_route.json").write_text(json.dumps(values))
    return folder / "5_route_drc.rpt", folder / "5_2_route.json"


def test_route_markers_known_answer():
    assert run_flow.count_route_violations(MARKERS, metrics(3)) == 3


def test_antenna_nets_add_to_route_violations():
    assert run_flow.count_route_violations(MARKERS, metrics(3, antenna=2)) == 5
    assert run_flow.count_route_violations("", metrics(0, antenna=1)) == 1


def test_clean_route_is_zero(tmp_path):
    assert run_flow.read_route(*write_route(tmp_path, "", metrics(0))) == 0


def test_report_and_metrics_that_disagree_fail():
    with pytest.raises(FlowError):
        run_flow.count_route_violations(MARKERS, metrics(2))
    with pytest.raises(FlowError):
        run_flow.count_route_violations("", metrics(1))


@pytest.mark.parametrize("report", [
    MARKERS + "garbage\n",
    "\tsrcs: net:_19_ net:_46_\n",
    MARKERS.replace("on Layer Metal2", "on Metal2", 1),
])
def test_garbled_route_report_fails(report):
    with pytest.raises(FlowError):
        run_flow.count_route_violations(report, metrics(3))


@pytest.mark.parametrize("values", [{}, {"detailedroute__route__drc_errors": 3}, metrics("3")])
def test_route_metrics_without_counts_fail(values):
    with pytest.raises(FlowError):
        run_flow.count_route_violations(MARKERS, values)


def test_missing_route_files_fail(tmp_path):
    report, values = write_route(tmp_path, MARKERS, metrics(3))
    values.unlink()
    with pytest.raises(FlowError):
        run_flow.read_route(report, values)
    report.unlink()
    with pytest.raises(FlowError):
        run_flow.read_route(report, tmp_path / "5_2_route.json")


def test_garbled_route_metrics_fail(tmp_path):
    report, values = write_route(tmp_path, MARKERS, metrics(3))
    values.write_text("{\"detailedroute__route__drc_errors\": 3,")
    with pytest.raises(FlowError):
        run_flow.read_route(report, values)
