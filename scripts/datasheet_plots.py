# ----------------------------------------------------------------------------
# datasheet_plots.py   datasheet curves from a sign-off run
# ----------------------------------------------------------------------------
"""Writes the datasheet's PNG curves from the run folders of `signoff run`.

    python3 scripts/datasheet_plots.py build/signoff/caytune

reads spec/bands/CORNER/bands.txt, spec/wake/*/wake_*.txt with their post.log,
and spec/model/tt/model.log, and writes doc/plots/*.png.
"""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import settling  # noqa: E402
import vcofit  # noqa: E402

OUTPUT = os.path.join(ROOT, "doc", "plots")
CORNERS = (("slow", "tab:blue"), ("tt", "tab:green"), ("fast", "tab:red"))
SIZE = (6.0, 3.6)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(OUTPUT, name), dpi=80)
    plot.close(figure)


def band_tables(run):
    tables = {}
    for corner, _ in CORNERS:
        tables[corner] = vcofit.read_table(os.path.join(run, "spec", "bands", corner, "bands.txt"))
    return tables


# ----------------------------------------------------------------------------
# Band table and Kvco
# ----------------------------------------------------------------------------

def bands(tables):
    figure, axes = plot.subplots(figsize=SIZE)
    for corner, colour in CORNERS:
        for code in range(32):
            points = sorted((level, hertz / 1e6) for (run_code, level), (hertz, _)
                            in tables[corner].items() if run_code == code)
            axes.plot([level for level, _ in points], [mhz for _, mhz in points],
                      color=colour, linewidth=0.7, label=corner if code == 0 else None)
    axes.axhspan(1850, 2150, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Band table, codes 0 to 31, extracted core")
    axes.legend(loc="upper right", fontsize=8)
    save(figure, "bands.png")


def kvco(tables):
    figure, axes = plot.subplots(figsize=SIZE)
    for corner, colour in CORNERS:
        axes.plot(range(32), [vcofit.kvco(tables[corner], code) for code in range(32)],
                  marker="o", markersize=3, color=colour, label=corner)
    axes.axhline(30, color="0.5", linestyle="--", linewidth=0.8)
    axes.axhline(150, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("Kvco at 0.6 V (MHz/V)")
    axes.set_title("Tuning gain against code, extracted core")
    axes.legend(fontsize=8)
    save(figure, "kvco.png")


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def wake(run):
    """The traces with the largest and the least final amplitude."""
    found = []
    for folder in sorted(glob.glob(os.path.join(run, "spec", "wake", "*"))):
        vdd = 1.2
        for corner, value in (("slow", 1.08), ("fast", 1.32)):
            if os.path.basename(folder).startswith(corner):
                vdd = value
        for path in glob.glob(os.path.join(folder, "wake_*.txt")):
            time, enable, tank = settling.read_trace(path)
            result = settling.figures(time, enable, tank, vdd)
            found.append((result["amp_v"], path, time, enable, tank, vdd))
    if not found:
        raise FileNotFoundError(f"no wake traces under {run}")
    found.sort(key=lambda item: item[0])
    figure, axes = plot.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    for axis, (amplitude, path, time, enable, tank, vdd) in zip(axes, (found[-1], found[0])):
        start = settling.rising_crossings(time, enable, vdd / 2)[0]
        axis.plot([(value - start) * 1e9 for value in time], tank, linewidth=0.4)
        code = os.path.basename(path)[5:-4]
        point = os.path.basename(os.path.dirname(path)).replace("_temp_", ", ") + " C"
        axis.set_title(f"code {code}, {point}: {amplitude:.3f} V", fontsize=9)
        axis.set_ylabel("outp - outn (V)")
    axes[1].set_xlabel("time from en (ns)")
    save(figure, "wake.png")


# ----------------------------------------------------------------------------
# Model calibration
# ----------------------------------------------------------------------------

def calibration(run):
    path = os.path.join(run, "spec", "model", "tt", "model.log")
    trace = []
    with open(path) as lines:
        for line in lines:
            words = line.split()
            if words and words[0] == "model_trace":
                trace.append([float(word) for word in words[1:]])
    if not trace:
        raise ValueError(f"{path} holds no calibration trace")
    times = [row[0] / 1000 for row in trace]
    figure, (upper, lower) = plot.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    upper.step(times, [row[4] for row in trace], where="post")
    upper.axhline(2000, color="0.5", linestyle="--", linewidth=0.8)
    upper.set_ylabel("model frequency (MHz)")
    upper.set_title("Calibration at N = 2000, 1 MHz reference, model at tt", fontsize=9)
    lower.step(times, [row[1] for row in trace], where="post", label="code")
    lower.step(times, [row[3] * 31 for row in trace], where="post", label="done (x31)")
    lower.set_xlabel("time from en (us)")
    lower.set_ylabel("code")
    lower.legend(fontsize=8)
    save(figure, "calibration.png")


def main(argv):
    if len(argv) != 2:
        print("usage: datasheet_plots.py SIGNOFF_RUN_FOLDER", file=sys.stderr)
        return 2
    run = argv[1]
    os.makedirs(OUTPUT, exist_ok=True)
    tables = band_tables(run)
    bands(tables)
    kvco(tables)
    wake(run)
    calibration(run)
    print(f"datasheet plots written to {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
