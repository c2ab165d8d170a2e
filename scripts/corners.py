# ----------------------------------------------------------------------------
# corners.py   bands, wake, first and varactor bias over the grid
# ----------------------------------------------------------------------------
"""Runs the grid of make corners and writes doc/corners.rst.

Every bench runs through `signoff sim` on the grid configuration, one run a
core. A run that fails or prints no figure is recorded as failed, and a
figure outside a limit of the sign-off rows is recorded as a miss.
"""

import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/corners/caytune_corners.toml"
LIMITS = ("signoff/caytune.limits.toml", "signoff/caytune.toml")
OUTPUT = "doc/corners.rst"

BENCHES = ("bands", "wake", "first", "varactor_bias")

FIGURE = re.compile(r"([A-Za-z_]\w*)=(-?[0-9.eE+-]+?)(?:\.\.(-?[0-9.eE+-]+))?"
                    r"(?:\(sigma [0-9.eE+-]+\))?$")


class RunError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

def parse_summary(text, bench, point):
    """Least and greatest of each figure from a `signoff sim` summary line."""
    prefix = f"{bench} {point}"
    lines = [line for line in text.splitlines()
             if line.startswith(prefix + ":") or line.startswith(prefix + " ")]
    lines = [line for line in lines if ":" in line]
    if not lines:
        raise RunError(f"no summary line for {bench} at {point}")
    figures = {}
    for line in lines:
        body = line.split(":", 1)[1].strip()
        if not body:
            raise RunError(f"empty summary line: {line!r}")
        for item in body.split(", "):
            match = FIGURE.match(item.strip())
            if not match:
                raise RunError(f"unreadable figure {item!r} in {line!r}")
            name, low, high = match.group(1), float(match.group(2)), match.group(3)
            high = float(high) if high is not None else low
            old = figures.get(name, (low, high))
            figures[name] = (min(old[0], low), max(old[1], high))
    return figures


def points(config=CONFIG, limits_path=LIMITS[0]):
    """(name, process, vdd, temperature, passives): typical, then the grid."""
    found = []
    for path in (limits_path, config):
        with open(os.path.join(ROOT, path), "rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                if path == config or corner["name"] == "tt":
                    found.append((corner["name"], corner["process"], corner["vdd"],
                                  corner["temp"], corner.get("cap", "typical")))
    if not found or found[0][0] != "tt":
        raise RunError("no typical corner")
    return found


def phases(path=LIMITS[1], row="first_decision_phases"):
    """ref_delay values of the sign-off row that steps the reference's phase."""
    with open(os.path.join(ROOT, path), "rb") as handle:
        for spec in tomllib.load(handle).get("spec", []):
            if spec["name"] == row:
                values = spec.get("at", {}).get("ref_delay")
                if values:
                    return [str(value) for value in values]
    raise RunError(f"no ref_delay values in row {row} of {path}")


def tighter(old, new):
    """The stricter of two (min, max) bounds on one figure."""
    least = [value for value in (old[0], new[0]) if value is not None]
    most = [value for value in (old[1], new[1]) if value is not None]
    return (max(least) if least else None, min(most) if most else None)


def limits(paths=LIMITS):
    """(min, max) of every figure that a row holds, from the sign-off files;
    where rows share a figure, the stricter limit on each side."""
    found = {}
    for path in paths:
        with open(os.path.join(ROOT, path), "rb") as handle:
            config = tomllib.load(handle)
        for row in config.get("spec", []):
            if row.get("stretch"):
                continue
            bound = (row.get("min"), row.get("max"))
            found[row["figure"]] = tighter(found.get(row["figure"], (None, None)), bound)
    return found


def misses(bench, figures, bounds):
    """Figures outside their row's limits, as text."""
    found = []
    for name, (low, high) in sorted(figures.items()):
        least, most = bounds.get(f"{bench}.{name}", (None, None))
        if least is not None and low < least:
            found.append(f"{name} {low:.4g} below {least:g}")
        if most is not None and high > most:
            found.append(f"{name} {high:.4g} above {most:g}")
    return found


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def run(bench, point, temperature, reuse=False):
    out = f"build/corners/{bench}_{point}"
    if reuse:
        with open(os.path.join(ROOT, out + ".log")) as handle:
            return parse_summary(handle.read(), bench, point), 0
    command = ["signoff", "sim", CONFIG, bench, "--corner", point, "-j", "1", "--out", out]
    if bench == "wake":
        command += ["--at", f"temp={temperature}"]
    if bench == "first":
        command += ["--at", "ref_delay=" + ",".join(phases())]
    if bench == "startup":
        command += ["--samples", "10"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(ROOT, out + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    # signoff sim also exits non-zero when a row is missed, so a run that
    # printed its figures is judged by them
    try:
        return parse_summary(result.stdout, bench, point), result.returncode
    except RunError:
        if result.returncode == 0:
            raise
        tail = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
        raise RunError(f"signoff sim exit {result.returncode}: {tail[0]}") from None


def record(jobs, reuse=False):
    bounds = limits()
    grid = points()
    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        for bench in BENCHES:
            for point in grid:
                futures[pool.submit(run, bench, point[0], point[3], reuse)] = (bench, point)
        futures[pool.submit(run, "startup", "tt", 27, reuse)] = ("startup", grid[0])
        for future in concurrent.futures.as_completed(futures):
            bench, point = futures[future]
            try:
                figures, code = future.result()
                missed = misses(bench, figures, bounds)
                if not missed and code != 0:
                    missed = [f"signoff sim exit {code} with every figure within its limits"]
                status = "; ".join(missed) if missed else "met"
            except (RunError, OSError) as error:
                figures, status = {}, f"failed: {error}"
            rows.append((bench, point, figures, status))
            print(f"{bench} {point[0]}: {status}", flush=True)
    order = {name: index for index, name in enumerate(BENCHES + ("startup",))}
    rows.sort(key=lambda row: (order[row[0]], grid.index(row[1])))
    return rows


def write(rows, path):
    lines = [
        ".. Generated by scripts/corners.py (make corners). Do not edit.",
        "",
        "Corner grid",
        "===========",
        "",
        "The table below holds every figure of the bands, wake, first and",
        "varactor_bias benches over the corner grid, and the start-up mismatch run",
        "at typical. Each run is `signoff sim` of that bench at that point, with the",
        "core, buffer and prescaler as their extractions and the bank drivers as",
        "kit schematics, and a figure given as a range is the least and greatest",
        "over the codes, samples or phases of the run. The first bench runs once",
        "for each ref_delay of the row first_decision_phases, which moves the",
        "reference's edges later by up to one div8 period. The status names every",
        "figure outside its sign-off limit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Point (process, supply, temperature, passives)",
        "     - Figures",
        "     - Status",
    ]
    for bench, (name, process, vdd, temperature, passives), figures, status in rows:
        text = ", ".join(f"{key} {low:.4g}" if low == high else f"{key} {low:.4g} to {high:.4g}"
                         for key, (low, high) in sorted(figures.items())) or "none"
        lines += [f"   * - {bench}",
                  f"     - {name} ({process}, {vdd} V, {temperature} C, {passives})",
                  f"     - {text}",
                  f"     - {status}"]
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def options(argv):
    """(jobs, reuse) from [JOBS] [--reuse]."""
    numbers = [word for word in argv[1:] if word != "--reuse"]
    return (int(numbers[0]) if numbers else 4), "--reuse" in argv


def main(argv):
    """corners.py [JOBS] [--reuse]: --reuse reads the logs of the last grid run."""
    rows = record(*options(argv))
    write(rows, OUTPUT)
    failed = sum(1 for row in rows if row[3] != "met")
    print(f"corners: {len(rows)} runs, {failed} not met, written to {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
