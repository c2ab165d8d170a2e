# ----------------------------------------------------------------------------
# decisions.py   search decisions judged from a whole-circuit trace
# ----------------------------------------------------------------------------
"""Judges each search decision of the calibration logic from a transient.

The trace holds time, ref, div8, the five code bits, hold, en and the tank's
differential voltage, as written by wrdata. The logic must read code 10000
and hold 1 just before en rises, or the trace is refused.

A decision is the first change of the code after a window, and a kept last
bit changes no code, so the fall of hold marks the last decision. It is right
when the rule applied to the bench's own div8 count gives the same bit, that
count agrees within one with the tank frequency, the window lasts two
reference periods within one div8 cycle, and the next trial moves the
frequency the right way. The MSB must also be kept exactly when the tank
runs above N x fref in its window, whatever the count. The later trials lie
within a count of N x fref by design, where the rule's offset decides.

div8 is judged from its first full edge once the tank runs to the end of the
trace, which must reach two div8 cycles past every code change. A runt is a
pulse that crosses vdd/2 but turns back before 0.8 vdd (rising) or 0.2 vdd
(falling). Every half-period between full edges must last 4 tank cycles
within half a cycle, counted on the tank's own phase, so a bank switch that
moves the frequency inside the half-period moves the expectation with it.
A run of bad half-periods is one glitch.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402
from bandtable import threshold as rule_threshold  # noqa: E402

COLUMNS = ("ref", "div8", "code0", "code1", "code2", "code3", "code4", "hold", "en", "tank")


TraceError = wrdata.TraceError
crossings = wrdata.crossings


def read_trace(path):
    return wrdata.read(path, COLUMNS)


def code_at(trace, when, vdd):
    index = min(range(len(trace["time"])), key=lambda i: abs(trace["time"][i] - when))
    return sum((trace[f"code{bit}"][index] > vdd / 2) << bit for bit in range(5))


def code_changes(trace, vdd):
    """Times and new values of every code change."""
    changes = []
    current = code_at(trace, trace["time"][0], vdd)
    for index, when in enumerate(trace["time"]):
        value = sum((trace[f"code{bit}"][index] > vdd / 2) << bit for bit in range(5))
        if value != current:
            changes.append((when, current, value))
            current = value
    return changes


def check_reset(trace, enable, vdd):
    code = code_at(trace, enable - 1e-9, vdd)
    index = max(i for i, when in enumerate(trace["time"]) if when <= enable - 1e-9)
    if code != 0b10000 or trace["hold"][index] < vdd / 2:
        raise TraceError(f"before en: code {code:05b}, hold {trace['hold'][index]:.2f} V,"
                         " not 10000 and 1 after reset")


def decision_events(trace, enable, vdd, merge=30e-9):
    """Code changes after en, and the fall of hold, which ends the search."""
    events = [(when, after) for when, before, after in code_changes(trace, vdd) if when > enable]
    falls = [when for when in crossings(trace["time"], trace["hold"], vdd / 2, rising=False)
             if when > enable]
    if falls:
        events = [event for event in events if event[0] <= falls[0] + merge]
        if not events or events[-1][0] < falls[0] - merge:
            events.append((falls[0], code_at(trace, falls[0] + 1e-9, vdd)))
    return events


def count_between(edges, start, end):
    return sum(1 for edge in edges if start < edge <= end)


def tank_frequency(tank_edges, start, end):
    inside = [edge for edge in tank_edges if start <= edge <= end]
    if len(inside) < 3:
        raise TraceError(f"tank not oscillating from {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


# ----------------------------------------------------------------------------
# div8 edges
# ----------------------------------------------------------------------------

DIV8_LOW = 0.2
DIV8_HIGH = 0.8
HALF_CYCLES = 4
HALF_BAND = 0.5


def tank_rising(time, tank, hysteresis=0.02):
    """Rising zero crossings of the tank, each after a dip below -hysteresis."""
    found = []
    armed = False
    for index in range(1, len(tank)):
        if tank[index] < -hysteresis:
            armed = True
        before, after = tank[index - 1], tank[index]
        if armed and before < 0 <= after:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
            armed = False
    return found


def tank_phase(tank_edges, when):
    """Tank cycles since its first rising edge, interpolated between edges."""
    low, high = 0, len(tank_edges) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if tank_edges[middle] <= when:
            low = middle
        else:
            high = middle
    return low + (when - tank_edges[low]) / (tank_edges[high] - tank_edges[low])


def div8_transitions(time, values, vdd):
    """Full-swing edges at their vdd/2 crossing, and runts, after the first sample."""
    if any(value > 1.5 * vdd or value < -0.5 * vdd for value in values):
        raise TraceError("div8 outside the supply range")
    middle, low, high = vdd / 2, DIV8_LOW * vdd, DIV8_HIGH * vdd
    state = values[0] > middle
    edges, runts = [], []
    crossing = None
    for index in range(1, len(values)):
        value = values[index]
        before = values[index - 1]
        rising = before < middle <= value
        falling = before >= middle > value
        if rising or falling:
            share = (before - middle) / (before - value)
            when = time[index - 1] + share * (time[index] - time[index - 1])
            if crossing is None and rising != state:
                crossing = when
            elif crossing is not None and rising == state:
                runts.append(crossing)
                crossing = None
        if crossing is not None and ((not state and value > high) or (state and value < low)):
            edges.append((crossing, not state))
            state = not state
            crossing = None
    return edges, runts


def check_div8(trace, enable, vdd, switches):
    """Glitch events on div8, and the spread of its half-periods in tank cycles."""
    time = trace["time"]
    edges, runts = div8_transitions(time, trace["div8"], vdd)
    tank_edges = tank_rising(time, trace["tank"])
    if len(tank_edges) < 2:
        raise TraceError("tank never runs")
    edges = [edge for edge in edges if edge[0] > max(enable, tank_edges[0])]
    runts = [runt for runt in runts if runt > enable]
    if len(edges) < 2:
        raise TraceError("div8 never runs after en")

    last = len(tank_edges) - 1
    checked = [edge for edge, _ in edges if edge <= tank_edges[-1]]
    if len(checked) < 2:
        raise TraceError("div8 never runs while the tank does")
    halves = []
    for start, end in zip(checked, checked[1:]):
        halves.append((start, tank_phase(tank_edges, end) - tank_phase(tank_edges, start)))
    tail = last - tank_phase(tank_edges, checked[-1])
    if tail > HALF_CYCLES + HALF_BAND:
        halves.append((checked[-1], tail))

    for switch in switches:
        if switch > tank_edges[-1] or tank_phase(tank_edges, switch) > last - 4 * HALF_CYCLES:
            raise TraceError(f"trace ends less than two div8 cycles after the code change"
                             f" at {switch * 1e9:.1f} ns")

    events = []
    bad_before = False
    for start, cycles in halves:
        bad = abs(cycles - HALF_CYCLES) > HALF_BAND
        if bad and not bad_before:
            events.append((start, f"half-period of {cycles:.2f} tank cycles"))
        bad_before = bad
    events += [(runt, "runt") for runt in runts]
    cycles = [cycles for _, cycles in halves]
    return sorted(events), min(cycles), max(cycles), len(halves)


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def judge(trace, n, vdd, settle=20e-9, span=60e-9):
    """One record for each decision of the search, in order."""
    ref_edges = crossings(trace["time"], trace["ref"], vdd / 2)
    div8_edges = crossings(trace["time"], trace["div8"], vdd / 2)
    tank_edges = crossings(trace["time"], trace["tank"], 0.0)
    enable = crossings(trace["time"], trace["en"], vdd / 2)
    if not enable:
        raise TraceError("en never rises")
    if len(ref_edges) < 3:
        raise TraceError("fewer than three ref edges")
    period = (ref_edges[-1] - ref_edges[0]) / (len(ref_edges) - 1)
    target = n / period
    check_reset(trace, enable[0], vdd)
    threshold = rule_threshold(n)

    decisions = []
    for when, after in decision_events(trace, enable[0], vdd):
        bit = len(decisions)
        if bit > 4:
            raise TraceError(f"code changed after the last decision at {when * 1e9:.1f} ns")
        trial = 4 - bit
        end = max((edge for edge in ref_edges if edge < when), default=None)
        if end is None:
            raise TraceError(f"decision at {when * 1e9:.1f} ns before any ref edge")
        start = max((edge for edge in ref_edges if edge <= end - 1.5 * period), default=None)
        if start is None:
            raise TraceError(f"decision at {when * 1e9:.1f} ns has no two-period window")
        if decisions:
            previous = decisions[-1]["time"]
        else:
            running = [edge for edge in div8_edges if edge > enable[0]]
            if len(running) < 4:
                raise TraceError("div8 never runs after en")
            previous = running[3]
        window_start = min((edge for edge in ref_edges if edge > previous), default=None)

        count = count_between(div8_edges, start, end)
        freq = tank_frequency(tank_edges, start, end)
        expected = freq * (end - start) / 8
        keep = 4 * count > threshold
        kept = bool(after >> trial & 1)
        agrees = bit > 0 or kept == (freq > target)
        if bit < 4:
            ahead = min(when + settle + span, trace["time"][-1])
            next_freq = tank_frequency(tank_edges, when + settle, ahead)
            moved = next_freq < freq if kept else next_freq > freq
        else:
            next_freq, moved = None, True
        div8_period = (end - start) / max(count, 1)
        length_ok = window_start is not None and abs(window_start - start) < div8_period
        decisions.append({
            "time": when, "bit": trial, "count": count, "expected": expected,
            "freq": freq, "target": target, "next_freq": next_freq, "kept": kept,
            "rule": keep,
            "window": end - start, "window_start": window_start, "start": start,
            "right": (keep == kept and agrees and abs(count - expected) <= 1 and moved
                      and length_ok and abs((end - start) - 2 * period) < div8_period),
        })
    return decisions


def report(decisions, enable_time, wanted):
    for record in decisions:
        next_text = "-" if record["next_freq"] is None else f"{record['next_freq'] / 1e6:.1f}"
        print(f"decision: bit {record['bit']} at {record['time'] * 1e9:.1f} ns count {record['count']}"
              f" tank {record['expected']:.2f} f {record['freq'] / 1e6:.1f} MHz next {next_text} MHz"
              f" target {record['target'] / 1e6:.1f} MHz"
              f" kept {int(record['kept'])} rule {int(record['rule'])} window"
              f" {record['window'] * 1e9:.1f} ns right {int(record['right'])}")
    if len(decisions) < wanted:
        print(f"decisions: {len(decisions)} of {wanted} made", file=sys.stderr)


def main(argv):
    """decisions.py TRACE N VDD first|search"""
    if len(argv) != 5 or argv[4] not in ("first", "search"):
        print("usage: decisions.py TRACE N VDD first|search", file=sys.stderr)
        return 2
    try:
        trace = read_trace(argv[1])
        n, vdd = int(argv[2]), float(argv[3])
        decisions = judge(trace, n, vdd)
        enable = crossings(trace["time"], trace["en"], vdd / 2)[0]
        switches = [when for when, _, _ in code_changes(trace, vdd) if when > enable]
        glitches, shortest, longest, halves = check_div8(trace, enable, vdd, switches)
    except (OSError, ValueError) as error:
        print(f"decisions: {error}", file=sys.stderr)
        return 1
    wanted = 1 if argv[4] == "first" else 5
    report(decisions, enable, wanted)

    for when, kind in glitches:
        nearest = min(switches, key=lambda switch: abs(switch - when), default=None)
        after = "" if nearest is None else f", {(when - nearest) * 1e9:+.2f} ns from a code change"
        print(f"div8 glitch: {kind} at {when * 1e9:.2f} ns{after}")
    print(f"div8: {halves} half-periods over {len(switches)} code changes,"
          f" {shortest:.3f} to {longest:.3f} tank cycles")
    print(f"div8_glitches = {len(glitches)}")
    if argv[4] == "first":
        if not decisions:
            print("decisions: no decision made", file=sys.stderr)
            return 1
        print(f"decision_us = {(decisions[0]['time'] - enable) * 1e6:.4g}")
        print(f"decision_right = {int(decisions[0]['right'])}")
    else:
        print(f"decisions_right = {sum(record['right'] for record in decisions[:5])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
