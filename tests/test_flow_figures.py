"""Router figures that the flow script reads from the stock flow's output."""

import importlib.util
import json
from pathlib import Path

import pytest

from okeweave import orfs

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def flow_script():
    spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_route(work, metrics, report=None):
    logs = orfs.logs_dir(work)
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps(metrics))
    if report is not None:
        reports = orfs.reports_dir(work)
        reports.mkdir(parents=True)
        (reports / "5_route_drc.rpt").write_text(report)


def test_clean_route(flow_script, tmp_path):
    write_route(tmp_path, {"detailedroute__route__drc_errors": 0}, "")
    assert flow_script.route_violations(tmp_path) == 0


@pytest.mark.parametrize("metric, listed, expected", [(3, 1, 3), (1, 3, 3)])
def test_worse_of_metric_and_report(flow_script, tmp_path, metric, listed, expected):
    report = "".join(f"violation type: Short\n  srcs: net{n}\n" for n in range(listed))
    write_route(tmp_path, {"detailedroute__route__drc_errors": metric}, report)
    assert flow_script.route_violations(tmp_path) == expected


def test_missing_metrics_fail(flow_script, tmp_path):
    with pytest.raises(orfs.FlowError):
        flow_script.route_violations(tmp_path)


def test_metrics_without_the_count_fail(flow_script, tmp_path):
    write_route(tmp_path, {"detailedroute__route__wirelength": 1200})
    with pytest.raises(orfs.FlowError):
        flow_script.route_violations(tmp_path)


def test_missing_flow_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(orfs.FlowError):
        orfs.flow_home()
