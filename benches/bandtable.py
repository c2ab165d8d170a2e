# ----------------------------------------------------------------------------
# bandtable.py   band table figures from the bands bench
# ----------------------------------------------------------------------------
"""Coverage, span, tuning gain, search rule and amplitude of a VCO band table.

A table row is 'band CODE VTUNE FREQ_MHZ AMP_V'. Every code from 0 to 31 must
appear once at each tuning level, and anything else fails.
"""

import math
import sys

CODES = range(32)
LEVELS = (0.3, 0.55, 0.6, 0.65, 0.9)
TARGET_MHZ = 2000.0
N_RANGE = range(1900, 2101)
REF_MHZ = 1.0


class TableError(ValueError):
    pass


def parse(text, amplitudes=None, required=None):
    """{(code, level): MHz} of a table; required lists the (code, level)
    entries that must appear, every code at every level unless given."""
    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if fields[0] != "band" or len(fields) != 5:
            raise TableError(f"line {number}: not a band row: {line!r}")
        try:
            code = int(fields[1])
            level = float(fields[2])
            freq = float(fields[3])
            amp = float(fields[4])
        except ValueError:
            raise TableError(f"line {number}: unreadable value: {line!r}") from None
        level = min(LEVELS, key=lambda known: abs(known - level))
        if code not in CODES or abs(level - float(fields[2])) > 1e-6:
            raise TableError(f"line {number}: code or level out of the table: {line!r}")
        if not math.isfinite(freq) or freq <= 0:
            raise TableError(f"line {number}: no frequency: {line!r}")
        if not math.isfinite(amp) or amp <= 0:
            raise TableError(f"line {number}: no amplitude: {line!r}")
        if (code, level) in table:
            raise TableError(f"line {number}: code {code} at {level} V twice")
        table[code, level] = freq
        if amplitudes is not None:
            amplitudes[code, level] = amp
    if required is None:
        required = [(code, level) for code in CODES for level in LEVELS]
    missing = [(code, level) for code, level in required if (code, level) not in table]
    if missing:
        raise TableError(f"{len(missing)} entries missing, first code {missing[0][0]} at {missing[0][1]} V")
    return table


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def coverage(table, target=TARGET_MHZ):
    """Ends of the covered range, 0.3 to 0.9 V, that holds the target."""
    bands = sorted((min(table[c, 0.3], table[c, 0.9]), max(table[c, 0.3], table[c, 0.9]))
                   for c in CODES)
    low = high = None
    for band_low, band_high in bands:
        if high is not None and band_low <= high:
            high = max(high, band_high)
            continue
        if low is not None and low <= target <= high:
            break
        low, high = band_low, band_high
    if low is None or not low <= target <= high:
        raise TableError(f"{target} MHz lies in no band")
    return low, high


def span_steps(table):
    """Least band span, 0.3 to 0.9 V, in its larger neighbouring step at 0.6 V."""
    worst = math.inf
    for code in CODES:
        steps = [abs(table[code, 0.6] - table[other, 0.6])
                 for other in (code - 1, code + 1) if other in CODES]
        span = table[code, 0.3] - table[code, 0.9]
        worst = min(worst, span / max(steps))
    return worst


def split(table):
    """Least and largest fraction of a band's 0.3 to 0.9 V tuning below 0.6 V."""
    fractions = [(table[code, 0.3] - table[code, 0.6]) / (table[code, 0.3] - table[code, 0.9])
                 for code in CODES]
    return min(fractions), max(fractions)


def kvco(table):
    """Tuning gain at 0.6 V, positive when frequency falls as vtune rises."""
    gains = [(table[code, 0.55] - table[code, 0.65]) / 0.1 for code in CODES]
    return min(gains), max(gains)


# ----------------------------------------------------------------------------
# Search rule on the table
# ----------------------------------------------------------------------------

def threshold(n):
    """The logic keeps a bit while 4 x count exceeds this. The offset is at
    least one count, 4, and the threshold no less than 0."""
    return max(n - max(n // 256 + n // 1024, 4), 0)


def search_codes(table, n, ref_mhz=REF_MHZ):
    """Every code the search can end on when each count may be one high."""
    codes = {16}
    for position in range(4, -1, -1):
        following = set()
        for trial in codes:
            count = math.floor(table[trial, 0.6] * 2 / ref_mhz / 8)
            for taken in (count, count + 1):
                code = trial if 4 * taken > threshold(n) else trial & ~(1 << position)
                if position:
                    code |= 1 << (position - 1)
                following.add(code)
        codes = following
    return codes


def rule(table, n_range=N_RANGE):
    """Values of N that land outside their band, and the least margin in MHz."""
    misses = 0
    margin = math.inf
    for n in n_range:
        missed = False
        for code in search_codes(table, n):
            low = min(table[code, 0.3], table[code, 0.9])
            high = max(table[code, 0.3], table[code, 0.9])
            missed |= not low <= n <= high
            margin = min(margin, n - low, high - n)
        misses += missed
    return misses, margin


def figures(table, amplitudes=None):
    low, high = coverage(table)
    gain_min, gain_max = kvco(table)
    split_min, split_max = split(table)
    misses, margin = rule(table)
    results = {"cover_low": low, "cover_high": high, "span_steps": span_steps(table),
               "kvco_min": gain_min, "kvco_max": gain_max,
               "split_min": split_min, "split_max": split_max,
               "rule_misses": misses, "rule_margin_mhz": margin}
    if amplitudes is not None:
        results["amp_min"] = min(amplitudes.values())
        results["amp_max"] = max(amplitudes.values())
    return results


def main(path):
    amplitudes = {}
    try:
        with open(path) as handle:
            table = parse(handle.read(), amplitudes)
        results = figures(table, amplitudes)
    except (OSError, TableError) as error:
        print(f"bands: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0
