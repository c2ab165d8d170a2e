.. ---------------------------------------------------------------------------
.. cpu.rst   CPU time and accuracy settings of the benches
.. ---------------------------------------------------------------------------

==================
Caytune CPU time
==================

1. Whole-circuit benches
========================

The first and search benches simulate the VCO on transistors with the
calibration logic co-simulated through d_cosim. Both start from the seeded
trrandom current into one tank node, which is stopped at 60 ns once the tank
has grown, and both run with trapezoidal integration at reltol 2e-3 and a
largest step of 10 ps. Every decision is judged against the bench's own div8
count and the tank frequency in its window, and div8 is checked for runts and
for half-periods off 4 tank cycles by more than half a cycle through every
bank switch (div8_glitches). The two benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 8 12 14 16 24

   * - Bench
     - Reference
     - N
     - Run
     - Corners
     - Budget, one core
     - Figures
   * - first
     - 10 MHz
     - 185
     - 0.37 us
     - tt, slow, fast, and slow at five reference phases
     - 2.5 min a run
     - decision_us, decision_right, div8_glitches
   * - search
     - 20 MHz
     - 94
     - 0.85 us
     - tt
     - 5 min
     - decisions_right, div8_glitches

At a 20 MHz reference one count is 80 MHz, about five band steps, and the
offset of the rule is one count at this N, so the search keeps a bit while
4 x count > 90 (1.80 GHz). The trials lie within about a count of that
threshold, so the search keeps and drops bits, and the path that it takes
depends on where the div8 edges fall in each window. The run allows one
missed reference edge at the start and still covers the last decision and
the fall of hold.

At slow the first bench also runs with the reference's first edge 0, 1, 2,
3 and 4 ns later (ref_delay), over one div8 period, for the row
first_decision_phases, so it makes eight runs in all. The plan gave first
2.5 min a corner and set aside 10 min for the extraction of the buffer and
prescaler in the whole-circuit runs, which first and search did not need,
because both stayed within their own budgets on the extraction. The five
phase runs take those 10 min and 2.5 min of the planted faults' 20 min
(16.9 min in the CI run of commit 552d873), so first's budget is 2.5 min a
run, 20 min for its eight runs. In the CI run of commit 9aca5fb first took
3.2, 2.7 and 3.2 min at tt, slow and fast and 1.8 to 1.9 min a phase run,
18.5 min in all, while that run as a whole was over its ceiling
(signoff/pending).

1.1 Accuracy settings
---------------------

The settings were chosen from runs of copies of each deck that differ only in
their options, all on the schematic core at typical from one frozen copy of
the netlists. The tighter run uses the configuration's gear integration at
reltol 1e-4 with a 5 ps step. CPU is the user time of one ngspice run on the
design machine while other simulations shared it.

The first decision was compared in the runs below (0.37 us at the 10 MHz
reference, N = 185). The window holds code 10000 and the trial after it code
11000.

.. list-table::
   :header-rows: 1
   :widths: 16 14 8 12 10 8 12 12 8 8

   * - Run
     - Integration
     - reltol
     - Start current
     - Decision
     - Count
     - Tank in window
     - Tank after switch
     - Glitches
     - CPU
   * - s_first_tight
     - gear, 5 ps
     - 1e-4
     - whole run
     - 0.330 us
     - 51
     - 2013.8 MHz
     - 1885.7 MHz
     - 0
     - 7.3 min
   * - s_first_gear3
     - gear, 10 ps
     - 1e-3
     - whole run
     - 0.330 us
     - 50
     - 2009.8 MHz
     - 1882.2 MHz
     - 0
     - 3.4 min
   * - s_first_chosen
     - trap, 10 ps
     - 2e-3
     - whole run
     - 0.329 us
     - 50
     - 2012.8 MHz
     - 1885.0 MHz
     - 0
     - 2.4 min
   * - s_first_quiet
     - trap, 10 ps
     - 2e-3
     - to 60 ns
     - 0.329 us
     - 50
     - 2012.5 MHz
     - 1884.8 MHz
     - 0
     - 1.9 min
   * - s_first_quiet20
     - trap, 20 ps
     - 2e-3
     - to 60 ns
     - 0.331 us
     - 51
     - 2009.5 MHz
     - 1881.6 MHz
     - 0
     - 2.1 min
   * - s_first_quiet5m
     - trap, 10 ps
     - 5e-3
     - to 60 ns
     - 0.329 us
     - 50
     - 2012.3 MHz
     - 1884.6 MHz
     - 0
     - 1.9 min

The tank in that window gives 50.35 counts, so 50 and 51 are both right. The
count and the decision time, which ends on a div8 edge, follow the phase of
div8 against the reference.

The search was compared in the runs below (0.85 us at the 20 MHz reference,
N = 94). Decisions are given from bit 4 to bit 0, 1 for a kept bit.

.. list-table::
   :header-rows: 1
   :widths: 16 16 12 16 28 8 8

   * - Run
     - Integration
     - Start current
     - Decisions, right
     - Tank in each window (MHz)
     - Glitches
     - CPU
   * - s_search_tight
     - gear 1e-4, 5 ps
     - whole run
     - 1 0 1 1 1, 5 of 5
     - 2015.0, 1885.7, 1946.7, 1915.5, 1900.6
     - 0
     - 16.1 min
   * - s_search_chosen
     - trap 2e-3, 10 ps
     - whole run
     - 1 1 0 0 1, 5 of 5
     - 2014.0, 1885.0, 1829.5, 1856.7, 1870.8
     - 0
     - 6.1 min
   * - s_search_quiet
     - trap 2e-3, 10 ps
     - to 60 ns
     - 1 0 1 1 1, 5 of 5
     - 2013.7, 1884.7, 1945.6, 1914.6, 1899.7
     - 0
     - 4.3 min

The second window of s_search_chosen counted 24 where the tank gives 23.56,
so that run kept bit 3 and took another path, which the judge also found
right. Where the trials agree, the chosen settings read the tank within
1.3 MHz (0.07 %) of the tighter run.

Gear at reltol 1e-3 damps the tank and reads it 0.2 % low, while
trapezoidal integration at 2e-3 stays within 0.05 % of the tighter run.
Every step of the trrandom source is a breakpoint after which ngspice
restarts at a tenth of its last step. That restart made a fifth of all time
points, so the start current is stopped at 60 ns. With it stopped, a 20 ps
step rejects more steps than it saves and reads the tank 0.2 % low. Reltol
5e-3 took 15 % fewer iterations but no less CPU, which is within the spread
of CPU times on the shared machine, so 2e-3 is kept. Device evaluation is
over 90 % of the CPU.

1.2 Measured CPU
----------------

The benches ran at the chosen settings on the drawn core's extraction with
its parallel fingers merged, as the configuration simulates it. The figures
and CPU times are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 10 24 16 10 12 12

   * - Bench
     - Corner
     - Decisions
     - Tank in first window
     - Glitches
     - CPU
     - Budget
   * - first
     - tt
     - right at 0.331 us
     - 1953.2 MHz
     - 0
     - 2.4 min
     - 2.5 min
   * - first
     - slow
     - right at 0.331 us
     - 1890.3 MHz
     - 0
     - 2.1 min
     - 2.5 min
   * - first
     - fast
     - right at 0.328 us
     - 2033.0 MHz
     - 0
     - 3.1 min
     - 2.5 min
   * - search
     - tt
     - 1 1 0 0 0, 5 of 5
     - 1954.4 MHz
     - 0
     - 5.5 min
     - 5 min

Magic's own extraction lists every finger as a device, 471 transistors in
the core against 49 after merging. On an earlier layout with 418, and with
the start current left running, first took 8.7 min at typical against
2.2 min on the schematic. The same first deck at the first cut's settings
took 6.9 min on the design machine and 11 to 13 min on the CI machine, so
CI times were expected near 1.7 times those above, against the 5 min a
corner that first was first given. The budgets in the table are the plan's,
rebased on the drawn core's CI runs.

In the CI run of commit 930995e on a clean clone, each run folder took 2.3,
1.9 and 2.5 min for first at tt, slow and fast, and 5.2 min for search, in
wall time from its deck to its last log while the other runs shared the 8
cores. In the CI run of commit bf67aae, with the replica-biased core, first
took 2.3, 2.0 and 2.7 min and search 5.2 min, against the rebased budgets of
2.5 min a corner and 5 min (signoff/pending).

2. Band table and wake-up benches
=================================

The bands bench reads frequency and amplitude of all 32 codes at five tuning
levels, 160 runs from each run's operating point with a 4 mA kick, and the
wake bench runs eight codes from enable at both temperature ends. Their
settings were chosen from the runs below, all at typical on the schematic
core of that day (scratch copies of the committed decks that differ only in
their options).

2.1 Bands
---------

The bands runs were compared on codes 0, 16 and 31 at the five levels (15
runs each) against the committed settings of the first cut (gear, reltol
1e-4, 8 ps largest step, 13 ns read from 6 ns), as listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - reltol, largest step, run
     - Frequency against the tighter run
     - Amplitude
     - Kvco at 0.6 V
     - CPU for 15 runs
   * - tighter
     - 1e-4, 8 ps, 13 ns
     - reference
     - reference
     - reference
     - 68 s
   * - v1
     - 1e-4, 10 ps, 10 ns
     - -2.2 to -0.5 MHz
     - -1.3 to -0.3 %
     - +3.5 to +10.4 %
     - 53 s
   * - v2
     - 1e-3, 10 ps, 13 ns
     - -9.8 to -3.4 MHz
     - -1.0 to -0.3 %
     - -6.8 to -0.6 %
     - 35 s
   * - v3, chosen
     - 1e-3, 5 ps, 10 ns
     - +0.5 to +1.9 MHz
     - -0.9 to +0.3 %
     - -3.4 to +3.5 %
     - 45 s
   * - v4
     - 3e-4, 10 ps, 10 ns
     - -5.1 to -2.6 MHz
     - -1.4 to -0.8 %
     - -0.7 to +3.0 %
     - 39 s

The largest step sets the frequency error at reltol 1e-3, so the chosen run
keeps 5 ps and saves its time on reltol and on the shorter run.

That comparison took a run at 8 ps as its reference, which itself reads
low. It was repeated on the extracted core with the replica bias and the
17.3 um fixed capacitors, against a converged run at reltol 1e-5 with a
0.5 ps largest step (scratch copies of the bands deck that differ only in
their options, codes 0, 16 and 31 at the five levels, `signoff sim` at
typical). The results are listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - reltol, largest step, run
     - Frequency against the converged run
     - Amplitude
     - Kvco at 0.6 V
     - CPU for 15 runs
   * - converged
     - 1e-5, 0.5 ps, 10 ns
     - reference
     - reference
     - reference
     - 543 s
   * - bench
     - 1e-3, 5 ps, 10 ns
     - -3.8 to -1.8 MHz (code 0 -3.8 to -3.6, code 31 -1.9 to -1.8)
     - -0.2 to -0.1 %
     - -0.4 to -0.1 %
     - 74 s
   * - 2 ps
     - 1e-3, 2 ps, 10 ns
     - -0.6 to -0.3 MHz
     - under 0.02 %
     - -0.1 to 0.0 %
     - 184 s

The bench reads every frequency low by about 0.17 %, the same at every level
of a code, so Kvco and the split are read within 0.4 % and only the absolute
frequency moves. A 2 ps step would take the bench to about 25 min a corner,
against its budget of 10 min, so the bench keeps 5 ps, and the covered range
is held 8 MHz beyond the specification's 1850 and 2150 MHz at both ends by the
project rows coverage_centred_low and coverage_centred_high. Since the bench reads
low, the true cover_low lies up to 1.9 MHz above the figure and the true
cover_high up to 3.8 MHz above it, both inside that 8 MHz.

With the drawn buffer and prescaler in the chain, the prescaler's 45
transistors, which switch at the full rate, took one bands run from 3.8 to
6.4 s at typical, about 15 min a corner. Trapezoidal integration has no
numerical damping, so it holds the tank's frequency at a longer step. The
comparison was repeated on the extracted core, buffer and prescaler (scratch
copies of the bands deck from a `signoff sim` run at typical that differ only
in their options, codes 0, 16 and 31 at the five levels). The results are
listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - Method, reltol, largest step
     - Frequency against the converged run
     - Amplitude
     - Kvco at 0.6 V
     - CPU for 15 runs
   * - converged
     - gear, 1e-5, 0.5 ps
     - reference
     - reference
     - reference
     - 749 s
   * - gear at 5 ps
     - gear, 1e-3, 5 ps
     - -3.8 to -1.8 MHz
     - -0.2 to -0.1 %
     - -0.4 to 0.0 %
     - 98 s
   * - trap at 8 ps
     - trap, 1e-3, 8 ps
     - -2.4 to -1.1 MHz
     - -0.1 to 0.0 %
     - -0.4 to -0.2 %
     - 72 s
   * - trap at 10 ps, chosen
     - trap, 1e-3, 10 ps
     - -3.8 to -1.8 MHz
     - -0.2 to +0.1 %
     - -0.6 to -0.3 %
     - 63 s

The bands bench and the model bench's table runs take trapezoidal
integration at 10 ps, which reads the table as gear did at 5 ps, so the
coverage rows keep the same 8 MHz allowance, at two thirds of the CPU.

2.2 Wake and start-up
---------------------

The wake runs were compared on codes 0 and 31 against the first cut's
settings (gear, reltol 1e-4, 5 ps, the whole prescaler, 150 ns from enable),
as listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - Settings
     - Code 0: amplitude, settling (amplitude, frequency)
     - Code 31: amplitude, settling
     - CPU for two codes
   * - tighter
     - 1e-4, 5 ps, prescaler, 150 ns
     - 0.839 V, 16.4 ns, 14.2 ns
     - 0.731 V, 24.2 ns, 21.9 ns
     - 136 s
   * - e
     - 1e-3, 20 ps, clock load, 110 ns
     - 0.800 V, 16.6 ns, 14.3 ns
     - 0.712 V, 24.4 ns, 21.5 ns
     - 38 s
   * - f, chosen
     - 1e-3, 10 ps, clock load, 110 ns
     - 0.828 V, 16.5 ns, 14.3 ns
     - 0.726 V, 23.7 ns, 20.8 ns
     - 44 s

A 20 ps step reads the amplitude 4.6 % low, because the peak falls between
time points. The chosen run is within 1.3 % in amplitude and 0.7 ns in
settling. The prescaler was then replaced by the clock load of its first
stage (10 fF with 2 fF of wire), and the start-up bench uses the same chain.
In the CI run of commit bf67aae wake took 3.8 to 4.7 min a run of eight
codes on the extracted core, against its rebased budget of 4.5 min, and each
start-up sample 0.43 to 0.52 min against 0.5 min. With the drawn prescaler's
extraction in the chain in place of that load, the CI run of commit 552d873
took 4.5 to 5.5 min a wake run and 0.58 to 0.60 min a start-up sample
(signoff/pending).

3. Current benches
==================

The supply bench reads the active current and the frequency at code 0 and 0.3
V through the bank drivers, and the sleep bench the power-down current by
block. Their settings were chosen from the runs below at typical (supply) and
fast (sleep), on the schematic core of that day.

.. list-table::
   :header-rows: 1

   * - Bench
     - Settings
     - Figures
     - CPU
   * - supply, tighter
     - gear, 1e-4, 2.5 ps
     - 3.781 mA, 2160.5 MHz
     - 8.3 min
   * - supply
     - gear, 1e-3, 5 ps
     - 3.776 mA, 2158.3 MHz
     - 5.0 min
   * - supply, chosen
     - trap, 1e-3, 10 ps, read from 8 ns
     - 3.778 mA, 2158.4 MHz
     - 3.0 min
   * - sleep, tighter
     - gear, 1e-5, 0.2 ns
     - 4.4144 uA
     - 50 s
   * - sleep, chosen
     - gear, 1e-4, 1 ns
     - 4.4143 uA
     - 30 s

In the CI run of commit bf67aae, with the routed logic, supply took 2.7 min
and sleep 0.5 min, within their 4.5 min together.

4. Model bench
==============

The model bench's transistor runs take their settings from the benches that
they repeat, and no tighter run of the model bench itself was made. The
table runs are the bands bench's own (trapezoidal, reltol 1e-3, 10 ps step, 10 ns from the
operating point with a 4 mA kick, section 2.1), and the start-up runs use
the wake bench's settings (reltol 1e-3, 10 ps step, section 2.2) over 90 ns.
The model and the logic run in Verilator in about 2 s a corner. In the CI run
of commit bf67aae the bench took 4.4 to 4.6 min a corner, within its 5 min.
