# ----------------------------------------------------------------------------
# test_corners.py   known answers for the corner grid's reader
# ----------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import corners  # noqa: E402

WAKE = """\
wake ss_1v08_85 temp=85: amp_v=0.4951..0.8273, amp_settle_ns=15.14..61.2, freq_settle_ns=13.36
row wake_amplitude, met on the schematic: 0.8273 V (at least 0.4, at most 1.1)
"""


def test_summary_ranges():
    figures = corners.parse_summary(WAKE, "wake", "ss_1v08_85")
    assert figures["amp_v"] == (pytest.approx(0.4951), pytest.approx(0.8273))
    assert figures["amp_settle_ns"] == (pytest.approx(15.14), pytest.approx(61.2))
    assert figures["freq_settle_ns"] == (pytest.approx(13.36), pytest.approx(13.36))


def test_summary_negative_and_exponent():
    text = "bands tt: rule_margin_mhz=-2.5, cover_high=2.281e3\n"
    figures = corners.parse_summary(text, "bands", "tt")
    assert figures["rule_margin_mhz"] == (-2.5, -2.5)
    assert figures["cover_high"] == (2281.0, 2281.0)


def test_summary_of_mismatch_samples():
    text = "startup tt mismatch: amp_v=0.7546..0.7807(sigma 0.00946), amp_settle_ns=22.51..25.15(sigma 1.09)\n"
    figures = corners.parse_summary(text, "startup", "tt")
    assert figures["amp_v"] == (pytest.approx(0.7546), pytest.approx(0.7807))
    assert figures["amp_settle_ns"] == (pytest.approx(22.51), pytest.approx(25.15))


def test_summary_two_lines_widen():
    text = "wake tt temp=-40: amp_v=0.9\nwake tt temp=85: amp_v=0.5\n"
    assert corners.parse_summary(text, "wake", "tt")["amp_v"] == (0.5, 0.9)


def test_summary_of_phases_takes_the_worst():
    text = ("first ss_1v08_m40 ref_delay=0.0: div8_glitches=0, decision_right=0\n"
            "first ss_1v08_m40 ref_delay=1n: div8_glitches=0, decision_right=1\n")
    figures = corners.parse_summary(text, "first", "ss_1v08_m40")
    assert figures["decision_right"] == (0, 1)
    assert corners.misses("first", figures, {"first.decision_right": (1, None)}) == [
        "decision_right 0 below 1"]


def test_phases_from_the_signoff_row():
    assert corners.phases() == ["0", "1n", "2n", "3n", "4n"]


def test_phases_of_a_missing_row_fail():
    with pytest.raises(corners.RunError):
        corners.phases(row="no_such_row")


def test_summary_of_another_point_is_not_read():
    with pytest.raises(corners.RunError):
        corners.parse_summary(WAKE, "wake", "ss_1v08_m40")


@pytest.mark.parametrize("text", ["", "wake ss_1v08_85: amp_v=nan?\n", "wake ss_1v08_85:\n",
                                  "wake ss_1v08_85: amp_v 0.5\n"])
def test_summary_garbled_fails(text):
    with pytest.raises(corners.RunError):
        corners.parse_summary(text, "wake", "ss_1v08_85")


BOUNDS = {"wake.amp_v": (0.4, 1.1), "wake.amp_settle_ns": (None, 100)}


@pytest.mark.parametrize("low, high, expected", [
    (0.39, 0.9, ["amp_v 0.39 below 0.4"]),
    (0.5, 1.2, ["amp_v 1.2 above 1.1"]),
    (0.5, 0.9, []),
])
def test_misses(low, high, expected):
    assert corners.misses("wake", {"amp_v": (low, high)}, BOUNDS) == expected


def test_misses_other_bench_not_judged():
    assert corners.misses("first", {"amp_v": (0.1, 0.1)}, BOUNDS) == []


def test_limits_read_from_the_signoff_rows():
    bounds = corners.limits()
    assert bounds["wake.amp_v"] == (0.4, 1.1)
    assert bounds["bands.cover_high"] == (2158, None)
    assert bounds["bands.cover_low"] == (None, 1842)
    assert "noise.pn_1mhz" not in bounds


@pytest.mark.parametrize("first, second", [((2150, None), (2158, None)), ((2158, None), (2150, None))])
def test_shared_figure_keeps_the_stricter_limit(first, second):
    assert corners.tighter(first, second) == (2158, None)


def test_shared_figure_joins_both_sides():
    assert corners.tighter((None, 1850), (0.4, 1842)) == (0.4, 1842)
    assert corners.tighter((None, None), (None, None)) == (None, None)


def test_grid_starts_at_typical():
    grid = corners.points()
    assert grid[0][:4] == ("tt", "tt", 1.2, 27)
    assert len(grid) == 13
    assert ("ss_1v08_85", "ss", 1.08, 85, "wcs") in grid
    assert ("sf_1v08_85", "sf", 1.08, 85, "wcs") in grid
    assert ("fs_1v32_m40", "fs", 1.32, -40, "bcs") in grid
