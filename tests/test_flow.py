import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

ROUTE_METRICS = {
    "detailedroute__route__drc_errors__iter:0": 1553,
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna_diodes_count": 0,
    "detailedroute__antenna__violating__nets": 0,
    "detailedroute__antenna__violating__pins": 0,
}

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

DRC_REPORT = """violation type: Metal Spacing
\tsrcs: net:ref_clk net:VDD
\tbbox = (444.5600, 53.0200) - (444.8600, 53.2400) on Layer Metal3
violation type: Short
\tsrcs: net:_0412_ net:_0413_
\tbbox = (120.0000, 80.1000) - (120.2000, 80.3000) on Layer Metal2
"""

FINISH_METRICS = {
    "finish__design__instance__count__class:fill_cell": 24339,
    "finish__design__instance__count": 6087,
    "finish__design__instance__area": 82330.2,
    "finish__design__instance__count__stdcell": 6087,
    "finish__design__instance__area__stdcell": 82330.2,
}

STA_SLOW = """Startpoint: rst_n (input port clocked by ref_clk)
sta slow setup 0.1250
sta slow hold 0.1753
sta slow p_delay 1.6110
sta slow done
"""

STA_FAST = """sta fast setup 1.1750
sta fast hold 0.0950
sta fast p_delay 0.7000
sta fast done
"""


# routing
def test_clean_route():
    assert flow.route_violations(json.dumps(ROUTE_METRICS), "", ROUTE_LOG) == (0, 0)


def test_route_markers_counted():
    metrics = dict(ROUTE_METRICS, **{"detailedroute__route__drc_errors": 2})
    assert flow.route_violations(json.dumps(metrics), DRC_REPORT, ROUTE_LOG) == (2, 0)


def test_route_report_disagrees():
    with pytest.raises(flow.BenchError):
        flow.route_violations(json.dumps(ROUTE_METRICS), DRC_REPORT, ROUTE_LOG)


def test_antenna_from_last_check():
    metrics = dict(ROUTE_METRICS, **{"detailedroute__antenna__violating__nets": 3})
    with pytest.raises(flow.BenchError):
        flow.route_violations(json.dumps(metrics), "", ROUTE_LOG)


def test_route_log_without_antenna_check():
    with pytest.raises(flow.BenchError):
        flow.route_violations(json.dumps(ROUTE_METRICS), "", "[INFO DRT-0199]   Number of violations = 0.\n")


@pytest.mark.parametrize("text", ["", "{\"detailedroute__route__drc_errors\": 0", "[]",
                                  json.dumps({"detailedroute__route__drc_errors": 0}),
                                  json.dumps(dict(ROUTE_METRICS, **{"detailedroute__route__drc_errors": "0"})),
                                  json.dumps(dict(ROUTE_METRICS, **{"detailedroute__route__drc_errors": -1}))])
def test_route_metrics_unreadable(text):
    with pytest.raises(flow.BenchError):
        flow.route_violations(text, "", ROUTE_LOG)


# timing
def test_corner_timing():
    assert flow.read_sta(STA_SLOW, "slow") == {"setup": 0.125, "hold": 0.1753, "p_delay": 1.611}


def test_worst_over_corners():
    by_corner = {"slow": flow.read_sta(STA_SLOW, "slow"), "fast": flow.read_sta(STA_FAST, "fast")}
    assert flow.worst_timing(by_corner) == {"setup": 0.125, "hold": 0.095, "p_delay": 1.611}


def test_negative_slack_kept():
    text = STA_FAST.replace("setup 1.1750", "setup -0.9814")
    assert flow.read_sta(text, "fast")["setup"] == pytest.approx(-0.9814)


def test_missing_corner():
    with pytest.raises(flow.BenchError):
        flow.worst_timing({"slow": flow.read_sta(STA_SLOW, "slow")})


@pytest.mark.parametrize("text", [
    "",
    STA_SLOW.replace("sta slow done\n", ""),
    STA_SLOW.replace("sta slow hold 0.1753\n", ""),
    STA_SLOW.replace("0.1753", "INF"),
    STA_SLOW.replace("0.1753", "1e+30"),
    STA_SLOW.replace("0.1753", "nan"),
    STA_SLOW.replace("0.1753", "0.17x3"),
    STA_SLOW + "sta slow setup 0.2000\n",
    STA_FAST,
])
def test_timing_unreadable(text):
    with pytest.raises(flow.BenchError):
        flow.read_sta(text, "slow")


# size
def test_design_size():
    assert flow.design_size(json.dumps(FINISH_METRICS)) == (pytest.approx(82330.2), 6087)


@pytest.mark.parametrize("text", ["", "not json", json.dumps({"finish__design__instance__count__stdcell": 6087}),
                                  json.dumps(dict(FINISH_METRICS, **{"finish__design__instance__area__stdcell": 0})),
                                  json.dumps(dict(FINISH_METRICS, **{"finish__design__instance__count__stdcell": None}))])
def test_design_size_unreadable(text):
    with pytest.raises(flow.BenchError):
        flow.design_size(text)
