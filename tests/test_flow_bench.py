import json

import pytest

from flow_bench import DESIGN, FlowError, figures, read_route_violations, read_timing

REPORT = """slow setup_slack_ns 192.9708
slow hold_slack_ns 0.2716
fast setup_slack_ns 197.6184
fast hold_slack_ns 0.1066
antenna_violations 0
"""


def report(slow_setup=192.9708, slow_hold=0.2716, fast_setup=197.6184, fast_hold=0.1066, antennas="0"):
    return (f"slow setup_slack_ns {slow_setup}\nslow hold_slack_ns {slow_hold}\n"
            f"fast setup_slack_ns {fast_setup}\nfast hold_slack_ns {fast_hold}\n"
            f"antenna_violations {antennas}\n")


def work_folder(tmp_path, timing=REPORT, route='{"detailedroute__route__drc_errors": 2}', gds=b"gds"):
    for folder, name, text in (("reports", "final_timing.rpt", timing), ("logs", "5_2_route.json", route)):
        if text is not None:
            path = tmp_path / folder / DESIGN / name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    if gds is not None:
        path = tmp_path / "results" / DESIGN / "6_final.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(gds)
    return tmp_path


def test_known_report():
    found = read_timing(REPORT)
    assert found == {"setup_slack_ns": 192.9708, "hold_slack_ns": 0.1066, "antennas": 0}


def test_known_work_folder(tmp_path):
    work = work_folder(tmp_path, timing=report(antennas="3"))
    assert figures(work) == {"violations": 5, "setup_slack_ns": 192.9708, "hold_slack_ns": 0.1066}


def test_worst_setup_in_both_orders():
    assert read_timing(report(slow_setup=-0.5, fast_setup=4.0))["setup_slack_ns"] == -0.5
    assert read_timing(report(slow_setup=4.0, fast_setup=-0.5))["setup_slack_ns"] == -0.5


def test_worst_hold_in_both_orders():
    assert read_timing(report(slow_hold=0.3, fast_hold=-0.02))["hold_slack_ns"] == -0.02
    assert read_timing(report(slow_hold=-0.02, fast_hold=0.3))["hold_slack_ns"] == -0.02


def test_route_violations():
    assert read_route_violations(json.dumps({"detailedroute__route__drc_errors": 0})) == 0
    assert read_route_violations(json.dumps({"detailedroute__route__drc_errors": 14})) == 14


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("fast hold_slack_ns 0.1066\n", ""),
    REPORT.replace("antenna_violations 0\n", ""),
    REPORT.replace("192.9708", "abc"),
    REPORT.replace("192.9708", "nan"),
    REPORT.replace("0.1066", "1e+30"),
    REPORT.replace("192.9708", "1e+30"),
    REPORT + "slow hold_slack_ns -0.3\n",
    REPORT.replace("antenna_violations 0", "antenna_violations -1"),
    REPORT + "Error: STA-0562\n",
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(FlowError):
        read_timing(text)


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    "[]",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 5}),
    json.dumps({"detailedroute__route__drc_errors": "N/A"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
])
def test_missing_or_garbled_route_metrics_fail(text):
    with pytest.raises(FlowError):
        read_route_violations(text)


@pytest.mark.parametrize("missing", ["timing", "route", "gds"])
def test_missing_file_fails(tmp_path, missing):
    work = work_folder(tmp_path, **{missing: None})
    with pytest.raises(FlowError):
        figures(work)


def test_empty_gds_fails(tmp_path):
    with pytest.raises(FlowError):
        figures(work_folder(tmp_path, gds=b""))
