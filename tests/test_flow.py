"""Known-answer tests of flow/run.py, the `flow` command bench's reading of the OpenROAD flow's reports.

On typed-in reports in the flow's layout: the worst setup and hold path slacks (met and violated, the
section of all paths told from the reg-to-reg one), the route violations as the larger of the DRC report's
entries and the router's metric (both orders), and a missing or garbled report refused. The script's
failure paths on real runs: a tool missing from PATH and a flow folder that is not there exit non-zero
with no figure. The flow itself runs in the sign-off (logic_setup_slack, logic_hold_slack, logic_route)
and in `make flow`.
"""
import json
import os
import subprocess
import sys

import pytest

from conftest import ROOT, load_script, path_with_only

SCRIPT = ROOT / "flow" / "run.py"
flow = load_script(SCRIPT, "flow_run")


def section(title, slack, corner, verdict=None):
    verdict = verdict or ("MET" if slack >= 0 else "VIOLATED")
    return (f"\n==========================================================================\n"
            f"finish {title}\n"
            f"--------------------------------------------------------------------------\n"
            f"Startpoint: n[0]$_SDFF_PP0_ (rising edge-triggered flip-flop clocked by clk)\n"
            f"Path Type: {'min' if 'min' in title else 'max'}\nCorner: {corner}\n\n"
            f"                                  0.34   data arrival time\n"
            f"-----------------------------------------------------------------------------\n"
            f"{slack:>40.2f}   slack ({verdict})\n\n")


def finish_report(setup, hold, setup_corner="slow", hold_corner="fast"):
    return ("==========================================================================\n"
            "finish report_worst_slack\n----\nworst slack max 1196.93\n"
            + section("report_checks -path_delay min", hold, hold_corner)
            + section("report_checks -path_delay max", setup, setup_corner)
            + section("report_checks -unconstrained", 999.0, "slow")
            + section("report_checks -path_delay max reg to reg", 2598.33, "slow")
            + section("report_checks -path_delay min reg to reg", 7.5, "fast"))


DRC_ENTRY = ("violation type: Short\n\tsrcs: net _012_ net _013_\n"
             "\tbbox = ( 40.1, 50.2 ) - ( 40.3, 50.4 ) on Layer Metal2\n")


def flow_folder(tmp_path, finish=None, drc="", routed=0, area=11877.1, cells=918):
    reports = tmp_path / "reports" / "ihp-sg13g2" / "jb_decim" / "base"
    logs = tmp_path / "logs" / "ihp-sg13g2" / "jb_decim" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text(finish if finish is not None else finish_report(1196.93, 0.11))
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": routed}))
    (logs / "6_report.json").write_text(json.dumps({"finish__design__instance__area__stdcell": area,
                                                    "finish__design__instance__count__stdcell": cells}))
    return tmp_path


def test_path_slack_met_and_violated():
    report = finish_report(1196.93, 0.11)
    assert flow.path_slack(report, "max") == (1196.93, "slow")
    assert flow.path_slack(report, "min") == (0.11, "fast")
    report = finish_report(-2.5, -0.03, setup_corner="fast", hold_corner="slow")
    assert flow.path_slack(report, "max") == (-2.5, "fast")
    assert flow.path_slack(report, "min") == (-0.03, "slow")


@pytest.mark.parametrize("broken, delay", [
    ("", "max"),
    (finish_report(1.0, 0.1).replace("report_checks -path_delay max\n", "report_checks -path_delay mux\n"),
     "max"),
    (finish_report(1.0, 0.1).replace("slack (MET)", "slack"), "max"),
    (finish_report(1.0, 0.1).replace("    0.10   slack", "     n/a   slack"), "min"),
])
def test_path_slack_refuses(broken, delay):
    assert broken != finish_report(1.0, 0.1)
    with pytest.raises(flow.FlowError):
        flow.path_slack(broken, delay)


def test_drc_entries():
    assert flow.drc_entries("") == 0
    assert flow.drc_entries(DRC_ENTRY * 3) == 3


def test_figures_of_a_clean_run(tmp_path):
    found, corners = flow.figures(flow_folder(tmp_path), "jb_decim")
    assert found == {"setup_slack_ns": 1196.93, "hold_slack_ns": 0.11, "route_violations": 0,
                     "area_um2": 11877.1, "cells": 918}
    assert corners == {"setup": "slow", "hold": "fast"}


@pytest.mark.parametrize("drc, routed, expected", [(2, 0, 2), (0, 5, 5), (3, 1, 3), (1, 4, 4)])
def test_route_violations_take_the_larger(tmp_path, drc, routed, expected):
    found, _ = flow.figures(flow_folder(tmp_path, drc=DRC_ENTRY * drc, routed=routed), "jb_decim")
    assert found["route_violations"] == expected


@pytest.mark.parametrize("damage", ["no_finish", "no_drc", "no_route_json", "garbled_json", "no_metric"])
def test_figures_refuse_missing_or_garbled(tmp_path, damage):
    work = flow_folder(tmp_path)
    reports = work / "reports" / "ihp-sg13g2" / "jb_decim" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "jb_decim" / "base"
    if damage == "no_finish":
        (reports / "6_finish.rpt").unlink()
    elif damage == "no_drc":
        (reports / "5_route_drc.rpt").unlink()
    elif damage == "no_route_json":
        (logs / "5_2_route.json").unlink()
    elif damage == "garbled_json":
        (logs / "6_report.json").write_text("{\"finish__design__instance__area__stdcell\": 1")
    else:
        (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": "N/A"}))
    with pytest.raises(flow.FlowError):
        flow.figures(work, "jb_decim")


def run_script(env):
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=120)


def test_missing_tool_fails(tmp_path):
    bin_dir = path_with_only(tmp_path / "bin", ("make", "yosys", "klayout"))
    done = run_script(dict(os.environ, PATH=bin_dir, SIGNOFF_DIR=str(tmp_path / "run")))
    assert done.returncode != 0
    assert "slack" not in done.stdout and "violations" not in done.stdout
    assert "openroad" in done.stderr


def test_missing_flow_fails(tmp_path):
    done = run_script(dict(os.environ, FLOW_HOME=str(tmp_path / "none"), SIGNOFF_DIR=str(tmp_path / "run")))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "OpenROAD-flow-scripts" in done.stderr


def test_report_lines_take_the_worst_design():
    a = {"setup_slack_ns": 1196.93, "hold_slack_ns": 0.11, "route_violations": 0, "area_um2": 11877.1,
         "cells": 918}
    b = {"setup_slack_ns": 99.24, "hold_slack_ns": 0.15, "route_violations": 2, "area_um2": 1072.31,
         "cells": 62}
    for each in ({"decim": a, "ctrl": b}, {"ctrl": b, "decim": a}):
        lines = flow.report_lines(each, 158.4, 201.0)
        figures = dict(line.split(" = ") for line in lines)
        assert figures["setup_slack_ns"] == "99.24"
        assert figures["hold_slack_ns"] == "0.11"
        assert figures["route_violations"] == "2"
        assert figures["decim_cells"] == "918" and figures["ctrl_area_um2"] == "1072.31"
        assert figures["wall_s"] == "158.4"
