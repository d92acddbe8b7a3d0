#!/usr/bin/env python3
"""trabrok_ctrl through the stock OpenROAD flow; prints the flow's own slack and violation counts.

Runs make -C $FLOW_HOME with flow/config.mk from scratch under build/flow, then reads:
  reports/6_{setup,hold}_{slow,fast}.rpt  worst setup and hold at each corner, 5% derate (flow/final_corners.tcl)
  logs/6_report.json                      the flow's worst slack over both corners (cross-check) and final slew,
                                          capacitance and fanout violators
  reports/5_route_drc.rpt                 detailed-routing DRC violations
  logs/5_2_route.json                     nets that still break the antenna rule after routing
Any missing report or unparsed figure exits non-zero.
"""
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
CONFIG = os.path.join(ROOT, "flow", "config.mk")
PART = os.path.join("ihp-sg13g2", "trabrok_ctrl", "base")
CORNERS = ("slow", "fast")
SLACK = re.compile(r"\s(-?\d+\.\d+)\s+\((?:MET|VIOLATED)\)\s*$")


def fail(message):
    print("flow: " + message, file=sys.stderr)
    sys.exit(1)


def read(path):
    if not os.path.isfile(path):
        fail("missing " + path)
    with open(path) as f:
        return f.read()


def metric(data, key, path):
    if key not in data or not isinstance(data[key], (int, float)):
        fail(f"no {key} in {path}")
    return data[key]


def worst_slack(path):
    values = [float(m.group(1)) for line in read(path).splitlines() if (m := SLACK.search(line))]
    if not values:
        fail("no slack in " + path)
    return min(values)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        fail("FLOW_HOME is not set to the OpenROAD flow")
    for kind in ("results", "logs", "reports", "objects"):
        shutil.rmtree(os.path.join(WORK, kind, PART), ignore_errors=True)
    os.makedirs(WORK, exist_ok=True)

    log = os.path.join(WORK, "flow.log")
    start = time.monotonic()
    with open(log, "w") as out:
        try:
            run = subprocess.run(
                ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=2"],
                stdout=out, stderr=subprocess.STDOUT, timeout=1800)
        except subprocess.TimeoutExpired:
            fail("the flow did not end within 30 minutes; see " + log)
    print(f"flow: make ended with {run.returncode} after {time.monotonic() - start:.0f} s; log {log}",
          file=sys.stderr)
    if run.returncode != 0:
        fail("the flow failed; see " + log)

    reports = os.path.join(WORK, "reports", PART)
    logs = os.path.join(WORK, "logs", PART)

    setup, hold = {}, {}
    for corner in CORNERS:
        setup[corner] = worst_slack(os.path.join(reports, f"6_setup_{corner}.rpt"))
        hold[corner] = worst_slack(os.path.join(reports, f"6_hold_{corner}.rpt"))
        print(f"flow: corner {corner}: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns",
              file=sys.stderr)

    final_path = os.path.join(logs, "6_report.json")
    final = json.loads(read(final_path))
    for name, corners in (("setup", setup), ("hold", hold)):
        ws = metric(final, f"finish__timing__{name}__ws", final_path)
        if abs(ws - min(corners.values())) > 1e-3:
            fail(f"{name}: the corner reports give {min(corners.values())} ns, the flow's metric {ws} ns")

    drc = len(re.findall(r"^\s*violation type:", read(os.path.join(reports, "5_route_drc.rpt")), re.M))
    route_path = os.path.join(logs, "5_2_route.json")
    route = json.loads(read(route_path))
    if metric(route, "detailedroute__route__drc_errors", route_path) != drc:
        fail("5_route_drc.rpt and the router's metric disagree on the DRC count")
    antenna = metric(route, "detailedroute__antenna__violating__nets", route_path)
    electrical = sum(metric(final, f"finish__timing__drv__{k}", final_path)
                     for k in ("max_slew", "max_cap", "max_fanout"))
    print(f"flow: route DRC {drc}, antenna nets {antenna}, slew/cap/fanout violators {electrical}",
          file=sys.stderr)

    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"violations = {int(drc + antenna + electrical)}")


if __name__ == "__main__":
    main()
