"""Tests of the stock-flow figures script"""

import json
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "flow", "flow_figures.py")
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import flow_figures  # noqa: E402

DRC_ENTRY = """violation type: Short
	srcs: net12 net40
	bbox = ( 21.1, 30.2 ) - ( 21.3, 30.4 ) on Layer met1
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""

SLACKS = """slow setup {slow_setup}
slow hold {slow_hold}
fast setup {fast_setup}
fast hold {fast_hold}
"""


def write_run(folder, drc="", nets=0, pins=0, slow_setup=300.5, slow_hold=0.4, fast_setup=350.2, fast_hold=0.2):
    count = drc.count("violation type:")
    (folder / "5_route_drc.rpt").write_text(drc)
    (folder / "5_2_route.log").write_text(ROUTE_LOG.format(nets=nets, pins=pins))
    (folder / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": count}))
    (folder / "6_corner_slacks.rpt").write_text(
        SLACKS.format(slow_setup=slow_setup, slow_hold=slow_hold, fast_setup=fast_setup, fast_hold=fast_hold)
    )
    final = {
        "finish__timing__setup__ws": round(min(slow_setup, fast_setup), 3),
        "finish__timing__hold__ws": round(min(slow_hold, fast_hold), 6),
    }
    (folder / "6_report.json").write_text(json.dumps(final))


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT, str(folder), str(folder)], capture_output=True, text=True)


def printed(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def test_clean_run_prints_every_figure(tmp_path):
    print("clean route, slow setup and fast hold worst")
    write_run(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(300.5)
    assert values["hold_slack_ns"] == pytest.approx(0.2)


def test_violations_add_drc_and_antennas(tmp_path):
    print("three DRC entries, two antenna nets and one pin")
    write_run(tmp_path, drc=DRC_ENTRY * 3, nets=2, pins=1)
    values = printed(run_script(tmp_path).stdout)
    assert values["route_drc_violations"] == 3
    assert values["antenna_violations"] == 3
    assert values["violations"] == 6


def test_last_antenna_check_counts():
    print("an antenna repair found 4 nets, the last check none")
    text = ROUTE_LOG.format(nets=4, pins=4) + ROUTE_LOG.format(nets=0, pins=0)
    assert flow_figures.antenna_violations(text) == 0


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_worst_slack_taken_at_either_corner(tmp_path, corner):
    print(f"negative setup and hold at the {corner} corner only")
    other = "fast" if corner == "slow" else "slow"
    slacks = {f"{corner}_setup": -1.25, f"{corner}_hold": -0.05, f"{other}_setup": 2.5, f"{other}_hold": 0.3}
    write_run(tmp_path, **slacks)
    values = printed(run_script(tmp_path).stdout)
    assert values["setup_slack_ns"] == pytest.approx(-1.25)
    assert values["hold_slack_ns"] == pytest.approx(-0.05)
    assert values[f"setup_slack_{other}_ns"] == pytest.approx(2.5)


def test_setup_and_hold_not_swapped(tmp_path):
    print("setup and hold far apart, each in its own figure")
    write_run(tmp_path, slow_setup=380.0, fast_setup=385.0, slow_hold=0.9, fast_hold=0.7)
    values = printed(run_script(tmp_path).stdout)
    assert values["setup_slack_ns"] == pytest.approx(380.0)
    assert values["hold_slack_ns"] == pytest.approx(0.7)


@pytest.mark.parametrize(
    "report", ["5_route_drc.rpt", "5_2_route.log", "5_2_route.json", "6_corner_slacks.rpt", "6_report.json"]
)
def test_missing_report_fails(tmp_path, report):
    print(f"no {report}")
    write_run(tmp_path)
    (tmp_path / report).unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert report in result.stderr


def test_garbled_drc_report_fails(tmp_path):
    print("a DRC report with text but no entry")
    write_run(tmp_path, drc="Error: the router stopped\n")
    assert run_script(tmp_path).returncode != 0


def test_route_log_without_antenna_check_fails(tmp_path):
    print("a routing log that never reached the antenna check")
    write_run(tmp_path)
    (tmp_path / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    assert run_script(tmp_path).returncode != 0


@pytest.mark.parametrize(
    "text",
    [
        "slow setup 1.0\nslow hold 0.1\nfast setup 2.0\n",
        "slow setup 1.0\nslow hold 0.1\nfast setup 2.0\nfast hold nan_ns\n",
        "slow setup 1.0\nslow hold 0.1\nfast setup 2.0\nfast hold inf\n",
        "slow setup 1.0\nslow hold 0.1\nfast setup 2.0\nfast hold 0.1\ntypical setup 3.0\n",
        "slow setup 1.0\nslow setup 0.5\nslow hold 0.1\nfast setup 2.0\nfast hold 0.1\n",
    ],
    ids=["lacks_fast_hold", "no_number", "infinite", "unknown_corner", "twice"],
)
def test_garbled_slack_report_fails(text):
    print("a slack report that is short, garbled or doubled")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.corner_slacks(text)


def test_corner_slacks_against_flow_metrics(tmp_path):
    print("a corner report that reads minus the arrival time, against the flow's 146.859 ns")
    write_run(tmp_path, slow_setup=146.8593, fast_setup=153.2168, slow_hold=1.6413, fast_hold=0.0911)
    assert run_script(tmp_path).returncode == 0
    (tmp_path / "6_corner_slacks.rpt").write_text(
        SLACKS.format(slow_setup=-243.9022, slow_hold=1.6413, fast_setup=-237.353, fast_hold=0.0911)
    )
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "disagrees" in result.stderr


def test_drc_count_against_flow_metrics(tmp_path):
    print("an empty DRC report while the router counted two violations")
    write_run(tmp_path)
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 2}))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "disagree" in result.stderr


@pytest.mark.parametrize(
    "text",
    ["{}", '{"finish__timing__setup__ws": "146.8"}', '{"finish__timing__setup__ws": NaN}', "[146.8]", "{"],
    ids=["missing", "string", "nan", "list", "truncated"],
)
def test_garbled_metrics_fail(tmp_path, text):
    print("a final metrics file without a usable worst setup slack")
    write_run(tmp_path)
    (tmp_path / "6_report.json").write_text(text)
    assert run_script(tmp_path).returncode != 0
