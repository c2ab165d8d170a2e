# ----------------------------------------------------------------------------
# test_current_benches.py   supply and sleep figures on known fixtures
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def control_block(deck):
    text = (ROOT / deck).read_text()
    start = text.index(".control")
    return text[start:text.index(".endc", start) + len(".endc")]


def run(deck, fixture, tmp_path):
    """The deck's own measurement lines on a fixture in place of the circuit."""
    path = tmp_path / "fixture.sp"
    path.write_text("fixture\n" + fixture + "\n" + control_block(deck) + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s+=\s+(\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stdout


# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------

def supply_fixture(frequency_mhz, amplitude=0.4):
    return f"""
vdd     vdd     0       1.2
rchip   vdd     0       240
vbias   vbias   0       1.2
rbias   vbias   0       1200
vset    set_s   0       0.6
rset    set_s   0       1k
voutp   outp    0       sin(0.9 {amplitude} {frequency_mhz}meg)
voutn   outn    0       sin(0.9 {amplitude} {frequency_mhz}meg 0 0 180)
"""


def test_supply_reads_current_and_frequency(tmp_path):
    status, figures, _ = run("benches/supply.sp", supply_fixture(2200), tmp_path)
    assert status == 0
    assert figures["idd_ma"] == pytest.approx(6.0, rel=1e-3)
    assert figures["cover_high_mhz"] == pytest.approx(2200, rel=2e-3)


def test_supply_reads_a_lower_band(tmp_path):
    status, figures, _ = run("benches/supply.sp", supply_fixture(1800), tmp_path)
    assert status == 0
    assert figures["cover_high_mhz"] == pytest.approx(1800, rel=2e-3)


def test_supply_fails_without_oscillation(tmp_path):
    status, figures, output = run("benches/supply.sp", supply_fixture(2200, amplitude=0.01),
                                  tmp_path)
    assert status != 0
    assert "idd_ma" not in figures
    assert "not running" in output or "measure failed" in output


def test_supply_fails_without_a_supply_source(tmp_path):
    fixture = supply_fixture(2200).replace("vbias   vbias   0       1.2", "rshort  vbias   0       1")
    status, figures, _ = run("benches/supply.sp", fixture, tmp_path)
    assert status != 0
    assert "idd_ma" not in figures


# ----------------------------------------------------------------------------
# Sleep
# ----------------------------------------------------------------------------

# Each block draws a different known current through its sense source.
SLEEP_FIXTURE = """
vdd       vdd        0             1.32
vlogic    vdd        vdd_logic     0
vdrivers  vdd        vdd_drivers   0
vcore     vdd        vdd_core      0
vtap      vdd        vdd_tap       0
vbuffer   vdd        vdd_buffer    0
vdivider  vdd        vdd_divider   0
rlogic    vdd_logic    0  660k
rdrivers  vdd_drivers  0  44meg
rcore     vdd_core     0  4.4meg
rtap      vdd_tap      0  880k
rbuffer   vdd_buffer   0  4.125meg
rdivider  vdd_divider  0  22meg
rfixture  vdd          0  26.4meg
rwell     vdd_core   vtune_core  132meg
vvtune    vtune_core vtune 0
vtune     vtune      0  0
vmirror   iref_m     0  1.32
viref     iref_m     iref 0
riref     iref       0  13.2meg
vmid      vmid_r     0  0.6
vvmid     vmid_r     vmid 0
rvmid     vmid       0  6meg
vclk      clk        0  CLOCK
vdiv      div8       0  0
"""


def sleep_fixture(clock="0"):
    return SLEEP_FIXTURE.replace("CLOCK", clock)


def test_sleep_splits_the_current_by_block(tmp_path):
    status, figures, _ = run("benches/sleep.sp", sleep_fixture(), tmp_path)
    assert status == 0
    expected = {
        "idd_ua": 4.47, "logic_ua": 2.0, "drivers_ua": 0.03, "tail_ua": 1.6,
        "bank_ua": 0.3, "varactor_ua": 0.01, "vmid_ua": 0.1, "buffer_ua": 0.32,
        "prescaler_ua": 0.06, "fixtures_ua": 0.05,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-3, abs=1e-6), name


def test_sleep_counts_vmid_current_either_way(tmp_path):
    # 0.6 uA from vdd leaves through vmid: counted in vdd and again as vmid's magnitude
    fixture = sleep_fixture().replace("rvmid     vmid       0  6meg", "rvmid     vdd        vmid 1.2meg")
    status, figures, _ = run("benches/sleep.sp", fixture, tmp_path)
    assert status == 0
    assert figures["vmid_ua"] == pytest.approx(0.6, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(4.37 + 0.6 + 0.6, rel=1e-3)
    assert figures["fixtures_ua"] == pytest.approx(0.65, rel=1e-3)


def test_sleep_fails_when_clk_runs(tmp_path):
    status, figures, output = run("benches/sleep.sp", sleep_fixture("pulse(0 1.32 1n 0.1n 0.1n 1n 2n)"),
                                  tmp_path)
    assert status != 0
    assert "clk is not held low" in output
    assert "idd_ua" not in figures


def test_sleep_fails_without_a_sense_source(tmp_path):
    fixture = sleep_fixture().replace("vtap      vdd        vdd_tap       0",
                                      "rtapsense vdd        vdd_tap       1")
    status, figures, output = run("benches/sleep.sp", fixture, tmp_path)
    assert status != 0
    assert "idd_ua" not in figures


def test_sleep_fails_without_the_vmid_sense_source(tmp_path):
    fixture = sleep_fixture().replace("vvmid     vmid_r     vmid 0", "rvmidsense vmid_r    vmid 1")
    status, figures, _ = run("benches/sleep.sp", fixture, tmp_path)
    assert status != 0
    assert "idd_ua" not in figures
