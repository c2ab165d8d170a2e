# ----------------------------------------------------------------------------
# test_vcofit.py   model fit and the SystemVerilog model on known curves
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import vcofit  # noqa: E402

# synthetic tank: a tanh C-V, a binary bank and known losses
FIXED = 1.20e-12
UNIT = 24e-15
SWING = 80e-15
CENTRE = 0.5
WIDTH = 0.18
LOSS_ZERO = 0.15e-3
LOSS_BIT = (0.01e-3, 0.02e-3, 0.05e-3, 0.1e-3, 0.2e-3)


def tank(code, level):
    varactor = SWING * (1 + math.tanh((level - CENTRE) / WIDTH)) / 2
    return FIXED + UNIT * code + varactor


def hertz(code, level):
    return 1 / (2 * math.pi * math.sqrt(vcofit.INDUCTANCE * tank(code, level)))


def amplitude(code, level):
    loss = 1 / vcofit.coil_resistance(hertz(code, level)) + LOSS_ZERO
    loss += sum(LOSS_BIT[bit] for bit in range(5) if code >> bit & 1)
    return 2 / math.pi * vcofit.tail_current(code) / loss


def write_table(path, drop=None):
    lines = []
    for code in range(32):
        levels = vcofit.LEVELS if code in vcofit.FIT_CODES else (0.6,)
        for level in levels:
            if (code, level) == drop:
                continue
            lines.append(f"band {code} {level} {hertz(code, level) / 1e6:.6f} "
                         f"{amplitude(code, level):.6f}")
    path.write_text("\n".join(lines) + "\n")


def fitted_parameters(tmp_path, tau=(1.5, 2.0), start=1e-4, buffer=0.02):
    table_path = tmp_path / "tables.txt"
    write_table(table_path)
    table = vcofit.read_table(table_path)
    values = {"inductance": vcofit.INDUCTANCE, "series_r": vcofit.SERIES_R,
              "levels": list(vcofit.LEVELS), "tail_base": vcofit.TAIL_BASE,
              "tail_step": vcofit.TAIL_STEP, "tau_zero": tau[0], "tau_full": tau[1],
              "start_amp": start, "buffer_amp": buffer}
    values.update(vcofit.curves(table))
    values.update(vcofit.losses(table))
    params = tmp_path / "model.params"
    vcofit.write_parameters(params, values, "synthetic tanh C-V")
    return params, values


def probe(tmp_path, params):
    binary = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "model_probe_tb",
                    str(ROOT / "tests/model/model_probe_tb.sv"),
                    str(ROOT / "rtl/caytune_vco_model.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(binary), f"+vco_params={params}"],
                         capture_output=True, text=True, cwd=tmp_path)
    return run


def lines(run, kind):
    return [line.split()[1:] for line in run.stdout.splitlines() if line.startswith(kind + " ")]


# ----------------------------------------------------------------------------
# Fit and model on a synthetic tanh C-V
# ----------------------------------------------------------------------------

def test_model_follows_tanh_between_levels(tmp_path):
    params, _ = fitted_parameters(tmp_path)
    run = probe(tmp_path, params)
    assert run.returncode == 0 and "probe_end" in run.stdout, run.stdout + run.stderr
    freqs = lines(run, "probe_freq")
    assert len(freqs) == 26
    worst = max(abs(float(mhz) * 1e6 / hertz(int(code), float(level)) - 1)
                for code, level, mhz in freqs)
    assert worst < 0.25e-2


def test_model_kvco_is_the_slope_at_0v6(tmp_path):
    params, _ = fitted_parameters(tmp_path)
    run = probe(tmp_path, params)
    for code, gain in lines(run, "probe_kvco"):
        exact = (hertz(int(code), 0.599) - hertz(int(code), 0.601)) / 0.002 / 1e6
        assert float(gain) == pytest.approx(exact, rel=0.05)
        assert float(gain) > 0


def test_fit_recovers_losses_and_model_amplitude(tmp_path):
    params, values = fitted_parameters(tmp_path)
    assert values["loss_zero"] == pytest.approx(LOSS_ZERO, rel=0.01)
    for bit in range(5):
        assert values[f"loss_{bit}"] == pytest.approx(LOSS_BIT[bit], rel=0.02, abs=1e-7)
    run = probe(tmp_path, params)
    for code, volts in lines(run, "probe_amp"):
        assert float(volts) == pytest.approx(amplitude(int(code), 0.6), rel=0.005)


def test_model_envelope_and_div8(tmp_path):
    tau, start = 1.5, 1e-4
    params, _ = fitted_parameters(tmp_path, tau=(tau, 2.0), start=start)
    run = probe(tmp_path, params)
    final = amplitude(0, 0.6)
    ratio = (final / start) ** 2 - 1
    expected = tau / 2 * math.log(ratio / (1 / 0.81 - 1))
    assert float(lines(run, "probe_settle")[0][0]) == pytest.approx(expected, abs=0.5)
    assert float(lines(run, "probe_div8")[0][0]) * 8 == pytest.approx(hertz(0, 0.6) / 1e6,
                                                                      rel=1e-5)


def test_model_refuses_a_missing_key(tmp_path):
    params, _ = fitted_parameters(tmp_path)
    text = params.read_text().splitlines()
    params.write_text("\n".join(line for line in text if not line.startswith("tau_full")) + "\n")
    run = probe(tmp_path, params)
    assert "probe_end" not in run.stdout
    assert "lacks a key" in run.stdout + run.stderr


# ----------------------------------------------------------------------------
# Envelope fit
# ----------------------------------------------------------------------------

def van_der_pol(final, start, tau, times):
    ratio = (final / start) ** 2 - 1
    return [final / math.sqrt(1 + ratio * math.exp(-2 * time / tau)) for time in times]


def test_growth_recovers_a_known_time_constant():
    times = [index * 0.45e-9 for index in range(120)]
    peaks = van_der_pol(0.8, 2e-4, 1.7e-9, times)
    tau, start = vcofit.growth(times, peaks, 0.8)
    assert tau == pytest.approx(1.7e-9, rel=0.01)
    assert start == pytest.approx(2e-4, rel=0.05)


def test_growth_refuses_a_flat_envelope():
    times = [index * 0.5e-9 for index in range(40)]
    with pytest.raises(vcofit.FitError):
        vcofit.growth(times, [0.8] * 40, 0.8)


# ----------------------------------------------------------------------------
# Judgement and input
# ----------------------------------------------------------------------------

def test_worst_error_in_both_orders():
    transistors = {0: 2000e6, 1: 1900e6}
    assert vcofit.worst_error_pct({0: 2002e6, 1: 1900.95e6}, transistors) == pytest.approx(0.1)
    assert vcofit.worst_error_pct({0: 2000.1e6, 1: 1898.1e6}, transistors) == pytest.approx(0.1)
    with pytest.raises(vcofit.FitError):
        vcofit.worst_error_pct({0: 2000e6}, transistors)


def test_transistor_kvco_sign_and_size(tmp_path):
    path = tmp_path / "tables.txt"
    write_table(path)
    table = vcofit.read_table(path)
    exact = (hertz(0, 0.55) - hertz(0, 0.65)) / 0.1 / 1e6
    assert vcofit.kvco(table, 0) == pytest.approx(exact, rel=1e-4)
    assert vcofit.kvco(table, 0) > 0


def test_missing_run_fails(tmp_path):
    path = tmp_path / "tables.txt"
    write_table(path, drop=(16, 0.9))
    with pytest.raises(vcofit.FitError):
        vcofit.read_table(path)


def test_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(vcofit.FitError):
        vcofit.read_table(ROOT / "tests/cases/bands_garbled.txt")
    with pytest.raises(vcofit.FitError):
        vcofit.read_table(ROOT / "tests/cases/bands_nan.txt")
    with pytest.raises(OSError):
        vcofit.read_table(tmp_path / "absent.txt")


def test_varactor_that_does_not_rise_is_refused(tmp_path):
    path = tmp_path / "tables.txt"
    write_table(path)
    text = path.read_text().replace(f"band 0 0.9 {hertz(0, 0.9) / 1e6:.6f}",
                                    f"band 0 0.9 {hertz(0, 0.3) / 1e6:.6f}")
    path.write_text(text)
    with pytest.raises(vcofit.FitError):
        vcofit.curves(vcofit.read_table(path))
