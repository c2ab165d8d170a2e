# ----------------------------------------------------------------------------
# buffer_loop.py   buffer self-bias loop, opened in the extraction
# ----------------------------------------------------------------------------
"""Command of the buffer_loop bench, run by signoff once for each corner.

The loop is stage 1 of caytune_buffer, inp side, with its rppd feedback from
o1p back to the gate. In a copy of the buffer's subcircuit from
$SIGNOFF_NETLIST the one rppd that touches o1p is taken off it onto a new
port fb, so the deck can inject in series and in shunt there while every
device and wiring capacitor of the extraction stays in place.
"""

import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import spicerun  # noqa: E402

CELL = "caytune_buffer"
OPENED = "caytune_buffer_open"
OUTPUT = "o1p"
BREAK = "fb"
DECK = os.path.join(HERE, "buffer_loop.sp")
FIGURE = re.compile(r"^pm_deg\s*=\s*([-+0-9.eE]+)\s*$")


class LoopError(ValueError):
    pass


def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def open_loop(netlist):
    """The buffer's subcircuit renamed OPENED, with the feedback rppd's o1p
    terminal moved to fb and o1p and fb added as ports."""
    lines = logical_lines(netlist)
    starts = [i for i, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", CELL]]
    if len(starts) != 1:
        raise LoopError(f"{len(starts)} subcircuits {CELL} in the netlist")
    start = starts[0]
    ends = [i for i in range(start + 1, len(lines)) if lines[i].lower().split()[:1] == [".ends"]]
    if not ends:
        raise LoopError(f"subcircuit {CELL} has no .ends")
    body = lines[start + 1:ends[0]]
    ports = lines[start].split()[2:]
    if OUTPUT in ports or BREAK in ports:
        raise LoopError(f"{OUTPUT} or {BREAK} is already a port of {CELL}")

    found = []
    for index, line in enumerate(body):
        words = line.split()
        if len(words) >= 5 and words[0][0] in "xX" and words[4] == "rppd" and OUTPUT in words[1:3]:
            found.append(index)
    if len(found) != 1:
        raise LoopError(f"{len(found)} rppd devices on {OUTPUT}, one expected")
    if any(BREAK in line.split() for line in body):
        raise LoopError(f"a net {BREAK} exists in {CELL} already")
    words = body[found[0]].split()
    terminal = words.index(OUTPUT, 1, 3)
    words[terminal] = BREAK
    body[found[0]] = " ".join(words)

    header = " ".join([".subckt", OPENED] + ports + [OUTPUT, BREAK])
    return "\n".join([header] + body + [f".ends {OPENED}"]) + "\n"


def figure(log_text):
    """pm_deg from the deck's log; the deck prints it only when every measure held."""
    values = [FIGURE.match(line.strip()) for line in log_text.splitlines()]
    values = [float(match.group(1)) for match in values if match]
    if len(values) != 1:
        raise LoopError(f"{len(values)} pm_deg lines in the log, one expected")
    return values[0]


def main():
    work = os.environ.get("SIGNOFF_DIR", os.getcwd())
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        opened = open_loop(open(os.environ["SIGNOFF_NETLIST"]).read())
        with open(os.path.join(work, "buffer_open.spice"), "w") as out:
            out.write(opened)
        spicerun.spiceinit(work, pdk_root)
        log = spicerun.spice(work, DECK, pdk_root)
        value = figure(open(log).read())
    except (LoopError, spicerun.BenchError, KeyError, OSError) as error:
        print(f"buffer_loop: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
