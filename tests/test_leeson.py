# ----------------------------------------------------------------------------
# test_leeson.py   known answers for the phase-noise estimate
# ----------------------------------------------------------------------------
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import leeson  # noqa: E402

KT4 = 4 * leeson.BOLTZMANN * 300.15


def rows(freq=2e9, peak=0.7, tank=10e-12, resistance=4000.0, gain=125e6,
         generator=5.5e-9, vmid=1.3e-9, resistor=8.4e-9):
    bias = math.hypot(generator, vmid)
    return {"tank": [freq, peak], "kvco": [gain],
            "rppd": [math.sqrt(KT4 * resistance), math.sqrt(KT4 / resistance)],
            "core": [tank, freq], "bias": [bias, vmid],
            "gate": [math.hypot(bias, resistor)]}


TEXT = """tank 2e9 0.7
kvco 1.25e8
rppd 8e-9 2e-12
core 1e-11 2e9
bias 5.65e-9 1.3e-9
gate 1.02e-8
"""


def test_passive_tank_matches_leeson():
    # i^2 = 4kT / Rp reduces to kT / (Rp C^2 dw^2 A^2), Leeson with F = 1
    rp, freq, peak = 500.0, 2e9, 0.7
    capacitance = 1 / ((2 * math.pi * freq) ** 2 * 4e-9)
    expected = 10 * math.log10(KT4 / 4 / (rp * capacitance ** 2 * (2 * math.pi * 1e6) ** 2 * peak ** 2))
    result = leeson.estimate(rows(freq, peak, math.sqrt(KT4 / rp)), 27.0)
    assert result["pn_tank"] == pytest.approx(expected, abs=0.01)
    assert result["rppd_noise_ratio"] == pytest.approx(1.0, rel=1e-3)


def test_double_amplitude_is_six_db_lower():
    base = leeson.estimate(rows(peak=0.5), 27.0)["pn_tank"]
    double = leeson.estimate(rows(peak=1.0), 27.0)["pn_tank"]
    assert base - double == pytest.approx(20 * math.log10(2), abs=0.01)


def test_double_offset_is_six_db_lower():
    near = leeson.estimate(rows(), 27.0, offset=1e6)["pn_1mhz"]
    far = leeson.estimate(rows(), 27.0, offset=2e6)["pn_1mhz"]
    assert near - far == pytest.approx(6.02, abs=0.01)


# bias terms, with the figures of a 125 MHz/V core: 5.5 nV common to both
# gates is -126.3 dBc/Hz, 8.4 nV on each gate alone -125.6 dBc/Hz

def test_generator_term():
    result = leeson.estimate(rows(), 27.0)
    assert result["generator_nv"] == pytest.approx(5.5, rel=1e-6)
    assert result["pn_generator"] == pytest.approx(-126.26, abs=0.01)


def test_gate_resistor_term():
    result = leeson.estimate(rows(), 27.0)
    assert result["gate_resistor_nv"] == pytest.approx(8.4, rel=1e-6)
    assert result["pn_resistors"] == pytest.approx(-125.60, abs=0.01)


def test_vmid_term():
    result = leeson.estimate(rows(vmid=2.6e-9), 27.0)
    assert result["vmid_nv"] == pytest.approx(2.6)
    assert result["pn_vmid"] == pytest.approx(20 * math.log10(125e6 * 2.6e-9 / math.sqrt(2) / 1e6), abs=0.01)


def test_double_gain_is_six_db_higher():
    base = leeson.estimate(rows(), 27.0)
    double = leeson.estimate(rows(gain=250e6), 27.0)
    for term in ("pn_generator", "pn_resistors", "pn_vmid"):
        assert double[term] - base[term] == pytest.approx(6.02, abs=0.01)
    assert double["pn_tank"] == pytest.approx(base["pn_tank"])


def test_total_sums_every_term():
    result = leeson.estimate(rows(), 27.0)
    total = sum(10 ** (result[term] / 10)
                for term in ("pn_tank", "pn_resistors", "pn_generator", "pn_vmid"))
    assert result["pn_1mhz"] == pytest.approx(10 * math.log10(total), abs=1e-9)
    assert result["pn_1mhz"] > max(result["pn_tank"], result["pn_generator"])








def swapped_bias(found):
    found["bias"] = [found["bias"][1], found["bias"][0]]


def quiet_gate(found):
    found["gate"][0] = found["bias"][0] / 2


def silent_rppd(found):
    found["rppd"][0] *= 1e-3


@pytest.mark.parametrize("spoil", [swapped_bias, quiet_gate, silent_rppd])
def test_inconsistent_rows_refused(spoil):
    found = rows()
    spoil(found)
    with pytest.raises(leeson.NoiseError):
        leeson.estimate(found, 27.0)


@pytest.mark.parametrize("old, new", [("kvco 1.25e8", "kvco -1.25e8"),
                                      ("gate 1.02e-8\n", ""),
                                      ("rppd 8e-9 2e-12", "rppd 8e-9 ")])
def test_bad_file_refused(old, new, tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(TEXT.replace(old, new))
    with pytest.raises(leeson.NoiseError):
        leeson.read(str(path))


def test_reads_every_row(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(TEXT)
    assert leeson.read(str(path))["bias"] == [5.65e-9, 1.3e-9]








def test_main_needs_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert leeson.main(["leeson.py", str(tmp_path / "none.txt")]) == 1
