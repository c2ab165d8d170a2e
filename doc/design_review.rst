.. ---------------------------------------------------------------------------
.. design_review.rst   review findings and their coverage
.. ---------------------------------------------------------------------------

======================
Caytune design review
======================

1. Findings
===========

The plan was reviewed before design work by working concrete cases through
it. Each finding below gives its failing case, severity, fix and the test or
run that covers it. DR-1 to DR-9 come from the first review, DR-10 to DR-13
from a second reading of the logic's sequences, DR-14 to DR-24 from the
review of the first cut and of the revised plan, and DR-25 to DR-27 and DR-29
to DR-33 from the review of the work beyond the specification (the tuning
window, the coverage, the skewed corners, the CPU table, the model's clock and
the drawn buffer and prescaler). DR-34 comes from the first decision at slow.

1.1 First review
----------------

The first review's findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 8 30 30 24

   * - Item
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - The rule 4 x count > N ends one band above the target and needs 21.5 MHz of tuning above 0.6 V at slow.
     - The bit is kept when 4 x count > N - floor(N/256).
     - Logic testbench cases just above and just below a band, bands.rule_misses, and the model's calibration_in_band and calibration_sweep at every corner.
   * - DR-2
     - high
     - Code 0 amplitude of 1.17 to 1.20 V at fast.
     - Tail of 2.7 mA with the amplitude budgeted at both end bands.
     - wake at codes 0 and 31, startup with mismatch samples.
   * - DR-3
     - high
     - Inverting bank drivers reverse the code unseen.
     - Non-inverting kit buffers. A decision is right only if the next trial moves the frequency the right way.
     - first and search (direction check), and the planted driver fault on supply's driver_cover_high.
   * - DR-4
     - high
     - Short tuning steps leave the varactor bias unsettled and Kvco reads 13 % high.
     - Every (code, level) runs from its own operating point, and the bias RC is at most 10 ns.
     - bands, and the band table's known-answer tests.
   * - DR-5
     - high
     - Reset never reaches the co-simulated logic.
     - Decks pull rst_n low and release it before en, and fail unless code reads 10000 and hold 1.
     - first and search refuse a trace without code 10000 and hold 1 before en. The Icarus reset test is in the logic testbench.
   * - DR-6
     - medium
     - A stale ref level shortens the first window.
     - The edge detector is seeded from its first sample after a wake.
     - first (en rises while ref is high, window-length check) and a logic testbench case.
   * - DR-7
     - medium
     - The current benches leave out the logic's leakage.
     - supply and sleep hold the synthesised logic and the bank buffers on the measured vdd.
     - supply at typical, sleep at fast.
   * - DR-8
     - medium
     - The reference current has nowhere to go in power-down.
     - A series switch opens iref, and every bench takes its reference from a kit PMOS mirror.
     - sleep at fast, and wake.
   * - DR-9
     - medium
     - The CPU budget did not close.
     - Shorter wake runs, a one-code startup bench and budgeted faults.
     - CPU times recorded in README.md.

1.2 Second review of the logic
------------------------------

The second review's cases are listed below. Each was checked against the
logic as written and covered by its own testbench case, so the cases run as
the project's logic_cases row.

.. list-table::
   :header-rows: 1
   :widths: 8 8 30 30 24

   * - Item
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-10
     - high
     - n changed during a search (2100 to 1900) stores a band found for the old N as valid for the new one.
     - n is captured when a search starts, and a different n at completion starts a new search before done.
     - Logic testbench case with n changed mid-search.
   * - DR-11
     - high
     - A repeat search after a wake can count before the tuning line is back at 0.6 V.
     - When hold rises at a wake, the first count waits two more reference periods.
     - Logic testbench case of a repeat search with a new n.
   * - DR-12
     - medium
     - rst_n released while en is high has no defined start, and the state leaves reset asynchronously.
     - The en synchroniser is cleared by rst_n, and the rise of its output is the wake event.
     - Logic testbench case of reset released with en high.
   * - DR-13
     - medium
     - en falling at the write of the result can leave a mixed code marked valid.
     - The calibrated flag falls one div8 cycle before code and N are written and rises one cycle after.
     - Logic testbench case of an abort at the result write.

1.4 Review of the first cut and the revised plan
------------------------------------------------

The findings of the review of the first cut, and of the revised plan that
followed it, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 8 30 30 24

   * - Item
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-14
     - high
     - With the varactor gates at vss the C-V is steepest at 0.48 V, so a band tunes 0.28 to 0.88 step above 0.6 V and some N lock above 0.9 V.
     - Varactor 24 um with its gates at vdd / 12 from a switched divider, and the search offset N/256 + N/1024 set with it from the extracted tables (doc/failures.rst 1.9, 1.10 and 1.14).
     - bands.rule_misses (project row search_rule_misses) at every corner.
   * - DR-15
     - high
     - A fixed 2.7 mA tail gives 0.26 V at code 31, ss, 1.08 V, 85 C and 1.10 V at code 0, ff, 1.32 V, -40 C.
     - The tail follows the band: 2.4 mA at code 0, stepped by b2, b3 and b4 to 3.8 mA at code 31, 0.2 mA every fourth code.
     - wake at both temperature ends of every corner, startup with mismatch samples, make corners.
   * - DR-16
     - medium
     - Power-down current 5.35 uA at fast, 3.14 uA of it the logic.
     - Smaller logic (354 cells, 53 flip-flops, low-leakage cells) and foot switches under the tail mirror; table by block in doc/power_down.rst.
     - sleep at fast.
   * - DR-17
     - high
     - The first cut's CI run took 40 min and 203 core-minutes.
     - Accuracy settings from recorded comparisons, wake at 110 ns with the prescaler's clock load, search at a 20 MHz bench reference, and the extracted core simulated with each device's fingers joined.
     - time .ci/run on a clean clone, recorded in the README.
   * - DR-18
     - low
     - buffer_loop copies the buffer's first stage, so a change to the cell is not seen by the bench.
     - The copy is compared device by device with the netlisted cell.
     - tests/test_buffer_loop_copy.py in make unit.
   * - DR-19
     - high
     - A tail stepped on b4 alone moves the amplitude extremes to codes that wake never runs (code 16 at 1.18 to 1.28 V at fast and cold).
     - A current step at every fourth code, and every code's amplitude judged.
     - bands.amp_min and bands.amp_max (project rows) at every corner and tuning level, wake at codes 0, 3, 4, 15, 16, 27, 28 and 31.
   * - DR-20
     - high
     - One gate-bias level cannot centre the C-V on 0.6 V and keep Kvco under 150 MHz/V, and N/256 misses 5 to 63 values of N.
     - Gate bias vdd / 12, and an offset built from shifts chosen on the extracted tables; two varactor halves were tried and gave no more span per MHz/V. The search margin stays under its 5 MHz project limit at slow and fast (signoff/pending).
     - bands.rule_misses and bands.rule_margin_mhz at every corner, make corners.
   * - DR-21
     - medium
     - The model's fit runs cannot give its start-up constant or its Kvco.
     - The model bench fits the varactor and each bit as monotone cubics through the five levels, and takes the envelope's time constant from codes 0 and 31 started by a 6 fC kick after en.
     - model.kvco_error_pct (at most 10 %) and model.settle_error_pct (at most 20 %) at every corner, tests/test_vcofit.py with a synthetic tanh C-V and an envelope of known time constant.
   * - DR-22
     - medium
     - The routed logic's decap cells leak 0.4 to 1.3 uA that the sleep deck never sees.
     - The flow's fill holds sg13g2_fill_1 and fill_2 only, and the routed netlist is written from the final database with the fill cells alone removed.
     - flow.decap_cells (at most 0), and sleep at fast on the routed netlist.
   * - DR-23
     - medium
     - The CPU table does not close at 185 to 215 core-minutes.
     - Every bench timed on the CI machine at its chosen settings, the driver fault aimed at a typical-only supply row, and a ceiling of 150 core-minutes.
     - time .ci/run on a clean clone, recorded in the README with each bench's CPU.
   * - DR-24
     - medium
     - With ref held low inside the bit-3 window at N = 2000, the saturated count kept the bit and the search ended at 11000 with done high.
     - A count whose eleven bits are all set (1024 + limit cycles, more than twice a real window) is discarded, and that bit waits for the next ref edge and counts two periods again. recal is read as a level at the wake.
     - Stall cases in the logic bench and in tests/logic/caytune_cal_tb.sv (logic_bench and logic_cases).

1.5 Review of the work beyond the specification
-----------------------------------------------

The findings on the tuning window, the coverage, the skewed corners and the
CPU table are listed below, with DR-28 on the model's clock and DR-33 on the
drawn buffer and prescaler.

.. list-table::
   :header-rows: 1
   :widths: 8 8 30 30 24

   * - Item
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-25
     - high
     - At sf, 1.08 V, 85 C with wcs passives the split is 0.70 to 0.81 and eleven values of N end in a band that cannot reach them (rule_margin_mhz -2.85), because the gates at vdd / 12 put the C-V centre near vdd / 12 + |Vthp|.
     - The gates are biased from a PMOS replica with its source on a new port, vmid (0.6 V), so the varactors' inversion level at vtune = 0.6 V follows the threshold. sf, 1.08 V, 85 C (wcs) and fs, 1.32 V, -40 C (bcs) join make corners (doc/failures.rst 1.24).
     - bands.split_min and bands.split_max (within 0.05 of typical's), rule_misses and rule_margin_mhz at every corner and in make corners.
   * - DR-26
     - medium
     - The bands bench reads code 0 about 4 MHz and code 31 about 2 MHz low against a converged run, while the tables sit about 15 MHz high and cover_low keeps only 3 to 7 MHz at fast.
     - The fixed capacitors grew from 17.1 to 17.3 um, so both coverage ends keep 8 MHz or more, and the accuracy comparison was repeated against a run at 0.5 ps and reltol 1e-5 (doc/cpu.rst, doc/failures.rst 1.27).
     - cover_low and cover_high in make corners (doc/corners.rst) and at every CI corner.
   * - DR-27
     - medium
     - The phase-noise estimate leaves out the gate bias and the gate resistors, about 4 dB.
     - pn_1mhz sums the tank, the gate resistors, the bias generator and vmid's 100 ohm source through the measured Kvco, and prints each term.
     - noise at every corner, tests/test_leeson.py.
   * - DR-28
     - medium
     - The synthesizer's chip simulations divide the full-rate clock, but the model gives only div8 and a frequency, so its divider has no VCO clock.
     - The model gains clk, a square wave from a phase accumulator locked 8:1 to div8, and freq, its frequency in MHz as a real.
     - Four logic-bench checks that count clk over a window at codes 0 and 31 and vtune 0.3 and 0.9 V and agree with freq within one count (logic_bench).
   * - DR-29
     - medium
     - The CPU budgets predate the drawn core, and wake and bands ran over them.
     - The budgets were rebased on the drawn core's CI run and include the runs of this work.
     - time .ci/run on a clean clone, each bench's CPU beside its budget in the README.
   * - DR-30
     - medium
     - A replica needs about 100 uA to reach 5 nV/sqrt(Hz), and vmid's own noise had no budget.
     - The generator may take 120 uA from vdd and vmid together; vmid's noise is printed as its own term, and the datasheet gives vmid's noise requirement as a sensitivity equal to Kvco. The generator's noise stays over its 5 nV/sqrt(Hz) row after three attempts (doc/failures.rst 1.25, signoff/pending).
     - varactor_bias.generator_nv and source_nv, and the noise bench, at every corner.
   * - DR-31
     - medium
     - At cold, high supply the bias node sits 30 to 75 mV above vss, where a sink from vdd matched to the replica leaves saturation and the difference flows into vmid.
     - The replica's whole current is drawn from vmid by a 1:1 weak-inversion mirror, so a sink that drops out moves the replica by a few millivolts and no current is steered into vmid.
     - varactor_bias (bias level, vmid current, generator current) at every corner and every point of make corners.
   * - DR-32
     - medium
     - In power-down a replica whose bias node is clamped to vss draws about seven times its active current from vmid, and the sleep row sees only vdd.
     - Footer switches open both mirror legs and the bias node is not clamped, so the replica holds it near vmid on leakage alone; a source switch at 0.6 V had too little gate drive (doc/failures.rst 1.26). The sleep figure adds the magnitude of the vmid current.
     - varactor_bias.vmid_sleep_na (at most 10 nA) at every corner, and sleep at fast with vmid at 0.6 V through 100 ohm.
   * - DR-33
     - low
     - The kit's deck leaves out LU.b and the wide-metal spacing, and the project's script for them ran only on the core, so a drawn buffer or prescaler could break either rule unseen.
     - scripts/layout_rules.py runs on every drawn block.
     - make rules, which make unit and so CI run, and make core, make buffer and make prescaler.
   * - DR-34
     - high
     - At slow code 16 runs 0.42 counts above N x fref (N = 185); a count one low drops the MSB.
     - Offset held at one count below N = 1024.
     - first_decision_phases at slow, and make corners.
