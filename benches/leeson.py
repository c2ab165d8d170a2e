# ----------------------------------------------------------------------------
# leeson.py   Leeson phase-noise estimate from the noise bench
# ----------------------------------------------------------------------------
"""Phase noise at 1 MHz offset from the noise at the core's bias point.

noise.txt holds the rows written by the noise deck:
  tank FREQ_HZ PEAK_V        oscillation frequency and differential peak
  kvco HZ_PER_V              tuning gain at 0.6 V, 0.55 to 0.65 V
  rppd ONOISE_V INOISE_A     one rppd fed by a test current, at 10 MHz
  core INOISE_A FREQ_HZ      noise current referred across the tank
  bias TOTAL_V VMID_V        noise at the varactor's bias node, 1 MHz, and
                             the part of it from vmid's 100 ohm source
  gate TOTAL_V               noise on one varactor gate, 1 MHz
The rppd row must show the resistor's own thermal noise (onoise x inoise is
4kT for a resistor), or the estimate is refused. The tank term is Leeson's
with no flicker corner: L = i^2 / (4 C^2 (2 pi df)^2 A^2), C from the
frequency and the 4 nH tank inductance. The bias node moves both gates
together, like vtune, so its terms are (Kvco v)^2 / (2 df^2). What each gate
adds on its own is its rppd, which moves one varactor of the two, half the
tuning gain, in each gate independently.
"""

import math
import os
import sys

BOLTZMANN = 1.380649e-23
INDUCTANCE = 4e-9
OFFSET = 1e6
ROWS = {"tank": 2, "kvco": 1, "rppd": 2, "core": 2, "bias": 2, "gate": 1}


class NoiseError(ValueError):
    pass


def read(path):
    rows = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if fields[0] not in ROWS or len(fields) != ROWS[fields[0]] + 1:
                raise NoiseError(f"line {number}: not a noise row: {line.strip()!r}")
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise NoiseError(f"line {number}: unreadable value") from None
            if not all(math.isfinite(value) and value > 0 for value in values):
                raise NoiseError(f"line {number}: value not positive")
            rows[fields[0]] = values
    missing = set(ROWS) - set(rows)
    if missing:
        raise NoiseError(f"rows missing: {', '.join(sorted(missing))}")
    return rows


def estimate(rows, temp_c, offset=OFFSET):
    freq, peak = rows["tank"]
    gain = rows["kvco"][0]
    rppd_out, rppd_in = rows["rppd"]
    tank_in = rows["core"][0]
    bias_total, vmid = rows["bias"]
    gate_total = rows["gate"][0]
    ratio = rppd_out * rppd_in / (4 * BOLTZMANN * (temp_c + 273.15))
    if not 0.5 < ratio < 2:
        raise NoiseError(f"rppd noise is {ratio:.3g} of its thermal noise")
    if not vmid < bias_total < gate_total:
        raise NoiseError("the bias node's noise must exceed vmid's part and stay under the gate's")
    generator = math.sqrt(bias_total ** 2 - vmid ** 2)
    resistor = math.sqrt(gate_total ** 2 - bias_total ** 2)
    capacitance = 1 / ((2 * math.pi * freq) ** 2 * INDUCTANCE)
    terms = {
        "tank": tank_in ** 2 / (4 * capacitance ** 2 * (2 * math.pi * offset) ** 2 * peak ** 2),
        "resistors": 2 * (gain / 2 * resistor) ** 2 / (2 * offset ** 2),
        "generator": (gain * generator) ** 2 / (2 * offset ** 2),
        "vmid": (gain * vmid) ** 2 / (2 * offset ** 2),
    }
    results = {"rppd_noise_ratio": ratio, "tank_noise_pa": tank_in * 1e12,
               "kvco_mhz_v": gain / 1e6, "generator_nv": generator * 1e9,
               "vmid_nv": vmid * 1e9, "gate_resistor_nv": resistor * 1e9}
    for name, density in terms.items():
        results[f"pn_{name}"] = 10 * math.log10(density)
    results["pn_1mhz"] = 10 * math.log10(sum(terms.values()))
    return results


def main(argv):
    try:
        rows = read(argv[1])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        results = estimate(rows, temp_c)
    except (IndexError, KeyError):
        print("leeson: usage: SIGNOFF_TEMP=C leeson.py noise.txt", file=sys.stderr)
        return 2
    except (OSError, ValueError) as error:
        print(f"leeson: {error}", file=sys.stderr)
        return 1
    print("note: pn_1mhz is a Leeson estimate from .noise at the bias point, with the")
    print("note: varactor bias terms through the measured tuning gain")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
