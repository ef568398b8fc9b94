# ------------------------------------------------------------------------------
# test_flow.py  report readers of the flow script
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

# ------------------------------------------------------------------------------
# Report excerpts
# ------------------------------------------------------------------------------

SLACK_REPORT = """\
Found 2 unannotated drivers.
Found 0 partially unannotated drivers.
             0.2133   slack (MET)

worst slack max 599.2757
worst slack min 0.2133
"""

WRITTEN_SDC = """\
create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

ROUTE_METRICS = """\
{
	"detailedroute__route__drc_errors__iter:0": 20,
	"detailedroute__route__drc_errors__iter:1": 18,
	"detailedroute__route__drc_errors__iter:3": 0,
	"detailedroute__route__drc_errors": 0,
	"detailedroute__route__wirelength": 2104
}
"""

# ------------------------------------------------------------------------------
# Worst slack
# ------------------------------------------------------------------------------


def test_slack_known_report():
    assert flow.worst_slack(SLACK_REPORT, "max") == pytest.approx(599.2757)
    assert flow.worst_slack(SLACK_REPORT, "min") == pytest.approx(0.2133)


def test_slack_kinds_in_either_order():
    text = "worst slack min -0.0412\nworst slack max 12.5\n"
    assert flow.worst_slack(text, "max") == pytest.approx(12.5)
    assert flow.worst_slack(text, "min") == pytest.approx(-0.0412)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 599.2757\n",
    "worst slack min 0.21ns\n",
    "worst slack min 1e+30\n",
    "worst slack min 0.2133\nworst slack min 0.3000\n",
])
def test_slack_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "min")

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------


def test_derate_known_sdc():
    assert flow.derate_percent(WRITTEN_SDC) == pytest.approx(5.0)


def test_derate_takes_the_smaller_side():
    early_small = "set_timing_derate -late 1.0500\nset_timing_derate -early 0.9800\n"
    late_small = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0200\n"
    assert flow.derate_percent(early_small) == pytest.approx(2.0)
    assert flow.derate_percent(late_small) == pytest.approx(2.0)


@pytest.mark.parametrize("text", [
    "",
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late -cell_delay 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late 1,05\n",
])
def test_derate_missing_or_partial(text):
    with pytest.raises(flow.FlowError):
        flow.derate_percent(text)

# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------


def test_violations_known_metrics():
    assert flow.route_violations(ROUTE_METRICS) == 0


def test_violations_final_count_not_an_iteration():
    text = '{"detailedroute__route__drc_errors__iter:0": 0, "detailedroute__route__drc_errors": 7}'
    assert flow.route_violations(text) == 7


@pytest.mark.parametrize("text", [
    "",
    '{"detailedroute__route__drc_errors__iter:0": 0}',
    '{"detailedroute__route__drc_errors": 0',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": -1}',
])
def test_violations_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)
