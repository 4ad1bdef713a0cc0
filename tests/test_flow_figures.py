"""Tests of the flow's figures (flow/flow_figures.py): worst over both corners, counts, bad reports."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "flow", "flow_figures.py")
CASES = os.path.join(HERE, "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


def run(route="route_clean.json", final="slack_slow_setup_fast_hold.json",
        corners_report="slack_slow_setup_fast_hold.rpt", corners=("slow", "fast")):
    p = subprocess.run([sys.executable, SCRIPT,
                        "--route-metrics", case(route),
                        "--final-metrics", case(final),
                        "--corner-report", case(corners_report),
                        "--corners", *corners],
                       capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figs[name] = float(value)
    return p.returncode, figs, p.stderr


# ---- worst over the corners, whichever corner and whichever comes first ----
def test_setup_worst_at_slow_hold_worst_at_fast():
    rc, figs, err = run()
    assert rc == 0, err
    assert figs == {"route_violations": 0, "setup_slack_ns": 0.8125, "hold_slack_ns": 0.4375}


def test_setup_worst_at_slow_hold_worst_at_fast_listed_fast_first():
    rc, figs, err = run(corners=("fast", "slow"))
    assert rc == 0, err
    assert figs["setup_slack_ns"] == 0.8125
    assert figs["hold_slack_ns"] == 0.4375


def test_setup_worst_at_fast_hold_worst_at_slow_and_negative():
    rc, figs, err = run(final="slack_fast_setup_slow_hold.json",
                        corners_report="slack_fast_setup_slow_hold.rpt")
    assert rc == 0, err
    assert figs["setup_slack_ns"] == -0.25
    assert figs["hold_slack_ns"] == 0.3


def test_violations_counted():
    rc, figs, err = run(route="route_violations.json")
    assert rc == 0, err
    assert figs["route_violations"] == 3


# ---- the flow's own worst must agree with the corners' worst ----
def test_disagreeing_metric_fails():
    rc, figs, err = run(final="slack_fast_setup_slow_hold.json")
    assert rc != 0 and figs == {}
    assert "finish__timing__setup__ws" in err


# ---- missing or garbled reports fail with no figure ----
@pytest.mark.parametrize("kwargs", [
    {"route": "no_such_route.json"},
    {"final": "no_such_report.json"},
    {"corners_report": "no_such_slack.rpt"},
    {"route": "route_no_count.json"},
    {"route": "slack_garbled.rpt"},
    {"corners_report": "slack_garbled.rpt"},
    {"corners_report": "slack_truncated_value.rpt"},
    {"corners_report": "slack_extra_line.rpt"},
    {"corners_report": "slack_one_corner.rpt"},
    {"corners": ("slow", "fast", "typical")},
], ids=["route missing", "final missing", "corner report missing", "no violation count",
        "route not JSON", "garbled line", "garbled value", "unknown line", "one corner only", "corner not run"])
def test_bad_input_fails(kwargs):
    rc, figs, err = run(**kwargs)
    assert rc != 0
    assert figs == {}
    assert err.startswith("flow_figures:")
