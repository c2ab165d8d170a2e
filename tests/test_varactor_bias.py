# ----------------------------------------------------------------------------
# test_varactor_bias.py   varactor_bias figures on a known fixture
# ----------------------------------------------------------------------------

import math

import pytest

import test_current_benches

FOUR_KT = 4 * 1.380649e-23 * 300.15


def run(fixture, tmp_path):
    """The deck's own measurement lines on a fixture in place of the core."""
    return test_current_benches.run("benches/varactor_bias.sp", fixture, tmp_path)


# The bias node hangs from vmid through 1 kohm of "generator" and sinks a
# current that rises to 36 uA with a 30 ns time constant once en is high;
# 0.5 nA flows in power-down. gp follows the bias node through 4.3 kohm, and
# gn is a voltage of its own that settles with 20 ns from 0.3 V + GN_STEP.
FIXTURE = """
vdd     vdd      0   1.2
vcore   vdd      vdd_core 0
rcore   vdd_core 0   30k
ven     en_s     0   pwl(0 0 20n 0 20.1n 1.2)
ren     en_s     en  1k
vmid    vmid_s   0   0.6
rmid    vmid_s   vmid_r 100
vvmid   vmid_r   vmid 0
vtune   vt       0   dc 0.6 ac 1
rgen    vmid     xcore.xvaractor.bias 1k
bsink   xcore.xvaractor.bias 0 i = v(en)/1.2*36u*(time > 0 ? 1 - exp(-max(time - 20n, 0)/30n) : 1) + 0.5n
rp      xcore.xvaractor.bias xcore.xvaractor.gp 4.3k
cp      xcore.xvaractor.gp 0 0.1p
bgn     xcore.xvaractor.gn 0 v = 0.3 + GN_STEP*exp(-max(time - 20n, 0)/20n)
"""


def fixture(gn_step=0.01):
    return FIXTURE.replace("GN_STEP", str(gn_step))


def sink(t_ns):
    return 36e-6 * (1 - math.exp(-(t_ns - 20) / 30))


def test_known_currents_and_level(tmp_path):
    status, figures, _ = run(fixture(), tmp_path)
    assert status == 0
    # mean of the sink over 180 to 200 ns
    held = 36e-6 * (1 - 1.5 * (math.exp(-160 / 30) - math.exp(-180 / 30))) + 0.5e-9
    assert figures["vmid_ua"] == pytest.approx(held * 1e6, rel=1e-3)
    assert figures["vmid_sleep_na"] == pytest.approx(0.5, rel=1e-3)
    assert figures["generator_ua"] == pytest.approx(40 + held * 1e6, rel=1e-3)
    assert figures["bias_mv"] == pytest.approx((0.6 - 1100 * (36e-6 + 0.5e-9)) * 1e3, rel=1e-4)


def test_settling_of_the_slower_gate(tmp_path):
    status, figures, _ = run(fixture(), tmp_path)
    assert status == 0
    # gp lags the bias node by its 0.43 ns RC, a few percent of the step
    expected = 1100 * (sink(200) - sink(100)) * 1e3
    assert figures["settle_mv"] == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("gn_step, expected_mv", [(0.01, 2.65), (0.5, 0.5 * (math.exp(-4) - math.exp(-9)) * 1e3)])
def test_settling_takes_the_worse_gate(gn_step, expected_mv, tmp_path):
    status, figures, _ = run(fixture(gn_step), tmp_path)
    assert status == 0
    assert figures["settle_mv"] == pytest.approx(expected_mv, rel=0.03)


def test_noise_split_by_source(tmp_path):
    status, figures, _ = run(fixture(), tmp_path)
    assert status == 0
    assert figures["generator_nv"] == pytest.approx(math.sqrt(FOUR_KT * 1000) * 1e9, rel=2e-3)
    assert figures["source_nv"] == pytest.approx(math.sqrt(FOUR_KT * 100) * 1e9, rel=2e-3)
    assert figures["resistor_nv"] == pytest.approx(math.sqrt(FOUR_KT * 4300) * 1e9, rel=5e-3)
    assert figures["gate_nv"] == pytest.approx(math.sqrt(FOUR_KT * 5400) * 1e9, rel=5e-3)


def test_missing_vmid_sense_fails(tmp_path):
    status, figures, output = run(fixture().replace("vvmid   vmid_r   vmid 0", "rvmid   vmid_r   vmid 1"),
                                  tmp_path)
    assert status != 0
    assert "vmid_ua" not in figures


def test_missing_gate_fails(tmp_path):
    text = fixture().replace("bgn     xcore.xvaractor.gn", "bgn     other_gn")
    status, figures, _ = run(text, tmp_path)
    assert status != 0
    assert "settle_mv" not in figures
