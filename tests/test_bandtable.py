# ----------------------------------------------------------------------------
# test_bandtable.py   known answers for the band table figures
# ----------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bandtable  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def linear_text(top=2260.0, step=16.0, gain=80.0, gains=None, amps=None):
    rows = []
    for code in range(32):
        slope = (gains or {}).get(code, gain)
        amp = (amps or {}).get(code, 0.9)
        for level in bandtable.LEVELS:
            freq = top - step * code - slope * (level - 0.6)
            rows.append(f"band {code} {level} {freq:.4f} {amp}")
    return "\n".join(rows) + "\n"


def figures_of(text):
    return bandtable.figures(bandtable.parse(text))


# known answers

def test_linear_table():
    result = figures_of(linear_text())
    assert result["cover_low"] == pytest.approx(2260 - 16 * 31 - 24)
    assert result["cover_high"] == pytest.approx(2284)
    assert result["span_steps"] == pytest.approx(3.0)
    assert result["kvco_min"] == pytest.approx(80)
    assert result["kvco_max"] == pytest.approx(80)


def bent_text(below=60.0, above=20.0, splits=None):
    """Each band falls by below from 0.3 to 0.6 V and by above from 0.6 to 0.9 V."""
    rows = []
    for code in range(32):
        fraction = (splits or {}).get(code, below / (below + above))
        span = below + above
        for level in bandtable.LEVELS:
            f06 = 2260.0 - 16 * code
            if level <= 0.6:
                freq = f06 + fraction * span * (0.6 - level) / 0.3
            else:
                freq = f06 - (1 - fraction) * span * (level - 0.6) / 0.3
            rows.append(f"band {code} {level} {freq:.4f} 0.9")
    return "\n".join(rows) + "\n"


def test_split_of_a_bent_band():
    result = figures_of(bent_text())
    assert result["split_min"] == pytest.approx(0.75)
    assert result["split_max"] == pytest.approx(0.75)


def test_split_of_a_linear_band_is_half():
    result = figures_of(linear_text())
    assert result["split_min"] == pytest.approx(0.5)
    assert result["split_max"] == pytest.approx(0.5)


def test_split_reversed_bend():
    result = figures_of(bent_text(below=20.0, above=60.0))
    assert result["split_max"] == pytest.approx(0.25)


@pytest.mark.parametrize("low_code, high_code", [(3, 29), (29, 3)])
def test_split_extremes_either_order(low_code, high_code):
    result = figures_of(bent_text(below=40.0, above=40.0, splits={low_code: 0.4, high_code: 0.7}))
    assert result["split_min"] == pytest.approx(0.4)
    assert result["split_max"] == pytest.approx(0.7)


def test_gain_doubled():
    result = figures_of(linear_text(gain=160.0))
    assert result["kvco_max"] == pytest.approx(160)
    assert result["span_steps"] == pytest.approx(6.0)


def test_swapped_sign_reads_negative():
    result_text = linear_text(gain=-80.0)
    table = bandtable.parse(result_text)
    assert bandtable.kvco(table) == (pytest.approx(-80), pytest.approx(-80))
    assert bandtable.span_steps(table) == pytest.approx(-3.0)


# worst of unequal values, both orders

@pytest.mark.parametrize("low_code, high_code", [(5, 20), (20, 5)])
def test_gain_extremes_either_order(low_code, high_code):
    result = figures_of(linear_text(gains={low_code: 40.0, high_code: 120.0}))
    assert result["kvco_min"] == pytest.approx(40)
    assert result["kvco_max"] == pytest.approx(120)


@pytest.mark.parametrize("narrow", [3, 28])
def test_span_takes_narrowest_band(narrow):
    result = figures_of(linear_text(gains={narrow: 40.0}))
    assert result["span_steps"] == pytest.approx(1.5)


def test_larger_neighbouring_step():
    table = bandtable.parse(linear_text())
    table[11, 0.6] += 4.0
    assert bandtable.span_steps(table) == pytest.approx(48 / 20)


def test_coverage_stops_at_gap():
    result = figures_of(linear_text(top=2256.0, gain=10.0))
    assert result["cover_low"] == pytest.approx(1997)
    assert result["cover_high"] == pytest.approx(2003)


def test_target_outside_every_band():
    with pytest.raises(bandtable.TableError):
        figures_of(linear_text(top=2264.0, gain=10.0))


# search rule: N = 1996 has threshold 1988, and code 17 decides bit 0

def test_rule_known_pick():
    table = bandtable.parse(linear_text())
    assert bandtable.search_codes(table, 2000) == {16}
    assert bandtable.rule(table, [2000]) == (0, pytest.approx(20))


# below N = 1024 the offset is held at one count, and the threshold at 0

@pytest.mark.parametrize("n, expected", [(2000, 1992), (1032, 1027), (1024, 1019), (1023, 1019),
                                         (185, 181), (5, 1), (4, 0), (3, 0)])
def test_threshold_offset(n, expected):
    assert bandtable.threshold(n) == expected


@pytest.mark.parametrize("freq, codes", [(1992.5, {17}), (1987.5, {16}), (1988.0, {16, 17})])
def test_rule_at_the_threshold(freq, codes):
    # 4 x 498 = 1992 is above, 4 x 496 = 1984 below, and 4 x 497 = 1988
    # is kept only when the count is one high
    table = bandtable.parse(linear_text())
    table[17, 0.6] = freq
    assert bandtable.search_codes(table, 1996) == codes


def test_rule_counts_a_miss():
    # code 16 tunes 2001 to 2007 MHz, so 2000 lies 1 MHz below its band
    table = bandtable.parse(linear_text(gain=10.0))
    assert bandtable.rule(table, [2000]) == (1, pytest.approx(-1))


def test_rule_over_the_range():
    # bands 6 MHz wide every 16 MHz hold at most 7 of every 16 values of N
    misses, margin = bandtable.rule(bandtable.parse(linear_text(gain=10.0)))
    assert misses >= 201 * 9 // 16
    assert margin < 0


@pytest.mark.parametrize("low_code, high_code", [(3, 28), (28, 3)])
def test_amplitude_extremes_either_order(low_code, high_code):
    amplitudes = {}
    table = bandtable.parse(linear_text(amps={low_code: 0.45, high_code: 1.02}), amplitudes)
    result = bandtable.figures(table, amplitudes)
    assert result["amp_min"] == pytest.approx(0.45)
    assert result["amp_max"] == pytest.approx(1.02)


# missing or garbled input

def test_missing_amplitude():
    text = linear_text().replace("band 7 0.9 2124.0000 0.9", "band 7 0.9 2124.0000 0")
    with pytest.raises(bandtable.TableError):
        bandtable.parse(text)

def test_missing_row():
    text = linear_text().splitlines()
    del text[57]
    with pytest.raises(bandtable.TableError):
        bandtable.parse("\n".join(text))


def test_duplicate_row():
    text = linear_text()
    with pytest.raises(bandtable.TableError):
        bandtable.parse(text + text.splitlines()[0] + "\n")


@pytest.mark.parametrize("name", ["bands_garbled.txt", "bands_nan.txt"])
def test_garbled_case(name):
    with open(os.path.join(CASES, name)) as handle:
        with pytest.raises(bandtable.TableError):
            bandtable.parse(handle.read())


def test_main_fails_without_file(tmp_path, capsys):
    assert bandtable.main(str(tmp_path / "absent.txt")) == 1
    assert capsys.readouterr().out == ""


def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "bands.txt"
    path.write_text(linear_text())
    assert bandtable.main(str(path)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "kvco_min = 80" in lines
    assert "span_steps = 3" in lines
    assert "rule_misses = 0" in lines
    assert "amp_max = 0.9" in lines
