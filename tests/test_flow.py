# =============================================================================
# tests/test_flow.py
# Figures of the exponent assembly flow
# =============================================================================

from pathlib import Path

import pytest

from cavrange import flow

CASES = Path(__file__).parent / "cases"


def timing(late, early):
    return {"setup_slack_ns": 1.0, "hold_slack_ns": 0.1, "late_derate": late, "early_derate": early}


def test_timing_of_known_run():
    figures = flow.parse_timing((CASES / "flow_timing_slow.txt").read_text())
    assert figures["setup_slack_ns"] == pytest.approx(19.136452)
    assert figures["hold_slack_ns"] == pytest.approx(0.55212)
    assert flow.derate_pct({"slow": figures}) == 5.0


def test_derate_takes_the_smaller_side_in_either_order():
    assert flow.derate_pct({"slow": timing(1.05, 0.97)}) == 3.0
    assert flow.derate_pct({"slow": timing(1.03, 0.95)}) == 3.0


def test_derate_takes_the_smaller_corner_in_either_order():
    low = timing(1.02, 0.98)
    high = timing(1.05, 0.95)
    assert flow.derate_pct({"slow": low, "fast": high}) == 2.0
    assert flow.derate_pct({"slow": high, "fast": low}) == 2.0


def test_no_derate_reads_zero():
    assert flow.derate_pct({"slow": timing(1.0, 1.0)}) == 0.0


def test_timing_run_cut_short_fails():
    text = (CASES / "flow_timing_slow.txt").read_text().replace("timing end", "")
    with pytest.raises(flow.FlowError, match="end line"):
        flow.parse_timing(text)


def test_garbled_timing_line_fails():
    text = (CASES / "flow_timing_slow.txt").read_text().replace("0.552120", "0.55x")
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.parse_timing(text)


def test_missing_timing_figure_fails():
    text = (CASES / "flow_timing_slow.txt").read_text().replace("timing early_derate 0.950000\n", "")
    with pytest.raises(flow.FlowError, match="early_derate"):
        flow.parse_timing(text)


def test_route_violations_from_metrics():
    assert flow.metric(CASES / "flow_route_metrics.json", flow.ROUTE_KEY) == 2


def test_missing_metric_fails():
    with pytest.raises(flow.FlowError, match="has no"):
        flow.metric(CASES / "flow_route_metrics.json", flow.AREA_KEY)


def test_missing_metrics_file_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.metric(tmp_path / "6_report.json", flow.AREA_KEY)


def test_missing_final_database_fails(tmp_path):
    with pytest.raises(SystemExit, match="no final database"):
        flow.main(["flow", str(tmp_path)])
