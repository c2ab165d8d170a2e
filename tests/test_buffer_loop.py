# ----------------------------------------------------------------------------
# test_buffer_loop.py   the buffer loop opened in an extracted netlist
# ----------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import buffer_loop  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "buffer_extracted.spice")


def case():
    return open(CASE).read()


def test_opens_the_feedback_resistor_on_o1p():
    opened = buffer_loop.open_loop(case()).splitlines()
    assert opened[0] == ".subckt caytune_buffer_open inp inn en clk vdd vss o1p fb"
    assert opened[-1] == ".ends caytune_buffer_open"
    assert "X71 net_a fb vss rppd l=13.34u w=0.5u" in opened
    # the inn side, the stage-1 devices, a net that merely starts with o1p and
    # the wiring capacitor are untouched
    assert "X72 net_b o1n vss rppd l=13.34u w=0.5u" in opened
    assert "X104 gp net_a vss rppd l=26.68u w=0.5u" in opened
    assert any(line.startswith("XF1 o1p gp vdd vdd") and "ad=3.8e-13" in line for line in opened)
    assert "XF3 o1p_dummy o1p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1" in opened
    assert "C0 o1p vss 1.2e-15" in opened
    # the other subcircuit stays out
    assert not any("caytune_inverter" in line for line in opened)


def test_resistor_terminal_in_either_place():
    text = case().replace("X71 net_a o1p vss", "X71 o1p net_a vss")
    assert "X71 fb net_a vss rppd l=13.34u w=0.5u" in buffer_loop.open_loop(text).splitlines()


@pytest.mark.parametrize("edit", [
    ("X71 net_a o1p vss rppd", "X71 net_a o1x vss rppd"),      # no resistor on o1p
    ("X104 gp net_a vss", "X104 gp o1p vss"),                   # two resistors on o1p
    (".subckt caytune_buffer ", ".subckt caytune_buffet "),     # no such subcircuit
    ("C0 o1p vss", "C0 fb vss"),                                # fb taken already
])
def test_refuses(edit):
    with pytest.raises(buffer_loop.LoopError):
        buffer_loop.open_loop(case().replace(*edit))


def test_refuses_a_missing_ends():
    text = case()
    text = text[:text.rindex(".ends")]
    with pytest.raises(buffer_loop.LoopError):
        buffer_loop.open_loop(text)


def test_figure_from_the_log():
    log = "Circuit: x\nNo. of Data Rows : 351\npm_deg = 7.437000e+01\n"
    assert buffer_loop.figure(log) == pytest.approx(74.37)


@pytest.mark.parametrize("log", [
    "buffer_loop: no loop-gain crossover, no figure\n",
    "pm_deg = 74.4\npm_deg = 76.0\n",
    "pm_deg = not-a-number\n",
])
def test_figure_refuses(log):
    with pytest.raises(buffer_loop.LoopError):
        buffer_loop.figure(log)
