import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("flow_run", Path(__file__).resolve().parent.parent / "flow/run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

TIMING_LOG = """OpenROAD 26Q2
Startpoint: rst_n (input port clocked by clk)
result setup 147.2178
result hold 0.4975
result endpoints 620
"""


def test_slacks_are_read_in_ns_with_their_signs():
    assert flow.timing_results(TIMING_LOG) == (147.2178, 0.4975)
    assert flow.timing_results(TIMING_LOG.replace("0.4975", "-0.0312")) == (147.2178, -0.0312)


@pytest.mark.parametrize("broken", [
    TIMING_LOG.replace("result hold 0.4975\n", ""),
    TIMING_LOG.replace("0.4975", "n/a"),
    TIMING_LOG.replace("result endpoints 620", "result endpoints 0"),
    TIMING_LOG.replace("147.2178", "1e+30"),
    TIMING_LOG + "Warning: There are 152 unconstrained endpoints.\n",
    "",
])
def test_a_missing_garbled_or_untimed_result_fails(broken):
    with pytest.raises(flow.FlowError):
        flow.timing_results(broken)


def test_the_worst_slack_is_taken_over_both_corners_in_either_order():
    assert flow.worst_slacks({"slow": (140.0, 0.9), "fast": (300.0, 0.2)}) == (140.0, 0.2)
    assert flow.worst_slacks({"slow": (300.0, 0.2), "fast": (140.0, 0.9)}) == (140.0, 0.2)
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({})


def test_route_violations_are_the_last_iteration_count():
    log = "\n".join(f"[INFO DRT-0199]   Number of violations = {n}." for n in (103, 70, 2))
    assert flow.route_violations(log) == 2
    assert flow.route_violations(log.replace("= 2.", "= 0.")) == 0
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0194] Start detail routing.\n")


def test_design_size_is_read_from_the_final_metrics():
    metrics = {"finish__design__instance__count__stdcell": 1306, "finish__design__instance__area__stdcell": 12477.0}
    assert flow.design_size(json.dumps(metrics)) == (1306, 12477.0)
    with pytest.raises(flow.FlowError):
        flow.design_size(json.dumps({"finish__design__instance__count__stdcell": 1306}))
    with pytest.raises(ValueError):
        flow.design_size("{not json")
