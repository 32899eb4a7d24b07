#!/usr/bin/env python3
"""flow: the project's logic through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME,
platform ihp-sg13g2, sg13g2_stdcell), from RTL to a routed and filled layout (`make flow`; a command
bench of signoff/jabot.toml with no corners): the decimator (rtl/jb_decim.sv, flow/jb_decim.mk) and the
clock generator's state logic (rtl/jb_ctrl.sv, flow/jb_ctrl.mk), one after the other.

Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/DESIGN.mk` for each in a fresh folder,
$SIGNOFF_DIR/DESIGN or build/flow/DESIGN by hand (WORK_HOME: nothing is written into the sources or the
flow), with two cores (NUM_CORES) and TMPDIR=/tmp (Yosys's abc hangs on a long TMPDIR). The flow times
and repairs at the slow and fast Liberty corners with the SDC's 5 % derate (flow/DESIGN.sdc) and a hold
margin (flow/common.mk).

Reads the flow's own reports of each finished layout (parasitics extracted by the flow):
  setup_slack_ns    the slack of the worst setup path in 6_finish.rpt ("report_checks -path_delay max",
                    the worst over both corners; the slow one in practice)
  hold_slack_ns     the same for hold ("report_checks -path_delay min"; the fast corner in practice)
  route_violations  the detailed router's violations: the larger of the entries in 5_route_drc.rpt and
                    detailedroute__route__drc_errors in 5_2_route.json
and prints them for each design as "name = value", named decim_... and ctrl_..., with area_um2 and cells
(standard cells without fill, 6_report.json), and as the rows' figures the worst over both designs
(setup_slack_ns and hold_slack_ns the least, route_violations the sum), and the flow's wall_s and cpu_s. Exits non-zero, printing no figure, when a tool is missing, the flow
fails or times out, or a report is missing or unreadable.
"""
import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
# design: (its configuration, the prefix of its figures)
DESIGNS = {"jb_decim": (ROOT / "flow" / "jb_decim.mk", "decim"),
           "jb_ctrl": (ROOT / "flow" / "jb_ctrl.mk", "ctrl")}
PLATFORM = "ihp-sg13g2"
TOOLS = ("make", "openroad", "yosys", "klayout")
CORES = 2           # other runs share the machine
TIMEOUT_S = 1800


class FlowError(Exception):
    """The flow did not run, or a report is missing or unreadable: no figure is printed."""


def path_slack(report, delay):
    """The slack of the first path under the section "report_checks -path_delay DELAY" (max or min) of
    an ORFS report (6_finish.rpt): OpenSTA lists the worst path first. (slack in ns, its corner or None)."""
    m = re.search(rf"^\S+ report_checks -path_delay {delay}\s*$(.*?)(?=^=====|\Z)", report, re.M | re.S)
    if not m:
        raise FlowError(f"no 'report_checks -path_delay {delay}' section")
    slack = re.search(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)", m[1], re.M)
    if not slack:
        raise FlowError(f"no slack line under 'report_checks -path_delay {delay}'")
    corner = re.search(r"^Corner: (\S+)", m[1], re.M)
    return float(slack[1]), corner[1] if corner else None


def drc_entries(text):
    """The violations listed in the detailed router's DRC report (5_route_drc.rpt)."""
    return sum(1 for line in text.splitlines() if re.match(r"\s*violation type:", line))


def metric(metrics, key):
    """A number from an ORFS metrics file (a dict read from its JSON)."""
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"no number for {key}")
    return value


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as e:
        raise FlowError(f"{path}: {e}") from None


def read_text(path):
    try:
        return path.read_text()
    except OSError as e:
        raise FlowError(f"{path}: {e}") from None


def figures(work, design):
    """The figures of a finished run in the folder work (WORK_HOME)."""
    reports = work / "reports" / PLATFORM / design / "base"
    logs = work / "logs" / PLATFORM / design / "base"
    finish = read_text(reports / "6_finish.rpt")
    setup, setup_corner = path_slack(finish, "max")
    hold, hold_corner = path_slack(finish, "min")
    drc = drc_entries(read_text(reports / "5_route_drc.rpt"))
    routed = metric(read_json(logs / "5_2_route.json"), "detailedroute__route__drc_errors")
    final = read_json(logs / "6_report.json")
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": max(drc, int(routed)),
        "area_um2": metric(final, "finish__design__instance__area__stdcell"),
        "cells": int(metric(final, "finish__design__instance__count__stdcell")),
    }, {"setup": setup_corner, "hold": hold_corner}


def run_flow(design, config, work):
    """Runs the whole flow for design in the fresh folder work; (wall seconds, CPU seconds)."""
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file() or not (flow_home / "platforms" / PLATFORM).is_dir():
        raise FlowError(f"no OpenROAD-flow-scripts with {PLATFORM} at {flow_home} (FLOW_HOME)")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, FLOW_HOME=str(flow_home), TMPDIR="/tmp", NUM_CORES=str(CORES))
    cmd = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        try:
            done = subprocess.run(cmd, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{design}: the flow took over {TIMEOUT_S} s (log {work}/flow.log)") from None
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if done.returncode != 0:
        tail = "".join((work / "flow.log").read_text().splitlines(True)[-15:])
        raise FlowError(f"{design}: the flow failed (exit {done.returncode}, log {work}/flow.log):\n{tail}")
    return wall, cpu


def main():
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        print(f"flow: missing tool(s): {', '.join(missing)}", file=sys.stderr)
        return 1
    base = pathlib.Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") \
        else ROOT / "build" / "flow"
    each = {}
    wall = cpu = 0.0
    try:
        for design, (config, prefix) in DESIGNS.items():
            w, c = run_flow(design, config, base / design)
            wall, cpu = wall + w, cpu + c
            found, corners = figures(base / design, design)
            print(f"flow: {design}: worst setup path at the {corners['setup']} corner, worst hold path "
                  f"at the {corners['hold']} corner, {w:.0f} s; reports in {base / design}", file=sys.stderr)
            each[prefix] = found
    except FlowError as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    for line in report_lines(each, wall, cpu):
        print(line)
    return 0


def report_lines(each, wall, cpu):
    """The printed figures: each design's under its prefix, then the rows' figures, the worst over the
    designs (the least slack, the sum of violations), then the run time."""
    lines = [f"{prefix}_{name} = {value:.6g}" for prefix, found in each.items()
             for name, value in found.items()]
    lines.append(f"setup_slack_ns = {min(f['setup_slack_ns'] for f in each.values()):.6g}")
    lines.append(f"hold_slack_ns = {min(f['hold_slack_ns'] for f in each.values()):.6g}")
    lines.append(f"route_violations = {sum(f['route_violations'] for f in each.values())}")
    lines.append(f"wall_s = {wall:.1f}")
    lines.append(f"cpu_s = {cpu:.1f}")
    return lines


if __name__ == "__main__":
    sys.exit(main())
