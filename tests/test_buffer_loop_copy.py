# ----------------------------------------------------------------------------
# test_buffer_loop_copy.py   buffer_loop's copy against the netlisted buffer
# ----------------------------------------------------------------------------
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "buffer_loop.sp")
CELL = os.path.join(ROOT, "build", "xschem", "caytune_buffer.spice")

# The bench breaks the loop at fb, grounds vss as 0, and hangs the cell's
# clkd load on clk; its wire capacitor is the cell's XCWD.
NODES = {"0": "vss", "fb": "o1p"}
LOAD_NODES = {"clk": "clkd"}
LOAD_DEVICES = {"xwire": "XCWD", "xmpl": "XMPL", "xmnl": "XMNL"}
BENCH_ONLY = {"vdd", "vcm", "ven", "ren", "rsp", "vinject", "iinject"}


def devices(text, subcircuit=None):
    """name -> (nodes, model, parameters) of every element line."""
    found = {}
    inside = subcircuit is None
    control = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() in (".control", ".endc"):
            control = words[0].lower() == ".control"
            continue
        if control:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subcircuit
            continue
        if words[0].lower() == ".ends":
            inside = subcircuit is None
            continue
        if not inside or words[0].startswith(".") or words[0].startswith("+"):
            continue
        if words[0].lower() in BENCH_ONLY:
            continue
        if words[0][0].lower() not in "xmcr":
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise ValueError(f"unreadable device line: {line!r}")
        found[words[0]] = (plain[:-1], plain[-1], params)
    return found


def compare(bench_text, cell_text):
    """Differences between the bench's copy and the cell, as text."""
    bench = devices(bench_text.split("\n", 1)[1])
    cell = {name.upper(): value for name, value in devices(cell_text, "caytune_buffer").items()}
    problems = []
    for name, (nodes, model, params) in bench.items():
        target = LOAD_DEVICES.get(name.lower(), name.upper())
        if target not in cell:
            problems.append(f"{name}: no {target} in the cell")
            continue
        cell_nodes, cell_model, cell_params = cell[target]
        aliases = dict(NODES, **(LOAD_NODES if name.lower() in LOAD_DEVICES else {}))
        mapped = [aliases.get(node, node) for node in nodes]
        if mapped != cell_nodes:
            problems.append(f"{name}: nodes {mapped} against {cell_nodes}")
        if model != cell_model:
            problems.append(f"{name}: model {model} against {cell_model}")
        if params != cell_params:
            problems.append(f"{name}: {params} against {cell_params}")
    copied = {LOAD_DEVICES.get(name.lower(), name.upper()) for name in bench}
    for name in cell:
        if name.endswith("P") and name not in copied:
            problems.append(f"{name}: inp-side device missing from the bench")
    return problems


def read(path):
    with open(path) as handle:
        return handle.read()


def test_bench_copy_matches_the_cell():
    assert compare(read(BENCH), read(CELL)) == []


def test_resized_device_is_found():
    cell = read(CELL).replace("XMP1P o1p gp vdd vdd sg13_lv_pmos w=12u",
                              "XMP1P o1p gp vdd vdd sg13_lv_pmos w=14u")
    assert any(problem.startswith("xmp1p:") for problem in compare(read(BENCH), cell))


def test_rewired_device_is_found():
    cell = read(CELL).replace("XMN1P o1p gp f1p vss", "XMN1P o1p gp vss vss")
    assert any(problem.startswith("xmn1p:") for problem in compare(read(BENCH), cell))


def test_device_added_to_the_cell_is_found():
    cell = read(CELL).replace(".ends", "XMX1P o1p en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n.ends")
    assert "XMX1P: inp-side device missing from the bench" in compare(read(BENCH), cell)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        read(str(tmp_path / "caytune_buffer.spice"))


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        devices("xbad\n")
