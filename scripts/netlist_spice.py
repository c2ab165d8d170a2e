# ----------------------------------------------------------------------------
# netlist_spice.py   Gate netlist of caytune_cal as a SPICE subcircuit
# ----------------------------------------------------------------------------
"""Writes a Yosys JSON netlist of caytune_cal as a SPICE subcircuit of the
kit's standard cells, with the ports in the order that the benches use.

    netlist_spice.py NETLIST.json STDCELL.spice OUTPUT.spice

Every cell must be a subcircuit of STDCELL.spice. A cell pin without a
connection gets a net of its own (open1, open2, ...), and a pin tied to a
constant fails.
"""

import json
import re
import sys

PORT_ORDER = (["ref", "div8", "rst_n", "en", "recal"]
              + [f"n[{bit}]" for bit in range(12)]
              + [f"code[{bit}]" for bit in range(5)]
              + ["hold", "done"])


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "").replace("]", ""))


def fail(message):
    sys.exit(f"netlist_spice.py: {message}")


def main(netlist_path, stdcell_path, spice_path):
    pin_order = {}
    with open(stdcell_path) as stdcell:
        for line in stdcell:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                pin_order[words[1]] = words[2:]

    with open(netlist_path) as netlist:
        module = json.load(netlist)["modules"]["caytune_cal"]

    # ports first, then public wires, then numbered internal nets
    net_name = {}
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            label = port if len(info["bits"]) == 1 else f"{port}[{index}]"
            net_name[bit] = spice_name(label)

    used = set(net_name.values()) | {"vdd", "vss"}
    for name, info in sorted(module["netnames"].items()):
        if info.get("hide_name", 0):
            continue
        for index, bit in enumerate(info["bits"]):
            if bit in net_name or not isinstance(bit, int):
                continue
            label = spice_name(name if len(info["bits"]) == 1 else f"{name}_{index}")
            if label in used:
                continue
            net_name[bit] = label
            used.add(label)

    def net(bit):
        if bit not in net_name:
            label = f"net{bit}"
            while label in used:
                label += "_"
            net_name[bit] = label
            used.add(label)
        return net_name[bit]

    missing = [port for port in PORT_ORDER if spice_name(port) not in set(net_name.values())]
    if missing:
        fail(f"ports missing from the netlist: {missing}")

    lines = [
        "* caytune_cal on sg13g2 standard cells",
        ".subckt caytune_cal " + " ".join(spice_name(port) for port in PORT_ORDER) + " vdd vss",
    ]
    floating = 0
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pin_order:
            fail(f"{kind} is not a cell of {stdcell_path}")
        nodes = []
        for pin in pin_order[kind]:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("vss")
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1 or not isinstance(bits[0], int):
                    fail(f"{name} pin {pin} is tied to a constant")
                nodes.append(net(bits[0]))
            else:
                floating += 1
                nodes.append(f"open{floating}")
        lines.append(f"x{index} " + " ".join(nodes) + f" {kind}")
    lines.append(".ends caytune_cal")

    with open(spice_path, "w") as spice:
        spice.write("\n".join(lines) + "\n")
    print(f"netlist_spice.py: {len(module['cells'])} cells written to {spice_path}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        fail("usage: netlist_spice.py NETLIST.json STDCELL.spice OUTPUT.spice")
    main(*sys.argv[1:4])
