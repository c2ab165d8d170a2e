# ----------------------------------------------------------------------------
# test_flow_figures.py   known answers for the flow's figures
# ----------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import flow_figures  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
STAGE = os.path.join("ihp-sg13g2", "caytune_cal", "base")

# file of a flow run, and the case that stands in for it
FILES = {
    "drc":      (os.path.join("reports", STAGE, "5_route_drc.rpt"), "flow_drc.rpt"),
    "antennas": (os.path.join("reports", STAGE, "drt_antennas.log"), "flow_antennas.log"),
    "checks":   (os.path.join("reports", STAGE, "6_checks.rpt"), "flow_checks.rpt"),
    "route":    (os.path.join("logs", STAGE, "5_2_route.log"), "flow_route.log"),
    "def":      (os.path.join("results", STAGE, "6_final.def"), "flow_final.def"),
    "sdc":      (os.path.join("results", STAGE, "6_final.sdc"), "flow_final.sdc"),
}


def case(key):
    with open(os.path.join(CASES, FILES[key][1])) as handle:
        return handle.read()


def flow_run(folder, **texts):
    """A flow output folder from the cases, with some files replaced or left
    out (None)."""
    for key, (path, _) in FILES.items():
        text = texts.get(key, case(key))
        if text is None:
            continue
        target = folder / path
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
    return str(folder)


def run(folder, capsys):
    status = flow_figures.main(["flow_figures.py", folder])
    output = capsys.readouterr().out
    return status, dict(line.split(" = ") for line in output.splitlines())


def checks_report(slacks, order=("slow", "fast"), opens="open nets 0 \nunrouted nets 0 \n"
                  "unconnected inputs 0 \n"):
    """6_checks.rpt from {(corner, check): {group: slack}}."""
    text = ""
    for corner in order:
        for check in ("setup", "hold"):
            text += f"corner {corner} {check}\n"
            text += "Group                                   Slack\n" + "-" * 45 + "\n"
            for group, slack in slacks[(corner, check)].items():
                text += f"{group:<36}{slack:>9.3f}\n"
            text += "\n"
    return text + opens


def slacks(slow_setup, fast_setup, slow_hold, fast_hold):
    return {
        ("slow", "setup"): {"asynchronous": 2.5, "div8": slow_setup},
        ("fast", "setup"): {"asynchronous": 2.5, "div8": fast_setup},
        ("slow", "hold"): {"asynchronous": 0.9, "div8": slow_hold},
        ("fast", "hold"): {"asynchronous": 0.9, "div8": fast_hold},
    }


# ----------------------------------------------------------------------------
# Known reports
# ----------------------------------------------------------------------------

def test_known_reports(tmp_path, capsys):
    status, figures = run(flow_run(tmp_path), capsys)
    assert status == 0
    # 3 DRC, 2 antenna nets, 1 open net and 2 unconnected inputs
    assert figures == {
        "violations": "8",
        "setup_slack_ns": "0.513",
        "hold_slack_ns": "0.132",
        "decap_cells": "3",
        "cells": "8",
    }


def test_clean_run_is_zero(tmp_path, capsys):
    route = case("route").replace("violations = 3.", "violations = 0.")
    route = route.replace("Found 2 net violations", "Found 0 net violations")
    checks = case("checks").replace("open nets 1 _244_", "open nets 0 ")
    checks = checks.replace("unconnected inputs 2 _471_/A _472_/B", "unconnected inputs 0 ")
    folder = flow_run(tmp_path, drc="", antennas="", route=route, checks=checks)
    status, figures = run(folder, capsys)
    assert status == 0
    assert figures["violations"] == "0"


def test_decap_count(tmp_path, capsys):
    layout = case("def").replace("sg13g2_decap_8", "sg13g2_fill_8")
    status, figures = run(flow_run(tmp_path, **{"def": layout}), capsys)
    assert status == 0
    assert figures["decap_cells"] == "2"
    assert figures["cells"] == "7"


# ----------------------------------------------------------------------------
# Worst slack over corners and groups
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
@pytest.mark.parametrize("values, setup, hold", [
    ((0.40, 1.90, 0.31, 0.13), "0.400", "0.130"),
    ((1.90, 0.40, 0.13, 0.31), "0.400", "0.130"),
    ((-0.25, 1.90, 0.31, -0.02), "-0.250", "-0.020"),
])
def test_worst_corner(tmp_path, capsys, order, values, setup, hold):
    folder = flow_run(tmp_path, checks=checks_report(slacks(*values), order))
    status, figures = run(folder, capsys)
    assert status == 0
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == (setup, hold)


@pytest.mark.parametrize("groups", [
    {"asynchronous": 0.072, "div8": 0.132},
    {"div8": 0.132, "asynchronous": 0.072},
])
def test_worst_group(groups):
    table = slacks(0.5, 2.0, 0.3, 0.2)
    table[("fast", "hold")] = groups
    found = flow_figures.corner_slacks(checks_report(table))
    assert found[("fast", "hold")] == pytest.approx(0.072)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key", sorted(FILES))
def test_missing_file_fails(tmp_path, capsys, key):
    status, figures = run(flow_run(tmp_path, **{key: None}), capsys)
    assert status == 1
    assert figures == {}


GARBLED = {
    "drc_junk": ("drc", lambda text: text + "routing stopped\n"),
    "drc_short": ("drc", lambda text: text.split("violation type: Short")[0]),
    "antenna_short": ("antennas", lambda text: text.split("Net: n[4]")[0]),
    "route_no_count": ("route", lambda text: text.replace("DRT-0199", "DRT-0000")),
    "slack_text": ("checks", lambda text: text.replace("0.513", "n/a")),
    "slack_no_corner": ("checks", lambda text: text.replace("corner fast hold", "corner fast")),
    "slack_no_paths": ("checks", lambda text: text.replace(
        "div8                                    2.115", "No paths found.")),
    "slack_corner_gone": ("checks", lambda text: text.replace("corner fast", "corner typical")),
    "open_count": ("checks", lambda text: text.replace("open nets 1 _244_", "open nets 2 _244_")),
    "open_line_gone": ("checks", lambda text: text.replace("unrouted nets 0 \n", "")),
    "def_count": ("def", lambda text: text.replace("COMPONENTS 10 ;", "COMPONENTS 11 ;")),
    "def_no_end": ("def", lambda text: text.replace("END COMPONENTS\n", "")),
    "derate_gone": ("sdc", lambda text: text.replace("set_timing_derate -late 1.0500\n", "")),
    "derate_wrong": ("sdc", lambda text: text.replace("-early 0.9500", "-early 0.9000")),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_input_fails(tmp_path, capsys, name):
    key, change = GARBLED[name]
    garbled = change(case(key))
    assert garbled != case(key)
    status, figures = run(flow_run(tmp_path, **{key: garbled}), capsys)
    assert status == 1
    assert figures == {}
