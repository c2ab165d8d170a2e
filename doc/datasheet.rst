.. ---------------------------------------------------------------------------
.. datasheet.rst   Caytune 2 GHz LC VCO datasheet
.. ---------------------------------------------------------------------------

=======================================================
Caytune: 2 GHz LC VCO with self-calibrating band select
=======================================================

1. Description
==============

Caytune is a 1.9 to 2.1 GHz LC VCO for the integer-N synthesizer of a
duty-cycled SG13G2 receiver with a 1 MHz reference and N from 1900 to 2100.
An NMOS cross-coupled pair on a centre-tapped 4 nH inductor (Q 10, lumped,
outside the drawn core) is tuned coarsely by a five-bit binary-weighted
cap_cmim bank and finely by a pair of PMOS inversion-mode varactors. Their
gates are biased through rppd from a PMOS replica whose source sits on the
hold reference vmid (0.6 V), so that at vtune = 0.6 V every varactor sits at
the replica's inversion level over process, supply and temperature. The tail current
follows the band, from 2.4 mA at code 0 to 3.8 mA at code 31 in 0.2 mA steps
every fourth code, because the tank's loss grows as the band falls.

On the first wake after reset, the calibration logic holds the tuning line
at 0.6 V and finds the band by a binary search. For each bit it counts
divide-by-8 cycles over two reference periods and keeps the bit while
4 x count > N - offset(N), with the offset of section 8. The code is
retained through power-down, so a later wake with the same N starts in its
band and done rises within a few div8 cycles. A buffer gives the
synthesizer's divider a full-rate clock, and a three-stage TSPC prescaler
clocks the logic.

A real-number SystemVerilog model of the VCO, with parameters fitted at each
corner to the extracted core, serves the synthesizer's chip simulations.

2. Block diagram
================

The signal path is shown below. The tank core is drawn in Magic
(figure 5), and every transistor figure of this datasheet is taken on its
capacitance-only extraction.

.. code-block:: text

                vdd
                 |  centre tap
          caytune_inductor  (4 nH differential, Q 10 at 2 GHz)
          outp  |______________|  outn
          +-----+--------------+-----+
          |      caytune_core        |  drawn
          |  pair   bank   varactor  |<-- vtune (0.3 .. 0.9 V), vmid (0.6 V)
          |  tail <-- iref (100 uA)  |<-- b[4:0], en
          +-----+--------------+-----+
                |              |
          caytune_buffer --> clk (full rate)
                |
          caytune_prescaler (3 x caytune_tspc) --> div8
                |
          caytune_cal <-- ref, n[11:0], en, rst_n, recal
                |--> code[4:0] (b[4:0] through kit buffers), hold, done

3. Ports
========

The VCO's ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Function
   * - iref
     - in
     - 100 uA reference current into the tail mirror, opened in power-down
   * - en
     - in
     - Enable; low is power-down with the tail, its foot switches, the varactor bias, buffer and prescaler off
   * - vtune
     - in
     - Tuning voltage, 0.3 to 0.9 V; the frequency falls as vtune rises
   * - vmid
     - in
     - Hold reference, 0.6 V, the level that the logic's hold puts on vtune; feeds the varactor bias replica, at most 120 uA with en high and 10 nA in power-down
   * - b0 to b4
     - in
     - Bank code; a set bit adds capacitance, and b2 to b4 also step the tail current
   * - outp, outn
     - inout
     - Tank nodes
   * - clk
     - out
     - Full-rate clock for the synthesizer's divider; low in power-down
   * - div8
     - out
     - Divide-by-8 clock for the calibration logic; low in power-down
   * - vdd, vss
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V

The calibration logic's ports and their behaviour are listed below. Every
output is defined at reset and in power-down.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - Reference clock, sampled through a two-stage synchroniser on div8
   * - div8
     - in
     - Logic clock, running only while the VCO runs
   * - rst_n
     - in
     - Asynchronous reset: code 10000 (the first trial), hold 1, done 0, retained code, flag and N cleared
   * - en
     - in
     - Wake; its fall aborts a search asynchronously without touching a retained code
   * - recal
     - in
     - Read as a level at the wake: a search runs at every wake while recal is high
   * - n[11:0]
     - in
     - Divide ratio N, captured when a search starts; a different N at a wake starts a new search
   * - code[4:0]
     - out
     - Bank code, through non-inverting kit buffers to b[4:0]
   * - hold
     - out
     - Holds vtune at 0.6 V during a search
   * - done
     - out
     - The band is set

The logic's sequence is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Behaviour
   * - en rises, search needed
     - After reset, with recal high, or with n unlike the stored N. hold stays high and done low.
   * - Each bit, MSB first
     - The trial code is applied, the logic waits for a ref edge and counts div8 cycles for two ref periods, then keeps the bit if 4 x count > N - offset(N) (section 8).
   * - Search complete
     - code holds the result, hold falls, done rises and N is stored.
   * - en rises, no search needed
     - The retained code is applied and done rises within the first div8 cycles.
   * - en falls
     - Any search is aborted at once; the next wake restarts it from the MSB.
   * - ref high at the wake
     - Not taken as an edge; the edge detector starts from its first synchronised sample.
   * - ref stops inside a window
     - A count that saturates is discarded and that bit's window starts again at the next ref edge, so hold stays high and done low until a full window is counted.

4. Operating conditions
=======================

The conditions under which every limit of section 5 holds are listed below.
The sign-off runs typical, slow and fast, and `make corners` covers the
eight corners of the supply and temperature range with both process corners,
both passive corners against each process corner, and the skewed process
corners sf (1.08 V, 85 C, wcs) and fs (1.32 V, -40 C, bcs).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V, 1.2 V typical
   * - Temperature
     - -40 to 85 C, 27 C typical
   * - Reference current iref
     - 100 uA from a 1:1 PMOS mirror on vdd, two sg13_lv_pmos of 16 um by 0.5 um in four fingers set by 100 uA, as in every bench. The pin feeds the tail mirror's diode through its enable switch, so a source with less headroom at 1.08 V gives less current and less amplitude, and code 31's wake amplitude at slow and 85 C falls with it toward the 0.4 V limit.
   * - Tuning voltage vtune
     - 0.3 to 0.9 V
   * - Hold reference vmid
     - 0.6 V through at most 100 ohm, the same source that the hold switch puts on vtune; its noise reaches the frequency as vtune's does (section 6.1)
   * - Reference clock
     - 1 MHz, N from 1900 to 2100
   * - Corners of the sign-off
     - tt, 1.2 V, 27 C; slow: ss, 1.08 V, -40 C, wcs passives; fast: ff, 1.32 V, 85 C, bcs passives

5. Specification
================

The rows of the specification and the project's own rows are listed below.
Each gives its worst figure over the typical, slow and fast corners (and,
for the wake rows, -40 and 85 C at each), where it occurred, its margin to
the nearer limit, and the view that it comes from. Extracted means the
drawn blocks' capacitance-only extractions (core, buffer and prescaler),
with the bank drivers as kit schematics. The figures come from the CI run of
commit 9aca5fb (`.ci/run` on a clean clone), and the table is written by
scripts/datasheet_table.py from that run's values.csv.

.. include:: datasheet_table.rst

model_agreement compares the model with the model bench's own transistor
runs at a 10 ps trapezoidal step, which read the tank 2 to 4 MHz low
(doc/cpu.rst, section 2.1); the model carries that offset. current_active
is measured at code 0 and 0.3 V, where the tail current is least; lower
bands draw more. The first decision is right at every corner, and at slow
also at each of five phases of the reference over one div8 period
(first_decision_phases), where code 16 runs less than one count above
N x fref (section 8).

bias_generator_noise is a project row and is not met at any corner: the
replica bias puts 6.8 to 8.3 nV/sqrt(Hz) on both gates at 1 MHz against
5 nV/sqrt(Hz). It stands in signoff/pending with three recorded attempts
(doc/failures.rst 1.25), and its share of the phase noise, -126 dBc/Hz at
1 MHz, is within the -110 dBc/Hz stretch row (section 6.1). The stretch rows
(phase_noise, a Leeson estimate from .noise, and calibration_sweep) gate
nothing and are both met. The logic rows have no analog corner and run
once.

6. Band table and tuning
========================

The band table is measured by the bands bench on the extracted core with
its buffer load: every code at 0.3, 0.55, 0.6, 0.65 and 0.9 V, each run from
its own operating point with a 4 mA kick and measured over seven cycles
after 4 ns. The coverage, span and Kvco at each corner are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 28 14 20 22

   * - Corner
     - Covered range, 0.3 to 0.9 V
     - Least span
     - Kvco at 0.6 V
     - Amplitude, every code and level
   * - tt
     - 1752 to 2242 MHz
     - 2.337 steps
     - 74.3 to 124.8 MHz/V
     - 0.758 to 0.881 V
   * - slow
     - 1678 to 2168 MHz
     - 2.293 steps
     - 86.8 to 139.2 MHz/V
     - 0.572 to 0.737 V
   * - fast
     - 1834 to 2324 MHz
     - 2.394 steps
     - 69.9 to 122.6 MHz/V
     - 0.906 to 0.975 V

The frequency falls as vtune rises. Kvco is largest at code 0 and least at
code 31, because it scales with the cube of the frequency. Applying the
search to each corner's table for every N from 1900 to 2100 leaves no N
outside its chosen band (rule_misses 0). The split, the fraction of a band's
0.3 to 0.9 V tuning that lies below 0.6 V, is 0.530 to 0.552 at typical, and
the project rows hold it within 0.05 of that at every corner. On the corner
grid of `make corners` (doc/corners.rst, thirteen points with the skewed
process corners, run on commit ae2689e, extracted core, buffer and
prescaler) the split is 0.493 to 0.595, the search margin 5.44 to
7.75 MHz, the covered range reaches down to 1834 to 1838 MHz at the points
with bcs passives and up to 2159 to 2167 MHz at those with wcs passives, and
Kvco is at most 138.7 MHz/V.

Figures 1 to 4 are drawn by scripts/datasheet_plots.py from the run folders
of the CI run of commit bf67aae.

.. figure:: plots/bands.png

   Figure 1. Frequency against vtune for all 32 codes at slow, typical and fast, extracted core, bands bench in the CI run of commit bf67aae. The grey band is 1.85 to 2.15 GHz.

.. figure:: plots/kvco.png

   Figure 2. Kvco at 0.6 V against code at slow, typical and fast, extracted core, bands bench in the CI run of commit bf67aae, with the 30 and 150 MHz/V limits.

6.1 Varactor bias
-----------------

The varactor gates are biased through their rppd resistors from a node held
by a replica: a PMOS with the varactor's length and n-well, its source on
vmid and its gate and drain on the bias node, carrying about 36 uA from a
1:1 weak-inversion mirror set by an rppd from vdd. At vtune = vmid the
varactors sit at the replica's inversion level whatever the threshold, so the
tuning window stays centred on 0.6 V. The mirror draws the replica's whole
current from vmid, and in power-down footer switches open both of its legs,
so vmid then feeds only leakage. The varactor_bias bench runs the varactor
cell with its generator in the extracted core, with the tail off, from
power-down through en. Its figures in the CI run of commit bf67aae (extracted
core) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Bias level, en high
     - 99.3 mV
     - 64.1 mV
     - 137.3 mV
   * - Gate error 80 ns after en (row: at most 20 mV)
     - 0.005 mV
     - 4.44 mV
     - under 0.001 mV
   * - vmid current, en high (row: at most 120 uA)
     - 35.9 uA
     - 22.8 uA
     - 52.0 uA
   * - vmid current in power-down (row: at most 10 nA)
     - 0.017 nA
     - 0.001 nA
     - 0.68 nA
   * - Generator current, vdd and vmid (row: at most 120 uA)
     - 78.0 uA
     - 53.3 uA
     - 107.7 uA
   * - Generator noise at 1 MHz (row: at most 5 nV/sqrt(Hz))
     - 7.83 nV/sqrt(Hz)
     - 6.82 nV/sqrt(Hz)
     - 8.33 nV/sqrt(Hz)
   * - vmid's 100 ohm source at the gates, 1 MHz
     - 1.31 nV/sqrt(Hz)
     - 1.10 nV/sqrt(Hz)
     - 1.46 nV/sqrt(Hz)

The generator's noise is over its project row of 5 nV/sqrt(Hz) and stands in
signoff/pending (doc/failures.rst 1.25). Noise on vmid reaches the gates at
unity gain and moves the frequency exactly as vtune does, so the noise
required of the hold reference is given as a sensitivity equal to Kvco:
L(1 MHz) = 20 log10(Kvco v / (sqrt(2) x 1 MHz)) for a density v on vmid. At
the largest Kvco at typical, 124.8 MHz/V (bands bench, extracted core, same
run), 1 nV/sqrt(Hz) on vmid gives
-141.1 dBc/Hz at 1 MHz.

The phase-noise estimate of the noise bench sums four terms at 1 MHz: the
tank's noise current (Leeson, no flicker corner), each gate's rppd, the
generator and vmid's source, the last three through the bench's own Kvco at
code 16 and 0.6 V (90.6, 104.5 and 86.7 MHz/V at typical, slow and fast).
The terms in the CI run of commit bf67aae (extracted core) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term (dBc/Hz at 1 MHz)
     - tt
     - slow
     - fast
   * - Tank
     - -123.8
     - -123.5
     - -123.7
   * - Gate resistors
     - -128.5
     - -127.9
     - -128.5
   * - Bias generator
     - -126.0
     - -125.9
     - -125.8
   * - vmid's 100 ohm source
     - -141.6
     - -141.8
     - -140.9
   * - pn_1mhz, sum
     - -120.9
     - -120.6
     - -120.7

7. Wake-up
==========

The wake bench enables the core and buffer with the code retained, starting
from a seeded noise current into one tank node, at codes 0, 3, 4, 15, 16,
27, 28 and 31 (the ends of each tail-current step), for 110 ns, at -40 and
85 C at every corner. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Final amplitude
     - Amplitude within 10 %
     - Frequency within 0.5 %
   * - tt
     - 0.739 to 0.812 V
     - 15.2 to 30.0 ns
     - 6.6 to 26.6 ns
   * - slow
     - 0.521 to 0.689 V
     - 17.9 to 50.5 ns
     - 10.9 to 30.9 ns
   * - fast
     - 0.861 to 0.970 V
     - 13.0 to 21.4 ns
     - 5.5 to 19.3 ns

The least amplitude is code 31 at slow and 85 C, and the largest code 28 at
fast and -40 C (figure 3). The start-up bench runs code 31 at typical over
ten fixed-seed mismatch samples and reads 0.741 to 0.776 V, settled within
21.9 to 23.3 ns.

.. figure:: plots/wake.png

   Figure 3. Wake-up with the code retained at the largest and least final amplitude of the wake runs, extracted core, wake bench in the CI run of commit bf67aae.

8. Calibration
==============

With hold high the tuning line is held at 0.6 V. For each of the five bits
the logic applies the trial code, waits for the next synchronised ref edge,
counts div8 cycles over two reference periods and decides. With a 1 MHz
reference a search takes about 1 us to the first edge, then 2 us a count
and up to 1 us to each next edge, 15.1 us at most. After a wake with hold
re-asserted, the first count waits two more reference periods so that a
released tuning line can return to 0.6 V.

A count can be one off, which is 4 MHz at a 1 MHz reference. The offset is
given below. From N = 1024 it is floor(N/256) + floor(N/1024), 8 to 10 MHz
over the N range, which places the chosen band so that N lies inside it
between 0.3 and 0.9 V even when the count is one high. The bands bench
applies the search to its own transistor table for every N from 1900 to
2100 (rule_misses and rule_margin_mhz in section 5).

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - N
     - offset(N)
     - Threshold T, the bit kept while 4 x count > T
   * - 0 to 3
     - 4
     - 0
   * - 4 to 1023
     - 4
     - N - 4
   * - 1024 to 4095
     - floor(N/256) + floor(N/1024)
     - N - offset(N)

Below N = 1024 the offset is one count, so a count one low never drops a
trial that runs above N x fref. The specification's first-decision row runs
at a 10 MHz bench reference with N = 185, where one count of the window is
40 MHz and code 16 runs 0.42 counts above N x fref at slow (1866.6 MHz
against 1850 MHz). There a count of 46 (1840 MHz) keeps the MSB, so the
first decision does not depend on where the reference edges fall against
div8. The first bench runs at slow with the reference's first edge stepped
by 1 ns over one div8 period (first_decision_phases), and `make corners`
runs the same five phases at every point of the grid.

The model's calibration at N = 2000, with the logic's RTL driving the model
and a 1 MHz reference, is listed below (`make model`, model bench, each
corner's own parameters). The tuning voltage is the one at which the model
gives 2.0 GHz in the chosen band.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Enable to final code
     - Final code
     - Tuning voltage at 2.0 GHz
   * - tt
     - 14.89 us
     - 12
     - 0.617 V
   * - slow
     - 14.89 us
     - 7
     - 0.664 V
   * - fast
     - 14.89 us
     - 18
     - 0.596 V

`make cal-sweep` calibrates the model to every N from 1900 to 2100 at the
three sign-off corners and at the twelve other points of the corner grid,
each with parameters fitted to that point's own runs of the extracted core.
Every N lands in its band at every point, and calibration takes 14.89 us at
N = 2000 with tuning voltages from 0.594 to 0.696 V (doc/cal_sweep.rst). The
time is the same at every point, because the search waits for ref edges and
en rises at the same phase of ref.

.. figure:: plots/calibration.png

   Figure 4. Calibration at N = 2000 with a 1 MHz reference, model with the typical parameters driven by the logic's RTL, model bench at tt in the CI run of commit bf67aae.

9. Model
========

The model, caytune_vco_model in rtl/caytune_vco_model.sv, runs in Verilator
and Icarus. It reads one parameter file at start-up (parameter PARAMS, or
the plusarg +vco_params=FILE), and the model bench writes that file at each
corner from runs of the extracted core. The files of the sign-off corners
are kept in model/ by `make model`.

The model's ports are listed below. Every output is defined in power-down.

.. list-table::
   :header-rows: 1
   :widths: 13 11 9 67

   * - Port
     - Direction
     - Type
     - Function
   * - en
     - in
     - logic
     - Enable. The envelope grows from its start level after en rises.
   * - code[4:0]
     - in
     - logic
     - Bank code
   * - vtune
     - in
     - real
     - Tuning voltage in V
   * - clk
     - out
     - logic
     - Tank clock, rising at every tank cycle once the envelope would clock the buffer. It is low while en is low.
   * - div8
     - out
     - logic
     - Toggles at every fourth rising edge of clk, so it stays locked to clk at one eighth of its rate. It is low while en is low.
   * - amp
     - out
     - real
     - Differential peak amplitude of the tank in V
   * - freq
     - out
     - real
     - Tank frequency in MHz at the present code and vtune, 0.0 while en is low

The tank capacitance is

    C(code, vtune) = C0(vtune) + sum over set bits k of S_k(vtune) + R(vtune) q(code)

where C0 is the tank at code 0 (fixed capacitors, pair, buffer load and the
varactor's large-signal capacitance), S_k the step of bit k, and R what code
31 holds beyond its five bits. q is zero at code 0 and at each single bit
and one at code 31, (x^2 - sum of x_k^2) / (1 - sum over all k of x_k^2),
with x_k the share of bit k in the whole bank and x the share of the code.
Each curve is a monotone cubic (Fritsch-Carlson slopes) through its values
at 0.3, 0.55, 0.6, 0.65 and 0.9 V, and straight beyond them. The frequency
is f = 1 / (2 pi sqrt(L C)) with L = 4 nH.

The final amplitude is A = (2/pi) I Rp, with the tail current
I = 2.4 mA + 0.2 mA x code[4:2] and 1/Rp = Rs / (2 pi f L)^2 + G0 + sum over
set bits k of G_k, where Rs = 5.03 ohm is the inductor's series resistance.
After en rises the envelope grows as a van der Pol oscillator,

    a(t) = A / sqrt(1 + ((A / a0)^2 - 1) exp(-2 t / tau))

with tau taken between its values at codes 0 and 31 by the code's share of
the bank. clk and div8 stay low until a(t) reaches the amplitude at which
the buffer first follows the tank. From then on a phase accumulator counts
tank cycles at the frequency of each moment, and a change of code or vtune
between edges moves the next edge without a phase step. clk rises at each
whole cycle and falls half a cycle later, and div8 toggles at every fourth
rise. The parameter file's keys are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Key
     - Unit
     - Source
   * - inductance, series_r
     - H, ohm
     - The lumped inductor, 4 nH and Q 10 at 2.0 GHz
   * - levels
     - V
     - Tuning levels of the fit runs
   * - c_zero, step_0 to step_4, interaction
     - F
     - 1 / (L (2 pi f)^2) of codes 0, 1, 2, 4, 8, 16 and 31 at each level, 10 ns from their operating points with a 4 mA kick
   * - tail_base, tail_step
     - A
     - Tail mirror ratio, 24 fingers and 2, 4 and 8 more on b2, b3 and b4
   * - loss_zero, loss_0 to loss_4
     - S
     - Least-squares fit of (2/pi) I / A less the inductor's loss over the same 35 runs
   * - tau_zero, tau_full, start_amp
     - ns, V
     - Straight-line fit of log((A/a)^2 - 1) against time over 5 to 80 % of the final amplitude, codes 0 and 31 from a 6 fC kick 2 ns after en, 70 ns
   * - buffer_amp
     - V
     - Envelope at the first clk edge after which clk follows the tank, the larger of codes 0 and 31

The model is judged at each corner against its own transistor runs, at a
10 ps trapezoidal step that reads the tank 2 to 4 MHz low (doc/cpu.rst,
section 2.1), so the model carries that offset against the circuit. It is
judged on all 32 codes at 0.6 V, of which 25 were never used to set it,
the tuning gain at 0.6 V of codes 0 and 31 (the model's local slope against
the transistors' slope from 0.55 to 0.65 V), and the settling time of codes
0 and 31 from the same small kick. The results of the model bench in the CI
run of commit bf67aae are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Frequency error, worst code
     - Kvco, code 0 and 31 (model, transistors)
     - Settling, code 0 and 31 (model, transistors)
     - Amplitude error, worst code
   * - tt
     - 0.086 % (code 23)
     - 125.1, 124.6 and 74.7, 74.3 MHz/V
     - 14.8, 15.3 and 20.5, 21.0 ns
     - 0.42 %
   * - slow
     - 0.069 % (code 23)
     - 140.0, 139.2 and 87.9, 86.9 MHz/V
     - 17.1, 18.1 and 27.7, 27.1 ns
     - 0.46 %
   * - fast
     - 0.067 % (code 23)
     - 123.7, 122.6 and 69.9, 69.9 MHz/V
     - 13.1, 13.6 and 17.0, 17.5 ns
     - 0.34 %

The worst code is 23 at every corner, the last code before the tail current
steps at code 24. The model's Kvco is its slope from 0.598 to 0.602 V and
reads 0.0 to 1.2 % above the transistors' secant over 0.1 V. Over 0.59 to
0.61 V it read 3 to 7 % high, because the cubic's slope moves within 10 mV
of a level.

The model leaves out phase noise and any frequency pulling while the
envelope grows. Its start level a0 is the bench's kick and not the tank's
noise, so the model settles in 15 to 25 ns where the transistors, started
from noise in the wake bench, take up to 51 ns. Outside 0.3 to 0.9 V the
varactor curve is only extrapolated.

10. Power-down current
======================

The supply currents in the CI run of commit 9aca5fb are listed below. Active
current is measured at typical with the VCO at code 0 and 0.3 V, where the
tail current is least (lower bands draw more), with the bank drivers and the
routed logic; power-down current at fast with the code retained and vmid
held at 0.6 V through 100 ohm.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Value
     - Limit
     - Corner
   * - Active supply current, code 0
     - 4.209 mA
     - 10 mA
     - tt
   * - Power-down supply current, vdd and the magnitude of the vmid current
     - 3.803 uA
     - 5 uA
     - fast

The power-down current by block, from the same sleep run, is listed below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Block
     - Current at fast
   * - Calibration logic, 471 cells, routed
     - 2.829 uA
   * - Bank switch bias, varactor bias reference and tail enable
     - 0.365 uA
   * - Buffer
     - 0.334 uA
   * - Tail and reference switch
     - 0.136 uA
   * - Prescaler
     - 0.061 uA
   * - Bench fixtures
     - 0.048 uA
   * - Bank drivers
     - 0.030 uA
   * - Varactor wells
     - under 0.001 uA
   * - Hold reference vmid, magnitude
     - under 0.001 uA

The power-down state and each block's leakage path are described in
doc/power_down.rst.

11. Layout
==========

The core measures 202.4 x 352.1 um (71265 um2). It is placed by one Magic
script, layout/caytune_core.tcl, with the kit's device generators, and every
size is read from the netlisted leaf cells. The rows run from the tail mirror
at the bottom, through the varactor bias (its sink mirror, enable inverter,
reference resistor and footers) and the gate resistors, the varactor pair
with its replica on the centre line, and the cross-coupled pair, to the bank
bit by bit with bit 0 nearest the MIM arrays, each bit's two halves mirrored
about the centre line. The replica is split into two halves placed outside
the varactor pair in the same n-well, with the varactors' 3 um fingers and
1 um length in the same orientation and a dummy at each end of the row. The
pair, the tail mirror and the varactor bias's mirror are interdigitated with
dummies at both ends. outp and outn run as TopMetal1 spines over the outer MIM columns,
mirrored about the centre line, to the inductor's pins at the top edge.

The core passes the kit's KLayout DRC deck, netgen LVS against
build/lvs/caytune_core.spice, and the project's own script for LU.b and the
wide-metal spacing rules (scripts/layout_rules.py), in the configuration
signoff/caytune_core.toml. The benches simulate its capacitance-only
extraction with each device's fingers joined as m copies of one finger.

.. figure:: layout.png

   Figure 5. Layout of caytune_core, drawn by scripts/layout_png.py from the GDS of `make layout`.

The drawn blocks and their areas, from the sign-off runs of their own
configurations, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 22 58

   * - Block
     - Area
     - Layout
   * - caytune_core
     - 71265 um2
     - layout/caytune_core.tcl, rows mirrored about the centre line
   * - caytune_buffer
     - 2016 um2
     - layout/caytune_buffer.tcl, the inp chain drawn once and copied mirrored as the inn chain
   * - caytune_prescaler
     - 656 um2
     - layout/caytune_prescaler.tcl, three identical TSPC stages stacked, each as a standard-cell column

The buffer is drawn with each side's chain as one column a stage, NMOS under
PMOS with the stage's input link and output bar between them, stage 1
outermost and the clk driver next to the centre line, so that every chain
node carries 4.6 to 7.7 fF of wiring. The inn side is the inp side copied
and flipped about the centre line, so both sides load the tank alike. The
latch between the two stage-3 outputs crosses the centre line on Metal3 at
two heights. The prescaler's stages are stacked, each stage's q reaching the
next stage's clk by a short Metal4 jog, with 60 fF of wiring in all. Both
pass the kit's KLayout DRC deck, netgen LVS and the project's LU.b and
wide-metal script in their own configurations, signoff/caytune_buffer.toml
and signoff/caytune_prescaler.toml.

.. figure:: buffer_layout.png

   Figure 6. Layout of caytune_buffer (inp and inn at the top edge), drawn by scripts/layout_png.py from the GDS of `make layout`.

.. figure:: prescaler_layout.png

   Figure 7. Layout of caytune_prescaler (clk at the bottom, div8 at the top), drawn by scripts/layout_png.py from the GDS of `make layout`.

12. Verification and CI
=======================

Four sign-off configurations are run by `signoff`, the project's sign-off
tool, which the machine provides; only its last line SIGNOFF PASS is signed
off. signoff/caytune.toml, of kind models, judges every row above on the
extracted core, buffer and prescaler. signoff/caytune_core.toml,
signoff/caytune_buffer.toml and signoff/caytune_prescaler.toml, of kind
analog, judge each drawn block's DRC, LVS, extraction and its own row
(core_cover_high, buffer_duty at 40 to 60% and prescaler_fmax at 2600 MHz or
more). Five planted faults, each a patch applied to a copy, must make their
rows fail: the bank drivers made inverting (supply's driver_cover_high), a
varactor resistor wired to the wrong gate in the core's layout script (LVS),
the buffer's inn-side feedback resistor joined to the inp side's gate in
its layout script (LVS), bit
3's unit capacitor of the wrong size (the model bench's calibration_in_band,
which reads 1.2 V, the end of the model's search range, at tt) and the decision's sense inverted in the logic (the
logic bench's failures).

The CPU time of each bench is listed below, from the CI run of commit
9aca5fb, against its budget for one run on one core. Each figure is the
wall time of that run's folder while the other runs shared the eight cores.

.. list-table::
   :header-rows: 1
   :widths: 22 40 18 20

   * - Bench
     - Runs
     - Budget
     - CPU in CI
   * - bands
     - 32 codes at five tuning levels, 10 ns each
     - 10 min a corner
     - 10.2 to 12.5 min
   * - first
     - Whole circuit, 10 MHz reference, N = 185, 0.37 us, at tt, slow and fast and at five reference phases at slow
     - 2.5 min a run
     - 2.7 to 3.2 min, and 1.8 to 1.9 min a phase
   * - search
     - Whole circuit, 20 MHz reference, N = 94, typical only
     - 5 min
     - 6.4 min
   * - wake
     - Eight codes, 115 ns each, at -40 and 85 C
     - 4.5 min a run
     - 5.7 to 7.3 min
   * - startup
     - Code 31, one mismatch sample
     - 0.5 min a sample
     - 0.67 to 0.95 min
   * - supply and sleep
     - Active at typical, power-down at fast
     - 4.5 min together
     - 4.0 and 0.85 min
   * - model
     - 62 transistor runs and the model with the logic
     - 5 min a corner
     - 4.3 to 5.3 min
   * - buffer_loop, noise and varactor_bias
     - .ac loop gain, .noise with every term, the varactor bias
     - 1 min in all
     - 0.32 to 0.42 min a corner
   * - drawn core
     - DRC, LVS, extraction and core_top
     - 1 min
     - 1.1 min
   * - drawn buffer
     - DRC, LVS, extraction and buffer_top
     - 3 min
     - 2.0 min
   * - drawn prescaler
     - DRC, LVS, extraction and prescaler_top
     - 3 min
     - 3.8 min
   * - logic bench and flow
     - Flow (in the build, two threads), logic bench, logic_cases
     - 6 min in all
     - 2.2, 1.5 and 1.3 min
   * - planted faults
     - supply at tt, two LVS, model at three corners, logic bench
     - 20 min in all
     - 3.5, under 0.3, 14.2 and 1.4 min

The whole CI run (`time .ci/run` on a clean clone of commit 9aca5fb, 8
cores) took 30 min 16 s of wall time and 155.3 core-minutes of CPU (153.4
user, 1.9 system), against 30 minutes and 150 core-minutes, which stands in
signoff/pending with every bench that ran over its budget. The bands deck, unchanged
since the run of commit 552d873 (116.6 core-minutes), took 10.2 min at
typical alone on the machine that day against 9.3 min under load in that
run, and one run's CPU figures vary by about a quarter on this machine.
