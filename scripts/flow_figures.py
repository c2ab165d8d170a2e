# ----------------------------------------------------------------------------
# flow_figures.py   Figures of a caytune_cal flow run
# ----------------------------------------------------------------------------
"""Reads the reports and logs of a flow.sh run and prints its figures.

    flow_figures.py OUTDIR

Prints violations (detailed-route DRC, antenna nets, open, driverless and
unrouted nets, unconnected cell inputs), setup_slack_ns and hold_slack_ns
(worst over the slow and fast corners), decap_cells and cells, one
"name = value" line each. Exit 1 when a report is missing, a line cannot be
read or a figure is absent: a missing figure is never 0.
"""

import os
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE = os.path.join("ihp-sg13g2", "caytune_cal", "base")


class FigureError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def number(text, kind, where):
    try:
        return kind(text)
    except ValueError:
        raise FigureError(f"{where}: '{text}' is not a number") from None


# ----------------------------------------------------------------------------
# Routing and antenna violations
# ----------------------------------------------------------------------------

def entry_count(report, header, what):
    """Entries of a report in which each starts at a header line and goes on
    with indented lines."""
    count = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.startswith(header):
            count += 1
        elif not (line[0].isspace() and count):
            raise FigureError(f"{what}: unexpected line '{line.strip()}'")
    return count


def last_count(log, pattern, what):
    found = re.findall(pattern, log, re.MULTILINE)
    if not found:
        raise FigureError(f"route log: no {what}")
    return int(found[-1])


def confirmed_count(report, marker, name, log, pattern, what):
    """Entries of a report, which must equal the last count that the log gives."""
    count = entry_count(report, marker, name)
    logged = last_count(log, pattern, what)
    if count != logged:
        raise FigureError(f"{name} holds {count} entries, the route log {logged}")
    return count


def route_violations(report, log):
    """DRC violations after the last detailed route, confirmed by its log."""
    return confirmed_count(report, "violation type:", "DRC report", log,
                           r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                           "detailed-route violation count")


def antenna_violations(report, log):
    """Nets that break an antenna rule at the last check after routing."""
    return confirmed_count(report, "Net: ", "antenna report", log,
                           r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                           "antenna net count")


# ----------------------------------------------------------------------------
# Slack and connectivity of the final design
# ----------------------------------------------------------------------------

def corner_slacks(report):
    """Worst slack over path groups for each (corner, check) of 6_checks.rpt."""
    slacks = {}
    section = None
    for line in report.splitlines():
        words = line.split()
        if not words or set(line.strip()) == {"-"} or words == ["Group", "Slack"]:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[2] not in CHECKS:
                raise FigureError(f"checks report: bad section line '{line.strip()}'")
            section = (words[1], words[2])
            if section in slacks:
                raise FigureError(f"checks report: {section[0]} {section[1]} given twice")
            slacks[section] = None
        elif words[0] in ("open", "unrouted", "unconnected"):
            section = None
        elif section is not None and len(words) == 2:
            slack = number(words[1], float, f"checks report, {section[0]} {section[1]}")
            worst = slacks[section]
            slacks[section] = slack if worst is None else min(worst, slack)
        else:
            raise FigureError(f"checks report: unexpected line '{line.strip()}'")
    for corner in CORNERS:
        for check in CHECKS:
            if slacks.get((corner, check)) is None:
                raise FigureError(f"checks report: no {check} slack at the {corner} corner")
    return slacks


def worst_slack(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def open_connections(report):
    """Open, driverless and unrouted nets and unconnected inputs, summed."""
    total = 0
    for label in ("open nets", "unrouted nets", "unconnected inputs"):
        lines = [line.split() for line in report.splitlines()
                 if line.startswith(label + " ")]
        if len(lines) != 1:
            raise FigureError(f"checks report: {len(lines)} lines of {label}, not one")
        words = lines[0][len(label.split()):]
        if not words:
            raise FigureError(f"checks report: no count of {label}")
        count = number(words[0], int, f"checks report, {label}")
        if count != len(words) - 1:
            raise FigureError(f"checks report: {label} gives {count} but names {len(words) - 1}")
        total += count
    return total


# ----------------------------------------------------------------------------
# Final layout and constraints
# ----------------------------------------------------------------------------

def component_masters(layout):
    """Masters of every component in a DEF, checked against its count."""
    match = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", layout,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise FigureError("final DEF: no COMPONENTS section")
    masters = []
    for entry in match.group(2).split(";"):
        words = entry.split()
        if not words:
            continue
        if words[0] != "-" or len(words) < 3:
            raise FigureError(f"final DEF: bad component '{entry.strip()}'")
        masters.append(words[2])
    if len(masters) != int(match.group(1)):
        raise FigureError(f"final DEF: {len(masters)} components, {match.group(1)} declared")
    return masters


def decap_count(masters):
    return sum(1 for master in masters if "decap" in master.lower())


def cell_count(masters):
    return sum(1 for master in masters if "fill" not in master.lower())


def check_derate(constraints):
    """The final SDC must hold the 5% early and late derate."""
    factors = {}
    for early_late, value in re.findall(r"^set_timing_derate\s+-(early|late)\s+(\S+)\s*$",
                                        constraints, re.MULTILINE):
        factors[early_late] = number(value, float, "final SDC, derate")
    if abs(factors.get("early", 0) - 0.95) > 1e-6 or abs(factors.get("late", 0) - 1.05) > 1e-6:
        raise FigureError(f"final SDC: derate {factors}, not early 0.95 and late 1.05")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(outdir):
    reports = os.path.join(outdir, "reports", STAGE)
    logs = os.path.join(outdir, "logs", STAGE)
    results = os.path.join(outdir, "results", STAGE)

    route_log = read(os.path.join(logs, "5_2_route.log"))
    checks = read(os.path.join(reports, "6_checks.rpt"))
    masters = component_masters(read(os.path.join(results, "6_final.def")))
    check_derate(read(os.path.join(results, "6_final.sdc")))
    slacks = corner_slacks(checks)

    violations = (route_violations(read(os.path.join(reports, "5_route_drc.rpt")), route_log)
                  + antenna_violations(read(os.path.join(reports, "drt_antennas.log")),
                                       route_log)
                  + open_connections(checks))
    return [
        ("violations", str(violations)),
        ("setup_slack_ns", f"{worst_slack(slacks, 'setup'):.3f}"),
        ("hold_slack_ns", f"{worst_slack(slacks, 'hold'):.3f}"),
        ("decap_cells", str(decap_count(masters))),
        ("cells", str(cell_count(masters))),
    ]


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py OUTDIR", file=sys.stderr)
        return 1
    try:
        lines = figures(argv[1])
    except FigureError as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
