# ----------------------------------------------------------------------------
# merge_fingers.py   parallel MOS fingers of an extraction as one device
# ----------------------------------------------------------------------------
"""Joins the fingers that Magic extracts one by one into one device each.

Fingers with the same gate, bulk, model, width and length between the same
two nets become one device of that finger with m copies. Magic splits each
shared diffusion between the fingers beside it, so areas and perimeters are
summed per net and shared equally by the copies. Every other line, the
parasitic capacitors included, is kept as it is.

The kit's model divides a given area by ng before its junction terms, which
reads 13% low for two fingers at 0.6 V, so the copies are m, not ng; the
kit's mismatch scales with m as with width.

    merge_fingers.py EXTRACTED OUTPUT
"""

import re
import sys

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
NUMBER = re.compile(r"^([0-9.]+(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def merge(text):
    """The netlist with parallel fingers joined."""
    out = []
    groups = {}
    order = []
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
        if words and words[0].lower() == ".ends":
            if not inside:
                raise NetlistError(f"line {number}: .ends without .subckt")
            for key in order:
                out.append(device_line(key, groups[key], len(out)))
            order = []
            groups = {}
            inside = False
        if not (inside and words and words[0][0] in "Xx" and any(m in words for m in MODELS)):
            out.append(line)
            continue
        if len(words) < 6 or words[5] not in MODELS:
            raise NetlistError(f"line {number}: not a MOS line: {line!r}")
        drain, gate, source, bulk, model = words[1:6]
        params = {}
        for word in words[6:]:
            if "=" not in word:
                raise NetlistError(f"line {number}: stray word {word!r}")
            name, text_value = word.split("=", 1)
            params[name.lower()] = text_value
        for name in ("w", "l", "ad", "as", "pd", "ps"):
            if name not in params:
                raise NetlistError(f"line {number}: no {name}")
        if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
            raise NetlistError(f"line {number}: already a multi-finger device")
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, bulk, model, params["w"], params["l"], params.get("pre_layout"))
        if key not in groups:
            groups[key] = {"count": 0, "area": {}, "perimeter": {}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(params[area])
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(params[perimeter])
    if inside:
        raise NetlistError("no .ends")
    return "\n".join(out) + "\n"


def device_line(key, group, index):
    (drain, source), gate, bulk, model, width, length, pre_layout = key
    count = group["count"]
    share = 2.0 * count if drain == source else count
    area = {net: total / share for net, total in group["area"].items()}
    perimeter = {net: total / share for net, total in group["perimeter"].items()}
    line = (f"XF{index} {drain} {gate} {source} {bulk} {model} "
            f"w={width} l={length} ng=1 m={count} "
            f"ad={area[drain]:.6g} as={area[source]:.6g} "
            f"pd={perimeter[drain]:.6g} ps={perimeter[source]:.6g}")
    if pre_layout is not None:
        line += f" pre_layout={pre_layout}"
    return line


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = merge(handle.read())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(text)
    devices = sum(1 for line in text.splitlines() if line.startswith("XF"))
    print(f"merge_fingers: {devices} MOS devices written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
