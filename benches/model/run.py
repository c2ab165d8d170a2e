# ----------------------------------------------------------------------------
# run.py   model bench: transistor runs, fit and model figures
# ----------------------------------------------------------------------------
"""Command of the model bench, run by signoff once for each corner.

The transistor decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the
extracted core, buffer and prescaler). Their tables set the model's
parameters, which are written to caytune_vco_model.params in the run folder,
and the model, compiled with the logic's RTL, is then judged against them.
"""

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
import spicerun  # noqa: E402
import vcofit  # noqa: E402

SIMULATOR = os.path.join(ROOT, "build", "model", "Vcaytune_model_tb")
PARAMETERS = "caytune_vco_model.params"
BenchError = spicerun.BenchError


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

def spice(work, deck, pdk_root):
    spicerun.spice(work, os.path.join(HERE, deck), pdk_root)


spiceinit = spicerun.spiceinit


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def model_figures(work):
    """The model bench's lines, by kind, from the compiled model and logic."""
    if not os.access(SIMULATOR, os.X_OK):
        raise BenchError(f"{SIMULATOR} is not built (make model-bench)")
    log = os.path.join(work, "model.log")
    with open(log, "w") as output:
        status = subprocess.call([SIMULATOR, f"+vco_params={PARAMETERS}"], cwd=work,
                                 stdout=output, stderr=subprocess.STDOUT)
    lines = [line.split() for line in open(log)]
    if status != 0 or ["model_end"] not in lines:
        raise BenchError(f"the model run stopped early (exit {status}, see {log})")
    found = {}
    for words in lines:
        if words and words[0].startswith("model_"):
            found.setdefault(words[0], []).append(words[1:])
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main():
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    spiceinit(work, pdk_root)
    spice(work, "tables.sp", pdk_root)
    spice(work, "startup.sp", pdk_root)

    table = vcofit.read_table(os.path.join(work, "tables.txt"))
    zero_run = vcofit.startup(os.path.join(work, "startup_0.txt"), vdd)
    full_run = vcofit.startup(os.path.join(work, "startup_31.txt"), vdd)
    values = vcofit.parameters(table, zero_run, full_run)
    vcofit.write_parameters(os.path.join(work, PARAMETERS), values,
                            f"caytune_vco_model parameters, corner {corner}, "
                            "written by benches/model/run.py from the extracted core")

    found = model_figures(work)
    model = {int(code): float(mhz) * 1e6 for code, mhz in found.get("model_freq", [])}
    transistors = {code: table[(code, 0.6)][0] for code in range(32)}
    error = vcofit.worst_error_pct(model, transistors)
    worst = max(range(32), key=lambda code: abs(model[code] / transistors[code] - 1))

    amplitude = {int(code): float(volts) for code, volts in found.get("model_amp", [])}
    amp_error = vcofit.worst_error_pct(amplitude, {code: table[(code, 0.6)][1]
                                                   for code in range(32)})

    kvco = {int(code): float(value) for code, value in found.get("model_kvco", [])}
    settle = {int(code): float(value) for code, value in found.get("model_settle", [])}
    if sorted(kvco) != [0, 31] or sorted(settle) != [0, 31]:
        raise BenchError("the model run lacks its Kvco or settling lines")
    if min(settle.values()) <= 0:
        raise BenchError("the model's envelope never settles")
    kvco_error = vcofit.worst_error_pct(kvco, {code: vcofit.kvco(table, code) for code in (0, 31)})
    reference = {0: zero_run["amp_settle_ns"], 31: full_run["amp_settle_ns"]}
    settle_error = vcofit.worst_error_pct(settle, reference)

    calibration = found.get("model_cal", [])
    sweep = found.get("model_sweep", [])
    if len(calibration) != 1 or len(sweep) != 1:
        raise BenchError("the model run lacks its calibration or sweep line")
    target, code, cal_us, tune = calibration[0]
    if float(cal_us) < 0:
        raise BenchError(f"no calibration ends within the run at N = {target}")
    misses = int(sweep[0][1])

    print(f"worst code {worst}: model {model[worst] / 1e6:.2f} MHz, "
          f"transistors {transistors[worst] / 1e6:.2f} MHz")
    for code_kvco in (0, 31):
        print(f"kvco code {code_kvco}: model {kvco[code_kvco]:.2f}, "
              f"transistors {vcofit.kvco(table, code_kvco):.2f} MHz/V")
        print(f"settling code {code_kvco}: model {settle[code_kvco]:.2f}, "
              f"transistors {reference[code_kvco]:.2f} ns, tau "
              f"{(zero_run if code_kvco == 0 else full_run)['tau_ns']:.3f} ns")
    print(f"calibration at N = {target}: code {code}")
    print(f"freq_error_pct = {error:.4f}")
    print(f"kvco_error_pct = {kvco_error:.3f}")
    print(f"settle_error_pct = {settle_error:.3f}")
    print(f"amp_error_pct = {amp_error:.3f}")
    print(f"cal_us = {float(cal_us):.4f}")
    print(f"cal_tune_v = {float(tune):.4f}")
    print(f"sweep_misses = {misses}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
