# ----------------------------------------------------------------------------
# test_decisions.py   known answers for the search decision judge
# ----------------------------------------------------------------------------
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import decisions  # noqa: E402

VDD = 1.2
STEP = 20e-12


def synthetic(segments, end=620e-9, enable=105e-9, reset_code=16, hold=1,
              tank_scale=1.0, stop=None, hold_fall=None):
    """Trace with the tank at freq inside each (start, code, freq) segment."""
    rows = []
    phase = 0.0
    time = 0.0
    while time <= end:
        start, code, freq = [seg for seg in segments if seg[0] <= time][-1]
        if time < enable:
            code = reset_code
        running = time >= enable + 40e-9 and (stop is None or time < stop)
        if running:
            phase += 2 * math.pi * freq * STEP
        ref = VDD if (time % 100e-9) < 50e-9 else 0.0
        div8 = VDD if running and math.sin(phase / 8) > 0 else 0.0
        tank = 0.5 * math.sin(phase * tank_scale) if running else 0.0
        bits = [VDD * (code >> bit & 1) for bit in range(5)]
        holding = hold and (hold_fall is None or time < hold_fall)
        values = [ref, div8] + bits + [VDD * holding, VDD if time >= enable else 0.0, tank]
        rows.append(" ".join(f"{time:.6e} {value:.6e}" for value in values))
        time += STEP
    return "\n".join(rows) + "\n"


def run(tmp_path, text, mode="first", n=185):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    return decisions.main(["decisions.py", str(path), str(n), str(VDD), mode])


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


# one window: 200 to 400 ns, 1.92 GHz gives a count of 48 and 4 x 48 > 181

KEPT = [(0, 16, 1.92e9), (415e-9, 24, 1.86e9)]


def test_kept_bit_is_right(tmp_path, capsys):
    assert run(tmp_path, synthetic(KEPT)) == 0
    result = figures(capsys)
    assert result["decision_us"] == pytest.approx(0.31, abs=0.001)
    assert result["decision_right"] == 1


def test_dropped_bit_against_rule(tmp_path, capsys):
    assert run(tmp_path, synthetic([(0, 16, 1.92e9), (415e-9, 8, 2.05e9)])) == 0
    assert figures(capsys)["decision_right"] == 0


def test_dropped_bit_below_target(tmp_path, capsys):
    assert run(tmp_path, synthetic([(0, 16, 1.80e9), (415e-9, 8, 2.00e9)])) == 0
    assert figures(capsys)["decision_right"] == 1


def test_trial_moving_wrong_way(tmp_path, capsys):
    assert run(tmp_path, synthetic([(0, 16, 1.92e9), (415e-9, 24, 2.10e9)])) == 0
    assert figures(capsys)["decision_right"] == 0


def test_tank_twice_the_count(tmp_path, capsys):
    assert run(tmp_path, synthetic(KEPT, tank_scale=2.0)) == 0
    assert figures(capsys)["decision_right"] == 0


def test_short_first_window(tmp_path, capsys):
    assert run(tmp_path, synthetic([(0, 16, 1.92e9), (315e-9, 24, 1.86e9)])) == 0
    assert figures(capsys)["decision_right"] == 0


def test_threshold_at_large_n(tmp_path, capsys):
    # count 48: 192 > 2000 - 8 fails, so a kept bit is wrong at N = 2000
    assert run(tmp_path, synthetic(KEPT), n=2000) == 0
    assert figures(capsys)["decision_right"] == 0


# The offset is one count at N = 185 (threshold 181), so a count of 46 keeps
# the MSB. At 1.86 GHz from en at 107 ns the window counts 46, one low.

def test_count_one_low_keeps_msb(tmp_path, capsys):
    text = synthetic([(0, 16, 1.86e9), (415e-9, 24, 1.79e9)], enable=107e-9)
    assert run(tmp_path, text) == 0
    assert figures(capsys)["decision_right"] == 1


def test_msb_dropped_above_target(tmp_path, capsys):
    text = synthetic([(0, 16, 1.86e9), (415e-9, 8, 1.99e9)], enable=107e-9)
    assert run(tmp_path, text) == 0
    assert figures(capsys)["decision_right"] == 0


# 1.845 GHz counts 46 and the rule keeps the MSB, but the tank runs below
# 1.85 GHz, so the decision disagrees with the frequency

def test_msb_kept_below_target(tmp_path, capsys):
    assert run(tmp_path, synthetic([(0, 16, 1.845e9), (415e-9, 24, 1.775e9)])) == 0
    assert figures(capsys)["decision_right"] == 0


# five windows: keep, drop, keep, drop, keep ends at code 10101; a count of
# 46 or more keeps a bit

SEARCH = [(0, 16, 1.92e9), (415e-9, 24, 1.80e9), (715e-9, 20, 1.88e9),
          (1015e-9, 22, 1.79e9), (1315e-9, 21, 1.90e9)]


def test_search_counts_right_decisions(tmp_path, capsys):
    text = synthetic(SEARCH, end=1.75e-6, hold_fall=1620e-9)
    assert run(tmp_path, text, mode="search") == 0
    assert figures(capsys)["decisions_right"] == 5


def test_search_with_a_wrong_move(tmp_path, capsys):
    # 1.78 GHz after a dropped bit is a wrong move, and its count of 44 then
    # disagrees with the kept bit that follows
    segments = SEARCH[:2] + [(715e-9, 20, 1.78e9)] + SEARCH[3:]
    text = synthetic(segments, end=1.75e-6, hold_fall=1620e-9)
    assert run(tmp_path, text, mode="search") == 0
    assert figures(capsys)["decisions_right"] == 3


def test_search_without_end(tmp_path, capsys):
    assert run(tmp_path, synthetic(SEARCH, end=1.75e-6), mode="search") == 0
    assert figures(capsys)["decisions_right"] == 4


# div8 through the bank switch at 415 ns

def div8_edit(text, change, after=415e-9):
    """Trace with div8 changed by change(values, rise, fall) near a code change."""
    rows = [line.split() for line in text.splitlines()]
    values = [float(row[3]) for row in rows]
    times = [float(row[0]) for row in rows]
    start = next(i for i, when in enumerate(times) if when > after)
    rise = next(i for i in range(start, len(values)) if values[i - 1] < VDD / 2 <= values[i])
    fall = next(i for i in range(rise, len(values)) if values[i - 1] >= VDD / 2 > values[i])
    change(values, rise, fall)
    for row, value in zip(rows, values):
        row[3] = f"{value:.6e}"
    return "\n".join(" ".join(row) for row in rows) + "\n"


def glitches(tmp_path, capsys, text):
    assert run(tmp_path, text) == 0
    return figures(capsys)["div8_glitches"]


def test_div8_clean(tmp_path, capsys):
    assert glitches(tmp_path, capsys, synthetic(KEPT)) == 0


def test_div8_clean_through_search(tmp_path, capsys):
    text = synthetic(SEARCH, end=1.75e-6, hold_fall=1620e-9)
    assert run(tmp_path, text, mode="search") == 0
    assert figures(capsys)["div8_glitches"] == 0


def test_div8_runt_after_switch(tmp_path, capsys):
    # 100 ps to 0.6 vdd inside a low half, under the 0.8 vdd of a full edge
    def runt(values, rise, fall):
        values[fall + 5:fall + 10] = [0.6 * VDD] * 5
    assert glitches(tmp_path, capsys, div8_edit(synthetic(KEPT), runt)) == 1


def test_div8_narrow_full_pulse(tmp_path, capsys):
    def pulse(values, rise, fall):
        values[fall + 5:fall + 10] = [VDD] * 5
    assert glitches(tmp_path, capsys, div8_edit(synthetic(KEPT), pulse)) == 1


def test_div8_missing_pulse(tmp_path, capsys):
    def missing(values, rise, fall):
        values[rise:fall] = [0.0] * (fall - rise)
    assert glitches(tmp_path, capsys, div8_edit(synthetic(KEPT), missing)) == 1


def test_div8_one_cycle_slip(tmp_path, capsys):
    # one tank cycle at 1.86 GHz is 27 samples: a 5-cycle high half then a
    # 3-cycle low half is one event
    def slip(values, rise, fall):
        values[fall:fall + 27] = [VDD] * 27
    assert glitches(tmp_path, capsys, div8_edit(synthetic(KEPT), slip)) == 1


def test_div8_small_delay_step_is_clean(tmp_path, capsys):
    # a 60 ps later fall, a tenth of a tank cycle, is within the band
    def late(values, rise, fall):
        values[fall:fall + 3] = [VDD] * 3
    assert glitches(tmp_path, capsys, div8_edit(synthetic(KEPT), late)) == 0


def test_div8_stops(tmp_path, capsys):
    def stop(values, rise, fall):
        values[fall:] = [0.0] * (len(values) - fall)
    assert glitches(tmp_path, capsys, div8_edit(synthetic(KEPT), stop)) == 1


def test_div8_cut_at_last_switch(tmp_path, capsys):
    # bit 0 dropped at 1620 ns: 12 ns of trace after it pass, 3 ns refuse
    segments = SEARCH[:4] + [(1315e-9, 21, 1.90e9), (1620e-9, 20, 1.95e9)]
    assert run(tmp_path, synthetic(segments, end=1.632e-6), mode="search") == 0
    assert figures(capsys)["div8_glitches"] == 0
    assert run(tmp_path, synthetic(segments, end=1.623e-6), mode="search") == 1


def test_div8_never_runs(tmp_path):
    def flat(values, rise, fall):
        values[:] = [0.0] * len(values)
    assert run(tmp_path, div8_edit(synthetic(KEPT), flat)) == 1


def test_div8_garbled(tmp_path):
    def garbled(values, rise, fall):
        values[rise:fall] = [40.0] * (fall - rise)
    assert run(tmp_path, div8_edit(synthetic(KEPT), garbled)) == 1


# refused traces

def test_reset_not_seen(tmp_path):
    assert run(tmp_path, synthetic(KEPT, reset_code=0)) == 1


def test_hold_low_before_enable(tmp_path):
    assert run(tmp_path, synthetic(KEPT, hold=0)) == 1


def test_no_decision(tmp_path):
    assert run(tmp_path, synthetic([(0, 16, 1.92e9)])) == 1


def test_missing_trace(tmp_path):
    assert decisions.main(["decisions.py", str(tmp_path / "none.txt"), "185", "1.2", "first"]) == 1


def test_garbled_trace(tmp_path):
    text = synthetic(KEPT).splitlines()
    text[500] = text[500].replace("e", "x", 1)
    assert run(tmp_path, "\n".join(text)) == 1


def test_short_row(tmp_path):
    text = synthetic(KEPT).splitlines()
    text[500] = " ".join(text[500].split()[:-2])
    assert run(tmp_path, "\n".join(text)) == 1


def test_repeated_time_point_accepted(tmp_path, capsys):
    text = synthetic(KEPT).splitlines()
    text.insert(500, text[500])
    assert run(tmp_path, "\n".join(text)) == 0
    assert figures(capsys)["decision_right"] == 1


def test_time_running_backwards(tmp_path):
    text = synthetic(KEPT).splitlines()
    text[500], text[501] = text[501], text[500]
    assert run(tmp_path, "\n".join(text)) == 1
