import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("flow_run", Path(__file__).resolve().parent.parent / "flow/run.py")
flow_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_run)

TABLE = "slow setup 13.630610\nslow hold 0.380690\nfast setup 14.273747\nfast hold -0.131362\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# CORNER TABLE
def test_corner_table_read(tmp_path):
    slack = flow_run.read_corner_slack(write(tmp_path, "table.rpt", TABLE))
    assert slack == {("slow", "setup"): 13.63061, ("slow", "hold"): 0.38069,
                     ("fast", "setup"): 14.273747, ("fast", "hold"): -0.131362}


@pytest.mark.parametrize("text", [
    TABLE.replace("0.380690", "INF"),
    TABLE.replace("fast hold -0.131362\n", ""),
    TABLE + "slow hold 0.5\n",
    TABLE.replace("fast setup", "typ setup"),
    "",
])
def test_corner_table_garbled(tmp_path, text):
    with pytest.raises(flow_run.ReportError):
        flow_run.read_corner_slack(write(tmp_path, "table.rpt", text))


def test_corner_table_missing(tmp_path):
    with pytest.raises(flow_run.ReportError):
        flow_run.read_corner_slack(tmp_path / "absent.rpt")


# METRICS
def test_metric_read(tmp_path):
    write(tmp_path, "5_2_route.json", json.dumps({"detailedroute__route__drc_errors": 3}))
    assert flow_run.read_metric(tmp_path, "5_2_route", "detailedroute__route__drc_errors") == 3


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__drc_errors": 3',
    '{"detailedroute__route__other": 0}',
    '{"detailedroute__route__drc_errors": "N/A"}',
    '{"detailedroute__route__drc_errors": -1}',
])
def test_metric_garbled(tmp_path, text):
    write(tmp_path, "5_2_route.json", text)
    with pytest.raises(flow_run.ReportError):
        flow_run.read_metric(tmp_path, "5_2_route", "detailedroute__route__drc_errors")


def test_metric_missing(tmp_path):
    with pytest.raises(flow_run.ReportError):
        flow_run.read_metric(tmp_path, "6_report", "finish__timing__drv__max_slew")


# FIGURES
@pytest.mark.parametrize("worst", [("slow", "hold"), ("fast", "setup")])
def test_summary_worst_and_total(worst):
    slack = {(corner, check): 5.0 for corner in flow_run.CORNERS for check in flow_run.CHECKS}
    slack[worst] = -0.25
    lines = flow_run.summary(slack, [("drc_violations", 2), ("max_slew_violations", 3)])
    assert "slack_ns = -0.2500" in lines
    assert "violations = 5" in lines
    assert f"{worst[1]}_slack_{worst[0]}_ns = -0.2500" in lines
