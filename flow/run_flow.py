#!/usr/bin/env python3
"""test_logic through the kit's stock OpenROAD flow, and its slacks and violations from the flow's reports."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VARIANT = "test_logic"
ELECTRICAL = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout")
ROUTE = ("detailedroute__antenna__violating__nets", "detailedroute__route__drc_errors")


class FlowError(Exception):
    pass


def route_drc_count(path):
    """Violations listed in the router's DRC report, which is empty when there are none."""
    if not path.is_file():
        raise FlowError(f"no routing DRC report at {path}")
    return len(re.findall(r"^\s*violation type", path.read_text(), re.MULTILINE | re.IGNORECASE))


def metrics(path, keys):
    """The given counts or slacks of one of the flow's metric files; a missing file or key raises."""
    if not path.is_file():
        raise FlowError(f"no metrics at {path}")
    values = json.loads(path.read_text())
    missing = [key for key in keys if key not in values]
    if missing:
        raise FlowError(f"{path} lacks {' '.join(missing)}")
    for key in keys:
        if not isinstance(values[key], (int, float)) or values[key] != values[key]:
            raise FlowError(f"{key} in {path} is not a number: {values[key]!r}")
    return {key: values[key] for key in keys}


def figures(logs, reports):
    """setup and hold slack in ns and the violation counts, from the flow's final and routing metrics."""
    final = metrics(logs / "6_report.json", ("finish__timing__setup__ws", "finish__timing__hold__ws", *ELECTRICAL))
    route = metrics(logs / "5_2_route.json", ROUTE)
    counts = {key.split("__")[-1]: final[key] for key in ELECTRICAL}
    counts["antenna_nets"] = route["detailedroute__antenna__violating__nets"]
    counts["route_drc"] = route_drc_count(reports / "5_route_drc.rpt")
    if counts["route_drc"] != route["detailedroute__route__drc_errors"]:
        raise FlowError(f"5_route_drc.rpt lists {counts['route_drc']} violations and the router counted "
                        f"{route['detailedroute__route__drc_errors']}")
    for key, value in counts.items():
        if value < 0 or value != int(value):
            raise FlowError(f"{key} is not a count: {value!r}")
    return final["finish__timing__setup__ws"], final["finish__timing__hold__ws"], counts


def main():
    if "FLOW_HOME" not in os.environ or "PDK_ROOT" not in os.environ:
        raise FlowError("FLOW_HOME and PDK_ROOT must name the flow and the kit")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    flow_home = Path(os.environ["FLOW_HOME"])
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}"]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with exit {done.returncode}; see {work / 'flow.log'}")

    design = f"sky130hd/test_logic/{VARIANT}"
    setup, hold, counts = figures(work / "logs" / design, work / "reports" / design)
    for key, value in counts.items():
        print(f"{key} = {int(value)}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {int(sum(counts.values()))}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError, ValueError) as error:
        print(f"run_flow: error: {error}", file=sys.stderr)
        sys.exit(1)
