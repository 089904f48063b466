"""Slacks and violation counts of the flow bench, from metric files and a routing report of known content."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
from run_flow import FlowError, figures  # noqa: E402

FINAL = {"finish__timing__setup__ws": 1.91, "finish__timing__hold__ws": 0.19, "finish__timing__drv__max_slew": 0,
         "finish__timing__drv__max_cap": 2, "finish__timing__drv__max_fanout": 0}
ROUTE = {"detailedroute__antenna__violating__nets": 1, "detailedroute__route__drc_errors": 2}
DRC = """violation type: Short
\tsrcs: net7 net9
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net3 net4
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met2
"""


def flow_reports(folder, final=FINAL, route=ROUTE, drc=DRC):
    logs, reports = folder / "logs", folder / "reports"
    logs.mkdir()
    reports.mkdir()
    if final is not None:
        (logs / "6_report.json").write_text(json.dumps(final))
    if route is not None:
        (logs / "5_2_route.json").write_text(json.dumps(route))
    if drc is not None:
        (reports / "5_route_drc.rpt").write_text(drc)
    return logs, reports


def test_known_reports(tmp_path):
    setup, hold, counts = figures(*flow_reports(tmp_path))
    assert (setup, hold) == (1.91, 0.19)
    assert counts == {"max_slew": 0, "max_cap": 2, "max_fanout": 0, "antenna_nets": 1, "route_drc": 2}


def test_clean_route_has_an_empty_report(tmp_path):
    route = dict(ROUTE, detailedroute__route__drc_errors=0)
    _, _, counts = figures(*flow_reports(tmp_path, route=route, drc=""))
    assert counts["route_drc"] == 0


@pytest.mark.parametrize("part", ["final", "route", "drc"])
def test_missing_report_fails(tmp_path, part):
    with pytest.raises(FlowError):
        figures(*flow_reports(tmp_path, **{part: None}))


@pytest.mark.parametrize("key", sorted(FINAL))
def test_missing_key_fails(tmp_path, key):
    final = {name: value for name, value in FINAL.items() if name != key}
    with pytest.raises(FlowError, match=key):
        figures(*flow_reports(tmp_path, final=final))


def test_report_and_router_count_must_agree(tmp_path):
    with pytest.raises(FlowError, match="lists 1 violations"):
        figures(*flow_reports(tmp_path, drc=DRC.split("violation type: Metal")[0]))


def test_garbled_slack_fails(tmp_path):
    with pytest.raises(FlowError, match="not a number"):
        figures(*flow_reports(tmp_path, final=dict(FINAL, finish__timing__hold__ws="ERR")))


def test_fractional_count_fails(tmp_path):
    with pytest.raises(FlowError, match="not a count"):
        figures(*flow_reports(tmp_path, final=dict(FINAL, finish__timing__drv__max_cap=1.5)))
