# ----------------------------------------------------------------------------
# test_sleep_bench.py   sleep bench against the VCO's own subcircuit
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def cards(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    body, inside, ports = [], False, None
    for line in cards(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside, ports = True, words[2:]
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(words)
    raise ValueError(f"no subcircuit {name}")


def top_level(text):
    """Instances and zero-volt sources outside any subcircuit."""
    instances, joins, depth = [], [], 0
    for line in cards(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif head == ".control":
            break
        elif depth == 0 and head.startswith("x"):
            instances.append(words)
        elif (depth == 0 and head.startswith("v") and len(words) == 4 and words[3] == "0"
              and "0" not in words[1:3]):
            joins.append((words[1], words[2]))
    return instances, joins


def joined(node, other, joins):
    """True when two nodes are one net through zero-volt sense sources."""
    seen, todo = {node}, [node]
    while todo:
        here = todo.pop()
        for a, b in joins:
            for there in ((b,) if a == here else (a,) if b == here else ()):
                if there not in seen:
                    seen.add(there)
                    todo.append(there)
    return other in seen


def check_vco(vco_text, deck_text):
    ports, body = subcircuit(vco_text, "caytune_vco")
    instances, joins = top_level(deck_text)
    ground = {"vss": "0"}
    placed = {words[-1]: words for words in instances}
    for words in body:
        cell = words[-1]
        if cell not in placed:
            raise AssertionError(f"{cell} is not placed in the sleep bench")
        wanted = [ground.get(node, node) for node in words[1:-1]]
        found = placed[cell][1:-1]
        if len(wanted) != len(found):
            raise AssertionError(f"{cell} has {len(found)} pins, not {len(wanted)}")
        for want, got in zip(wanted, found):
            if not joined(want, got, joins):
                raise AssertionError(f"{cell}: {got} is not {want}")


def test_sleep_bench_places_the_vco_blocks():
    check_vco((ROOT / "spice/caytune_vco.spice").read_text(),
              (ROOT / "benches/sleep.sp").read_text())


VCO = """
.subckt caytune_vco iref en vtune b0 b1 b2 b3 b4 outp outn clk div8 vdd vss
xcore  outp outn iref en vtune b0 b1 b2 b3 b4 vdd vss  caytune_core
xbuf   outp outn en clk vdd vss                        caytune_buffer
.ends caytune_vco
"""

DECK = """
vdd    vdd     0        1.2
vcore  vdd     vdd_core 0
vbuf   vdd     vdd_buf  0
xcore  outp outn iref en vtune b0 b1 b2 b3 b4 vdd_core 0  caytune_core
xbuf   outp outn en clk vdd_buf 0                         caytune_buffer
"""


def test_sense_sources_count_as_the_same_net():
    check_vco(VCO, DECK)


def test_swapped_pins_fail():
    with pytest.raises(AssertionError, match="caytune_buffer"):
        check_vco(VCO, DECK.replace("outp outn en clk vdd_buf", "outn outp en clk vdd_buf"))


def test_missing_block_fails():
    with pytest.raises(AssertionError, match="not placed"):
        check_vco(VCO, DECK.replace("caytune_buffer", "caytune_other"))


def test_supply_through_a_resistor_fails():
    with pytest.raises(AssertionError, match="vdd_buf is not vdd"):
        check_vco(VCO, DECK.replace("vbuf   vdd     vdd_buf  0", "rbuf   vdd     vdd_buf  1"))
