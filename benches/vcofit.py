# ----------------------------------------------------------------------------
# vcofit.py   VCO model parameters from transistor runs
# ----------------------------------------------------------------------------
"""Parameters of caytune_vco_model from the model bench's transistor runs.

The tank capacitance of each run is 1 / (L (2 pi f)^2). Code 0 gives the
fixed capacitance, load and varactor against vtune, each single bit its own
step, and code 31 the part that the bits do not add up to. The amplitude
fits (2/pi) I Rp with the inductor's loss at f and a loss for each bit. The
envelope of a start-up run fits a van der Pol growth,
(A_final / A)^2 - 1 = y0 exp(-2 t / tau), by a straight line in log y.
"""

import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bandtable  # noqa: E402
import settling  # noqa: E402
import wrdata  # noqa: E402

INDUCTANCE = 4.0e-9
SERIES_R = 2 * 2.513
LEVELS = bandtable.LEVELS
MIDDLE = 2
FIT_CODES = (0, 1, 2, 4, 8, 16, 31)

# tail mirror: 24 fingers of the 100 uA reference, and 2, 4 and 8 more on
# b2, b3 and b4
TAIL_BASE = 2.4e-3
TAIL_STEP = 0.2e-3

# envelope points used for the growth fit, as shares of the final amplitude
GROWTH_LOW = 0.05
GROWTH_HIGH = 0.8


class FitError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Transistor table
# ----------------------------------------------------------------------------

def read_table(path):
    """{(code, level): (hertz, peak)} from 'band CODE LEVEL MHZ PEAK' lines,
    read by bandtable.parse with the runs that the fit and the judgement need."""
    with open(path) as handle:
        text = handle.read()
    required = [(code, level) for code in FIT_CODES for level in LEVELS]
    required += [(code, LEVELS[MIDDLE]) for code in range(32) if code not in FIT_CODES]
    peaks = {}
    try:
        table = bandtable.parse(text, peaks, required)
    except bandtable.TableError as error:
        raise FitError(f"{path}: {error}") from None
    return {key: (mhz * 1e6, peaks[key]) for key, mhz in table.items()}


def capacitance(hertz, inductance=INDUCTANCE):
    return 1.0 / (inductance * (2 * math.pi * hertz) ** 2)


def tail_current(code):
    return TAIL_BASE + TAIL_STEP * (code >> 2)


def coil_resistance(hertz):
    """Parallel loss of the inductor, its series resistance seen at f."""
    return (2 * math.pi * hertz * INDUCTANCE) ** 2 / SERIES_R


# ----------------------------------------------------------------------------
# Capacitance curves and loss
# ----------------------------------------------------------------------------

def curves(table):
    """c_zero, step_0..step_4 and interaction at each level, in F."""
    result = {"c_zero": [], "interaction": []}
    for bit in range(5):
        result[f"step_{bit}"] = []
    for level in LEVELS:
        zero = capacitance(table[(0, level)][0])
        steps = [capacitance(table[(1 << bit, level)][0]) - zero for bit in range(5)]
        full = capacitance(table[(31, level)][0])
        result["c_zero"].append(zero)
        for bit in range(5):
            result[f"step_{bit}"].append(steps[bit])
        result["interaction"].append(full - zero - sum(steps))
    zero = result["c_zero"]
    if any(later <= earlier for earlier, later in zip(zero, zero[1:])):
        raise FitError("the code-0 capacitance does not rise with vtune at every level")
    return result


def losses(table):
    """loss_zero and loss_0..loss_4, in S, by least squares over the fit runs.

    (2/pi) I / A - 1 / R_coil(f) = G_zero + sum of the set bits' G_k
    """
    rows, values = [], []
    for code in FIT_CODES:
        for level in LEVELS:
            hertz, peak = table[(code, level)]
            rows.append([1.0] + [float((code >> bit) & 1) for bit in range(5)])
            values.append(2 / math.pi * tail_current(code) / peak - 1 / coil_resistance(hertz))
    solution, *_ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(values), rcond=None)
    result = {"loss_zero": float(solution[0])}
    for bit in range(5):
        result[f"loss_{bit}"] = float(solution[1 + bit])
    return result


# ----------------------------------------------------------------------------
# Start-up envelope
# ----------------------------------------------------------------------------

def growth(times, peaks, final):
    """(tau, start) of the van der Pol envelope through (time, peak) points.

    times are from en; start is the envelope that the fit gives at en.
    """
    points = [(time, (final / peak) ** 2 - 1) for time, peak in zip(times, peaks)
              if GROWTH_LOW * final <= peak <= GROWTH_HIGH * final]
    if len(points) < 4:
        raise FitError(f"only {len(points)} envelope points between "
                       f"{GROWTH_LOW:g} and {GROWTH_HIGH:g} of the final amplitude")
    slope, intercept = numpy.polyfit([time for time, _ in points],
                                     [math.log(value) for _, value in points], 1)
    if slope >= 0:
        raise FitError("the envelope does not grow")
    tau = -2.0 / slope
    start = final / math.sqrt(1.0 + math.exp(intercept))
    return tau, start


def envelope_at(records, time):
    """Envelope at a time, between the peaks of the cycles around it."""
    for (start, _, peak), (later, _, later_peak) in zip(records, records[1:]):
        if start <= time <= later:
            share = (time - start) / (later - start)
            return math.exp(math.log(max(peak, 1e-12)) * (1 - share)
                            + math.log(max(later_peak, 1e-12)) * share)
    raise FitError("time outside the traced cycles")


def buffer_start(time, clock, records, enable, vdd, run=8, tolerance=0.25):
    """Envelope at the first clk edge of a run of edges at the tank's rate."""
    edges = [edge for edge in settling.rising_crossings(time, clock, vdd / 2) if edge > enable]
    for index in range(len(edges) - run):
        periods = [later - earlier for earlier, later in zip(edges[index:index + run],
                                                             edges[index + 1:index + run + 1])]
        tank = [period for start, period, _ in records if start >= edges[index]][:1]
        if not tank:
            break
        if all(abs(period / tank[0] - 1) <= tolerance for period in periods):
            return envelope_at(records, edges[index])
    raise FitError("clk never follows the tank")


def startup(path, vdd):
    """Figures of one start-up trace: final amplitude, settling, tau, start, buffer."""
    trace = wrdata.read(path, ("en", "tank", "clk"))
    time, enable_trace, tank = trace["time"], trace["en"], trace["tank"]
    result = settling.figures(time, enable_trace, tank, vdd)
    enable = settling.rising_crossings(time, enable_trace, vdd / 2)[0]
    records = settling.cycles(time, tank, enable)
    tau, start = growth([record[0] - enable for record in records],
                        [record[2] for record in records], result["amp_v"])
    result["tau_ns"] = tau * 1e9
    result["start_v"] = start
    result["buffer_v"] = buffer_start(time, trace["clk"], records, enable, vdd)
    return result


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def parameters(table, zero_run, full_run):
    """Every key of the model's parameter file, in its order."""
    values = {"inductance": INDUCTANCE, "series_r": SERIES_R, "levels": list(LEVELS)}
    values.update(curves(table))
    values["tail_base"] = TAIL_BASE
    values["tail_step"] = TAIL_STEP
    values.update(losses(table))
    values["tau_zero"] = zero_run["tau_ns"]
    values["tau_full"] = full_run["tau_ns"]
    values["start_amp"] = math.sqrt(zero_run["start_v"] * full_run["start_v"])
    values["buffer_amp"] = max(zero_run["buffer_v"], full_run["buffer_v"])
    return values


ORDER = ("inductance", "series_r", "levels", "c_zero", "step_0", "step_1", "step_2",
         "step_3", "step_4", "interaction", "tail_base", "tail_step", "loss_zero",
         "loss_0", "loss_1", "loss_2", "loss_3", "loss_4", "tau_zero", "tau_full",
         "start_amp", "buffer_amp")


def write_parameters(path, values, title):
    with open(path, "w") as out:
        out.write(f"# {title}\n")
        for key in ORDER:
            value = values[key]
            if isinstance(value, list):
                text = " ".join(f"{item:.9g}" for item in value)
            else:
                text = f"{value:.9g}"
            out.write(f"{key:<12} {text}\n")
        out.write("end\n")


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def worst_error_pct(model, transistors):
    """Largest |model / transistors - 1| in percent over the codes of both."""
    if set(model) != set(transistors) or not model:
        raise FitError(f"codes differ: model {sorted(model)}, transistors {sorted(transistors)}")
    return max(abs(model[code] / transistors[code] - 1) * 100 for code in model)


def kvco(table, code):
    """Transistor tuning gain at 0.6 V, MHz/V, from the runs at 0.55 and 0.65 V."""
    return (table[(code, 0.55)][0] - table[(code, 0.65)][0]) / 0.1 / 1e6
