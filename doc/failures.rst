.. ---------------------------------------------------------------------------
.. failures.rst   design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=====================
Caytune design notes
=====================

1. Design failures
==================

Each entry gives what was seen, the cause and the fix. Every figure is from a
schematic-level simulation at the typical corner unless stated: scratch
netlists of the core before its cells were entered in xschem (1.1, 1.2 and
attempt 1 of 1.4), scratch copies of the bench decks (the operating point
of 1.3, and 1.6 and 1.7), and `signoff sim` runs of the benches (the
amplitude of 1.3, attempt 2 of 1.4, and 1.5).

1.1 Tank far above its band
---------------------------

The first core, with the bank, varactor and pair alone on the 4 nH inductor,
oscillated at 5.7 GHz at code 0. The switched bank adds capacitance only when
a bit is set, and the off state of 31 units is about 0.11 pF, so nothing set
the 1.24 pF needed at code 0. A fixed differential capacitance of two
antiparallel cap_cmim was added to the bank cell.

1.2 Bank loss in the off state
------------------------------

With 0.3 / 0.5 um bias devices the off unit showed 20 uS of differential
loss, which over 31 units is a 1.6 kohm parallel loss at code 0. The bias
devices load the floating switch nodes through the MIM. They were made
0.15 / 3 um, which gives 1.9 uS per unit and keeps the on-state Q at 47.

1.3 Tail starved by its own enable switch
-----------------------------------------

The first tail passed iref through a single 2 um NMOS. With its source at
the 0.6 V mirror gate and body effect, the switch dropped 0.45 V, the bench
mirror went into triode and the tail ran at 1.1 mA, so the amplitude at code
0 was 0.43 V. The switch is now a transmission gate (the PMOS half passes the
0.6 V level) and the reference device was widened to 4 um. The bench's PMOS
mirror was also widened from 4 / 1 um to 16 / 0.5 um, because at 100 uA it
needed 1.14 V of gate drive and left no headroom for the pin.

1.4 Varactor transition below the middle of the tuning range
-------------------------------------------------------------

The PMOS varactor's capacitance rises between 0.35 and 0.6 V of vtune, with
its steepest point near 0.48 V at every channel length tried (0.13 to 3 um),
because the gate sits at vss and the threshold with the n-well on vdd is
about 0.45 V. The tank swing spreads the transition but does not move it.
The band therefore tunes much more from 0.3 to 0.6 V than from 0.6 to 0.9 V.
The attempts are listed below. Attempt 1 was a scratch netlist of the core
at typical, attempt 2 the schematic bands bench at typical.

=======  ========================  ======================  =====================
Attempt  Varactor (per side)       Kvco at 0.6 V, code 0   0.6 to 0.9 V, mid band
=======  ========================  ======================  =====================
1        44 um / 1 um, 28 um MIM   180 MHz/V               0.74 step (code 16)
2        22 um / 1 um, 20 um MIM   118 MHz/V               0.56 step (code 11)
=======  ========================  ======================  =====================

The budget asks for 1.1 band steps above 0.6 V, which attempt 2 misses. The
span and Kvco rows are judged by the bands bench; the in-band calibration row
needed the model, which was not built then. The gate bias point was the lever
left, and with the gate bias at vdd / 12 and the offset of note 1.10 the model's
calibration at N = 2000 now ends at 0.55 to 0.69 V (calibration_in_band, CI
run of commit 7dd9fae).

1.5 Power-down current over its limit at fast
---------------------------------------------

The sleep bench read 5.40 uA at the fast corner (ff, 1.32 V, 85 C) against
the 5 uA limit, from the schematic with the synthesised logic on the measured
vdd. A run of the logic netlist alone after reset draws 3.14 uA at that
corner, against 2 uA in the budget, and the VCO chain with its bank drivers
draws the other 2.2 uA. The logic is 382 cells, 90 of them flip-flops, so its
leakage is the first place to work. The row stays open in signoff/pending
with this first figure; no further attempt has been made yet.

1.6 Whole-circuit runs slower than planned
------------------------------------------

The first search run at typical did not finish within the tool's 30 minutes.
The seeded start current was a trrandom source with a 10 ps step, and each of
its breakpoints cut the time step, about 30 % of the run time over the first
80 ns. The source now steps at 100 ps with the same noise density up to
5 GHz, the first window starts 100 ns earlier, and the search bench is given
60 minutes.

1.7 Top bands read before their amplitude settled
-------------------------------------------------

With a 300 uA kick, code 31 reached only 0.27 V in the 13 ns bands run,
against 0.50 V after 40 ns, and its frequency read 8 MHz low. The top codes
have the least loop gain and grow slowly. A 4 mA kick starts the tank near
its final amplitude, and code 31 then reads within 0.1 % of the 40 ns value.

1.8 Amplitude spread over bands, process and temperature
--------------------------------------------------------

With one tail current for every code, no value fits 0.45 to 1.0 V. The
inductor's loss grows as the band falls, and the switches lose more when hot,
so the amplitude per mA at code 15 is 0.17 V at ss, 1.08 V, 85 C against
0.41 V per mA at code 0 at ff, 1.32 V, -40 C. A first fix stepped a 2.4 mA
base by b4 (0.8 mA) and by b3 within b4 (0.8 mA), as three groups. Code 15
then reached 0.415 V at ss, 1.08 V, 85 C, while code 0 reached 0.974 V at ff,
1.32 V, -40 C, a ratio that no single current for codes 0 to 15 can serve.
The tail now has four finger sets: 24 fingers always, 3 on b3, 8 on b4 and 2
more on b3 with b4, which gives 2.4, 2.7, 3.2 and 3.7 mA for the four quarters
of the code range. The figures below come from a scratch deck of the core with
its buffer load, started by a 2 mA kick and read between 35 and 40 ns,
reltol 1e-3, schematic.

.. list-table::
   :header-rows: 1

   * - Code
     - Tail current
     - ff, 1.32 V, -40 C, bcs
     - ss, 1.08 V, 85 C, wcs
   * - 0
     - 2.4 mA
     - 0.976 V
     - 0.681 V
   * - 7
     - 2.4 mA
     - 0.852 V
     - 0.542 V
   * - 8
     - 2.7 mA
     - 0.940 V
     - 0.606 V
   * - 15
     - 2.7 mA
     - not run
     - 0.495 V
   * - 16
     - 3.2 mA
     - 0.974 V
     - 0.599 V
   * - 23
     - 3.2 mA
     - 0.882 V
     - 0.497 V
   * - 31
     - 4.0 mA (three-group tail)
     - 0.978 V
     - 0.505 V

The bands bench prints the least and largest amplitude over every code and
tuning level. The four finger sets were later replaced by a current that
steps at every fourth code (1.14).

1.9 Kvco over its limit at slow after the tail change
-----------------------------------------------------

With the stepped tail, code 0 runs at 2.4 mA instead of 2.7 mA, and its
smaller swing averages the varactor's C-V less. Kvco at code 0 at the slow
corner rose to 152.8 MHz/V against the 150 MHz/V limit, in a scratch run of
the bands deck on codes 0, 16 and 31 (reltol 1e-3, 5 ps, schematic). At the
same time the fast corner tuned only 8 MHz from 0.6 to 0.9 V at code 16,
because the varactor's threshold falls when hot, while the slow corner
already had its steepest point near 0.6 V. The varactor is now 20 um wide
(was 22 um) with its gates biased at vdd / 12 by a switched rppd divider in
the varactor cell, which is open in power-down. Full bands tables of that
variant with an ideal vdd / 12 source (reltol 1e-3, 5 ps, schematic) gave a
Kvco of 66 to 141 MHz/V over the three corners and 15 to 24 MHz of tuning
from 0.6 to 0.9 V at fast. Two varactor halves with gate biases 0.1 V apart
(2 x 11 um at vdd / 24 and vdd / 8) gave 2.31 steps of span for 153 MHz/V at
code 0, slow, against 2.20 steps for 141 MHz/V, so the split buys no span per
unit of Kvco here and was not kept.

1.10 Search rule margin under 5 MHz
-----------------------------------

The search keeps a bit while 4 x count > N - offset(N). For every N from 1900
to 2100 the chosen band must hold N between 0.3 and 0.9 V with each count as
it is and one high (rule_misses), and the least distance to a band edge is
rule_margin_mhz, with a project limit of 5 MHz. The margin is bounded by half
of (span - step) less the 4 MHz of one count, about 5 to 6 MHz at a span of
2.2 steps, and the varactor's centre moves with temperature, so the slow
(cold) and fast (hot) corners pull the best offset in opposite directions.
The attempts are listed below, each on full bands tables of the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Varactor and tail
     - Offset
     - Margin, tt / slow / fast
   * - 1
     - 22 um, gates at vss, 2.7 mA tail (bands bench, 8 ps, reltol 1e-4)
     - N/128 + N/512
     - 6.67 / 7.30 / 4.62 MHz
   * - 2
     - 22 um, gates at vss, stepped tail (scratch deck, 10 ps, reltol 1e-3, fast only)
     - N/128 + N/512
     - fast 1.49 MHz
   * - 3
     - 20 um, gates at vdd / 12, stepped tail (scratch deck, 5 ps, reltol 1e-3)
     - N/256 + N/512
     - 6.36 / 3.95 / 5.53 MHz
   * - 3
     - same tables
     - 9 MHz
     - 5.86 / 4.95 / 4.53 MHz
   * - 4
     - 24 um at vdd / 12, tail stepping 0.2 mA every fourth code, trimmed bank (bands bench on the extraction, 5 ps, reltol 1e-3)
     - N/256 + N/1024
     - 7.01 / 4.80 / 4.13 MHz

On the tables of attempt 3 the best offset chosen separately for every N
would give 6.53 MHz, but it jumps between 1 and 17 MHz from one N to the
next, so no offset built from shifts follows it. On the tables of attempt 4,
N/128 + N/512 misses 9, 28 and 6 values of N, and a constant 8 MHz gives the
same margins as N/256 + N/1024, which misses none. The row stayed open with
the figure of attempt 4 until the gates were biased from the replica (1.24).
With the same offset the margin is then 6.64, 6.90 and 6.63 MHz at typical,
slow and fast and 5.25 to 7.96 MHz over the thirteen points of make corners
(bands bench on the extraction, 5 ps, reltol 1e-3), because the split no
longer moves with temperature, and the row is met.

1.11 Uneven bank steps on the extracted core
--------------------------------------------

On the first extraction of the drawn core, the bank's step per unit fell
from 27.1 fF in the schematic to 18.7 fF for bit 0 and 25.1 fF for bit 4
(tt, 0.6 V, from the bands table converted to tank capacitance), so the step
from code 7 to 8 read 29.5 MHz against 16.2 MHz for code 0 to 1, and the least
span fell to about 1.4 steps. The switch rows sat at the bottom of the core
and the MIM arrays filled from bit 4, so bit 0's switch nodes carried wires
of about 200 um to the top array row. That fixed load, in series with the
unit MIM when the switch is off, costs a small bit most of its step. The
bank's switch rows now sit right under the arrays with bit 0 nearest, and the
arrays fill from bit 0. A scratch deck of codes 0, 1, 2, 4, 8 and 16 on the
new extraction then gave 24.0, 24.2, 24.3, 24.9 and 25.1 fF per unit at tt
(27.2 to 28.1 fF at slow).

1.12 Power-down current
-----------------------

The sleep bench read 5.39 uA at fast against the 5 uA limit, 3.20 uA of it the
logic and 1.48 uA the tail mirror, whose 40 fingers leak from src with their
gate clamped at vss. The logic was cut to 354 cells and 53 flip-flops (binary
state code with weight-2 codes for the states that write retained registers,
one N register, the counter preset from the limit, single-drive cells without
the leakiest types), and it reads 2.22 uA. Foot switches now open the mirror's
sources in power-down (192 / 0.13 um under the tail fingers and 8 / 0.13 um
under the reference, so both feet sit near 10 mV at the mirror ratio). The
sleep bench then read 3.08 uA at fast (extracted core, sleep bench,
`signoff sim` at the fast corner). doc/power_down.rst gives the table by
block.

1.13 Extracted core too slow to simulate
----------------------------------------

Magic extracts every finger as its own device, 421 MOS in the core against
about 40 in the schematic, and a bands run on that netlist took about 19 s, or
50 minutes a corner. The extraction is now simulated with each device's
fingers joined as m copies of one finger (scripts/merge_fingers.py), which
keeps every parasitic capacitor and the per-net junction areas. Joining them
as ng fingers instead read 1.6 % high in frequency (core_top at tt, 2279.2
against 2242.9 MHz), because the kit's model divides a given junction area by
ng; in a two-finger check at 0.6 V the drain read 2.60 fF with ng = 2 against
3.00 fF for the two fingers and for m = 2. With m copies core_top read 2243.4
MHz, against 2242.9 MHz on the per-finger extraction.

1.14 Frequency steps at the tail-current boundaries
---------------------------------------------------

On the extracted core with the four-set tail, the band step from code 15 to
16 read 18.8 MHz at slow against 14.6 and 14.1 MHz on either side, and 7 to 8
and 23 to 24 were also high, so the least span fell to 1.58 steps at slow
(1.67 at tt, 1.60 at fast) against the limit of 2 (bands bench on the
extraction, every corner). The current rose by up to 0.5 mA at those codes,
the amplitude by about 15 %, and the varactor's large-signal capacitance
moved with it. Away from those codes the span was about 2.1 steps, while Kvco
peaked at 116.7 MHz/V, because the wiring's capacitance dilutes the varactor.
The tail now steps by 0.2 mA at every fourth code (2, 4 and 8 fingers on b2,
b3 and b4, 2.4 to 3.8 mA), the varactor is 24 um wide and the fixed caps are
17.0 um.

1.15 Large steps at the bank's major carries
--------------------------------------------

With the tail stepping evenly, the extracted band table still stepped 19.1
MHz from code 15 to 16 at tt against 14.7 and 14.3 MHz beside it (31 % more,
and the same at slow and fast), and 7 to 8 also stood out, so the least span
read 1.85 steps. On the drawn core the units of bits 3 and 4 add 24.9 and
25.1 fF each against 24.0 to 24.3 fF for bits 0 to 2 (codes 1, 2, 4, 8 and 16
at 0.6 V, tt, scratch deck on the extraction), and a binary carry multiplies
that error by up to 16. Bits 3 and 4 now have 6.2 and 6.18 um units, and the
same deck gave 23.9 fF per unit for both, with 15.6 MHz from 7 to 8 and 13.2
MHz from 15 to 16 at tt against an average step of 17.4 MHz.

1.16 Logic timing and state encoding
------------------------------------

With the offset N/128 + N/512 the subtractor that fed the limit register
missed setup by 0.048 ns at 320 MHz on the slow Liberty corner (OpenSTA on
the Yosys netlist). The limit register was removed: the counter is preset to
1023 - limit at each window and its top bit marks the limit passed, which gave
+0.110 ns at slow. The binary state code that replaced the one-hot one was
turned back into eleven one-hot flip-flops by Yosys's FSM pass, and 46 checks
of the gate-level run then failed because their probes read the state code.
The state register now carries fsm_encoding "none", and every check passes
(355 of 355 in tests/logic/run.sh).

1.17 A missed div8 edge while the tank starts, slow and hot
-----------------------------------------------------------

In the corner grid (make corners, doc/corners.rst), first at ss, 1.08 V, 85 C
counted one div8 glitch with wcs and with bcs passives: one half-period of
7.2 tank cycles at 25 ns after enable, while the tank is still growing, 0.31
us before the first bank switch. The buffer misses an edge while the swing is
small, so the logic sees one long clock cycle before any count starts, and the
decision was right in both runs. No runt was found at any point. The first
count window opens about 100 ns later, so no figure is moved, but the project row
asks for a clean div8 from the tank's first crossing, and the miss stays in
signoff/pending. The three sign-off corners read 0. With the replica bias and
the 17.3 um fixed capacitors the grid run (doc/corners.rst) still counts one
glitch at that point with either passive corner, a half-period of 5.59 (wcs)
and 4.73 (bcs) tank cycles at 19 to 20 ns after enable. It stands under its
own key, startup-div8-edge, until the drawn buffer and prescaler are judged.

1.18 Model amplitude with one tank loss
---------------------------------------

The first amplitude law of the model, (2/pi) I Rp with Rp the inductor's
loss at f in parallel with one fitted resistance, read the bands tables of
the last corner-grid run (doc/corners.rst, extracted core) 5 % low to 16 %
high at tt and up to 28 % high at ss, 1.08 V, -40 C. Letting a gain factor
float gave 3 % but a negative resistance, which has no meaning in a tank. The
loss that grows as the band falls is the bank's own: each set bit's switch
loads the tank through its capacitors. The law now carries a loss for each
bit, fitted by least squares to codes 0, 31 and the single bits at the five
levels, and the same tables read within 2.2 % at tt, slow and fast, and at
ff, 1.32 V, -40 C. ss, 1.08 V, 85 C stays at -12 to +8 %, where the top codes
have not settled in the bands bench's 10 ns.

1.19 Start-up run too short at slow
-----------------------------------

The model bench's first start-up runs lasted 50 ns. At slow, code 31 was
still growing at 30 ns (0.557 V against 0.586 V final), so its last 20 ns
moved by 4.9 % and the settling script refused the run (`make model`,
extracted core). At 70 ns the sign-off corners passed, but in `make
cal-sweep` code 31 at ss, 1.08 V, 85 C reached its final 0.530 V only at 55
ns, and its last 20 ns moved by 2.7 %. The runs now last 90 ns.

1.20 Model settling read once every div8 half-period
----------------------------------------------------

The model first updated its amplitude once every four tank cycles, when div8
toggles. Its settling time then moved in steps of about 1.8 ns, and the unit
test of an envelope of known time constant read 15.14 ns against 14.71 ns.
The amplitude is now updated every tank cycle, and the test holds to 0.5 ns.

1.21 A stalled reference kept a bit
-----------------------------------

A bench of the logic alone with a behavioural VCO held ref low inside the
bit-3 count window at N = 2000 and then restarted it. The counter ran past
the limit, so bit 3 was kept and the search ended at 11000 with done high
instead of 10000. The counter now runs on past the limit inside a window,
and when all eleven bits are set (1024 + limit cycles, more than twice a real
window) the count is discarded and the bit waits for the next ref edge. The
stall case of tests/logic/caytune_cal_tb.sv failed on the old RTL with code
11000 and passes now. Eight ways of writing the discard gave setup slacks of
-0.64 to +0.17 ns at the slow Liberty corner (scripts/synth_cal.sh), and the
simplest that closes was kept, at +0.109 ns with 334 cells.

1.22 Routed logic leaks more than its Yosys netlist
---------------------------------------------------

The first routed netlist of the logic (scripts/flow.sh, stock ORFS flow
with the speed script of ABC) held 497 cells, and the sleep bench at fast
read 2.866 uA in the logic against 2.154 uA for the Yosys netlist of the same
RTL. The flow's port buffers were sg13g2_dlygate4sd3_1, which leaks 3.4
times as much as sg13g2_buf_1 by the kit's Liberty, and fanout repair under
Liberty's limit of 8 adds buffers. The port buffers are now sg13g2_buf_1 and
ABC maps for area, which gave 445 cells, 2.677 uA in the logic and 3.535 uA
in all (flow_work runs of the sleep bench at fast, extracted core), with
0.158 ns of setup slack left at slow.

1.23 Model Kvco read over too wide a step
-----------------------------------------

The model bench first took the model's Kvco from its frequencies at 0.59
and 0.61 V, and read 3 to 7 % above the transistors' at codes 0 and 31 in
`make model`, while the cubic's own slope at 0.6 V was within 0.4 % at code
0, tt (Icarus probe of the typical parameter file). The monotone cubic's
slope moves within 10 mV of a level, so the step is now 0.598 to 0.602 V
over 256 div8 periods, and the figure reads 0.9, 2.2 and 1.1 % at tt, slow
and fast. Lengthening that measurement also moved the moment at which the
bench's calibration started against the free-running reference, and at slow
N = 2000 then ended on code 8 (0.694 V) instead of 9 (0.522 V): the count at
that N sits one cycle from a band's threshold. Both lie in band. en now
rises at a set phase after a ref edge, which moves with N over the sweep, so
the figures no longer depend on what the bench ran before.

1.24 Tuning window moved with the PMOS threshold
------------------------------------------------

With the gates at vdd / 12 the varactor's C-V centre sat near
vdd / 12 + |Vthp|, which moves with process, supply and temperature, while
the search offset assumes a fixed split. On the extracted core at sf,
1.08 V, 85 C with wcs passives the split was 0.70 to 0.81 and eleven values
of N ended in a band that cannot reach them (rule_margin_mhz -2.85). The
gates are now biased by a PMOS replica with the varactor's length and well,
its source on vmid and its gate and drain on the bias node, carrying a fixed
current from a 1:1 mirror. At vtune = vmid every varactor then sits at the
replica's inversion level. Quick tables of codes 0, 16 and 31 (scratch copy
of the bands deck, reltol 1e-3, 5 ps, schematic, nine points of the grid)
gave a split of 0.52 to 0.61 with the mirror against 0.41 to 0.80 with the
divider, and 0.53 to 0.66 with an ideal 40 uA sink, whose fixed current
suits the cold points less well than the mirror's, which falls when cold.
The replica's density, 0.25 uA/um, puts the bias node at 0.1 V at typical,
where the gates sat before, so the split at typical stays where the offset
N/256 + N/1024 was chosen for the most margin (1.10, attempt 4), and Kvco
keeps its value there. On the extraction the split is 0.530 to 0.552 at
typical and 0.493 to 0.596 over the thirteen points of make corners, with
Kvco at most 139.2 MHz/V (ss, 1.08 V, -40 C).

1.25 Gate bias generator noise over 5 nV/sqrt(Hz)
-------------------------------------------------

The generator's noise on both gates at 1 MHz, vmid's source excluded, has a
project limit of 5 nV/sqrt(Hz). In a replica biased by a mirror, the
replica, the sink and the mirror's input each add about 2qI of current
noise at the bias node's 1/gm, so the noise falls only as 1/sqrt(I), and
the 120 uA budget of vdd and vmid together leaves about 55 uA for the
replica. The attempts are listed below, each at typical.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Generator
     - Noise
     - Result
   * - 1
     - 1:1 mirror, 47 uA a leg, 144 um replica, 10 um drain-side switch and a clamp (scratch deck of the varactor cell)
     - 8.29 nV/sqrt(Hz)
     - replica 5.3, sink 4.7, mirror input 4.0 and switch 1.1 nV/sqrt(Hz); 23 nA from vmid in power-down (1.26)
   * - 2
     - replica to an rppd sink of 2.5 um with a footer, no mirror (scratch deck)
     - 3.68 nV/sqrt(Hz) at 52 uA
     - the current follows the bias level, 21 to 94 uA over the grid, and the split spread to 0.52 to 0.75 against 0.58 to 0.62 at typical (quick tables as in 1.24), so the search margin would be lost
   * - 3
     - 1:1 mirror with footers in place of the switch and clamp (varactor_bias, extracted core)
     - 7.83 nV/sqrt(Hz) (slow 6.82, fast 8.33)
     - the design kept

A filter on the mirror's gate would take the mirror input's share out, but a
pole low enough to matter at 1 MHz settles in 120 ns or more, beyond the 80 ns
of the settling row. The row stays open in signoff/pending with the figure
of attempt 3. In the phase-noise estimate the generator's term is
-124.5 dBc/Hz at typical (noise bench, schematic), within the -110 dBc/Hz row.

1.26 vmid current in power-down through the sink's leakage
-----------------------------------------------------------

The first generator opened the replica on its drain side with an NMOS switch,
because a PMOS switch at the replica's source has only 0.6 V of gate drive
(1.4 kohm at 20 um, typical), and a clamp held the bias node at vss. In
power-down the replica then fed the leakage of the 80 um sink, whose gate
sits at vss, and of the switch: 23 nA from vmid at typical and 0.78 uA at
ff, 1.32 V, 85 C (operating point of the cell, schematic), against 10 nA.
Both mirror legs now have a 2 um footer switch, and the switch and clamp are
gone. The replica holds the bias node near vmid on leakage alone, so vmid
gives under 1 nA at every point (0.68 nA at fast in varactor_bias, extracted
core), and the bias is back within 5 mV of its level 80 ns after en. Wider
footers leak more: 4 um gave 4.1 nA at fast and 8 um 9.2 nA.

1.27 Band tables high against the coverage rows
-----------------------------------------------

The bands tables of the drawn core sat about 15 MHz high: cover_low was 1843
to 1847 MHz at the fast points of the grid against 1850 MHz, while
cover_high was 2179 to 2186 MHz at the slow points against 2150 MHz. The
fixed capacitors were grown from 17.1 to 17.3 um, which moves code 31 down
by about 10 MHz and the top of the covered range by about 17 MHz, since a
fixed capacitance moves the frequency as f^3.

1.28 Logic bench searches skipped after the refit
-------------------------------------------------

With the model refitted on the replica-biased core, the first N from 2000
up whose codes at 0.45 and 0.6 V differ is 2000 itself, the N that the logic
bench had just calibrated. The wake at that N then kept its code without a
search, as it must, and four path checks of the bench found no trials (CI
run of commit 9275bdb). The two calibrations that must search whatever N was
retained before them now wake with recal high. The bench passes 203 of 203
checks with the new typical parameters and with the previous ones.

1.29 Bias nodes held by leakage alone in power-down
---------------------------------------------------

In the clean-clone CI runs of commits bf67aae and 18a4a66, signoff noted that
the varactor_bias bench's first operating point at slow (power-down, -40 C)
converged only by ngspice's transient fallback, after gmin and source
stepping had failed. In power-down the bias node is set by the replica's
sub-threshold current against the leakage of the opened sink, and the
mirror's gate, reference resistor and footer nodes by leakage alone, which at
ss and -40 C is a few attoamperes. Every figure of the bench is met, and the
power-down level reached by the fallback (bias near vmid, 0.6 V) is the one
that the tt and fast runs find directly. The intended fix is a PMOS in the
varactor cell that ties the bias node to vmid while en is low, which draws
nothing because the replica then has no gate drive, and an NMOS that ties
the mirror's gate to vss; it changes the drawn core and stands in
signoff/pending until it is drawn and the grid is run again.

1.30 A bank bit set just before enable joined the tank late
-----------------------------------------------------------

At ss, 1.08 V, 85 C (wcs) the first bench's tank grew at 2.13 GHz for
20 ns, then fell to 1.87 GHz within 2 ns while its amplitude dropped from 32
to 18 mV, and div8 lost an edge there (scratch copy of the first deck at that
point of make corners, extracted core, probing the bank's switch nodes). The
reset sets code 10000 2 ns before en, and bit 4's switch node, lifted above
vdd by the gate's step, was pulled down only by the 0.15 / 3 um bias NMOS of
each unit, so the switch turned on 15 ns into the start-up. The bias NMOS
conducts only while its bit is set, when the closed switch shorts the two
sides, so its resistance costs no tank loss. Its length was cut from 3 to
0.5 um, which takes the switch node below 0.1 V within 7 ns of the bit's
rise at that point, before the tank has grown. The PMOS, which sets the off
state's loss, keeps 0.15 / 3 um.

1.31 A mid-rail clock while the tank starts
-------------------------------------------

With the bank fixed, the same run still counted one div8 half-period of 5.8
tank cycles at 28 ns. Every stage of the buffer sits at its own trip point
while the tank swing is small, so clk rested near 0.55 V for about 5 ns,
and the prescaler's first TSPC stage toggled on it at random. A Schmitt
trigger in stage 3 removed the glitch in a scratch run, but the buffer drawn
alone then showed that clk's duty at ss, 1.08 V, -40 C and 2.35 GHz was
75.3% (the buffer_duty row, 40 to 60%): there stages 1 and 2 draw about
11 uA, their outputs are slow and offset against the next trip point, and
the schematic tolerated only about 1 fF of wiring a node. Doubling stage 1
or stage 2 and a footer in stage 3 were tried on the schematic and were not
enough (62.6% and 66.5% with 5 fF a node). A cross-coupled latch of 2 / 1 um
inverters between the two sides' stage-3 outputs mends both. It holds o3p
and o3n at opposite rails, so clk stays at a rail until the tank swing flips
it, and it sets the edges where the two sides cross, which puts the duty at
48.6 to 50.8% at every corner and temperature (signoff run of
caytune_buffer.toml, extracted). 1 / 0.5 um gave 63.5% and 4 / 2 um 35.0% at
the worst point. In power-down both stage-3 outputs are high, and the
latch's NMOS then drew 975 uA at fast (sleep bench), so each half has a
3 um footer on en. With both mends the corner grid on the extracted core,
buffer and prescaler (make corners on commit 552d873) counts no div8 glitch
at any point, and first at ss, 1.08 V, 85 C reads half-periods of 3.80 to
4.13 tank cycles in a scratch run of the deck there.

1.32 Buffer and prescaler too slow in their first drawing
---------------------------------------------------------

The first layouts of the buffer and the prescaler used the core's rows, with
a Metal3 bus a net joined to trunks beside the rows. They passed DRC and LVS,
but put 10 to 28 fF on each buffer stage's output and about 300 fF on the
prescaler, whose highest dividing clock fell to 2500 MHz at typical (8000 MHz
on the schematic), and at the slow corner clk stopped toggling. Both were
redrawn as standard-cell columns, NMOS under PMOS with the stage's input and
output between them, which put 4.6 to 7.7 fF on each buffer node and 60 fF
on the whole prescaler.

1.33 Operating points on nodes with no DC path
----------------------------------------------

The buffer's own bench failed its operating point at ss, 1.08 V, -40 C,
because the extraction leaves each resistor body as a node held by 1e15 ohm
and the prescaler's TSPC stack nodes float at either clock level. The
buffer's configuration adds rshunt = 1e12 (1 pA/V to ground from every
node), which moved the duty by under 0.001% where both runs converged, and
the prescaler's bench starts each frequency step from zero (uic) and skips
eight clock periods before it judges div8. With the drawn buffer and
prescaler in every chain, the bands and model benches met the same failure
at ss and -40 C, where the operating point is solved with en high and clk
still and the TSPC's nodes have no defined level: one table run of the model
bench at slow, and two runs of the bands bench at slow in a clean-clone CI
run, stopped on a time step too small in the transient that ngspice falls
back on. A shunt for the whole configuration was tried first. 1e12 pulled
the varactor's bias node, which leakage of a few attoamperes holds near vmid
in power-down, to ground, so the bias settling from power-down read 0.09 mV
in place of 4.4 mV at slow (varactor_bias), and 1e13 still left those two
bands runs failing. The decks whose operating point has en high (bands, the
model's table runs, noise and buffer_loop) now carry rshunt = 1e12 of their
own, where the bias node is driven, and the decks that start from power-down
carry none.

1.34 Rule misses in the buffer's first drawing
----------------------------------------------

The kit's DRC deck found four kinds of error in the first buffer layouts,
each mended in the script: the rppd generator's head pad (0.133 um2) under
the Metal2 area rule M2.d, mended by larger via pads at the heads and Metal2
links between the feedback resistor's segments; EXTBlock shapes 0.2 um
apart at a 1.5 um segment pitch against EXTB.b's 0.31 um, mended by a 1.7 um
pitch; Metal2 and Metal3 spacing between the gp line and the resistor foot's
pads, mended by moving the gp line level with the NMOS gate bar; and a
single-finger load device whose gate extension stopped short of its
contact, mended by running the extension to the contact. The latch's gate
pads at first missed M2.d too, and were made 0.4 um square.

1.35 The model's Kvco read through rounded delays
-------------------------------------------------

The model's first clock scheduled every edge as a delay rounded to the 1 fs
time step, a bias of about 1e-6 in frequency, which the model bench's Kvco
(a difference over 4 mV) magnified to 0.4 to 0.9 % in either direction. The
phase accumulator of the clock output takes each edge from the accumulated
phase and the absolute time, so the rounding no longer builds up, and the
model's Kvco now matches its own exact slope within 1e-5 (logic and model
runs at tt, before and after, on the same tables).

1.36 First decision at slow decided by the reference's phase
------------------------------------------------------------

At slow the first bench's window held code 16 at 1866.6 MHz, 0.42 counts
above N x fref = 1850 MHz, where one count of the two-period window is
40 MHz at the 10 MHz bench reference. The window counts 46 or 47 as the
reference edges fall against div8, and at 46 the rule 4 x count > 185 fails,
so the MSB was dropped and the tank moved to 1990.8 MHz, away from N x fref.
With the reference's first edge stepped by 1 ns over 0 to 4 ns (first bench,
extracted blocks, scratch runs of the stricter judge), the count was 46 and
the decision wrong at 0 and 4 ns. The bench had passed, because its judge
checked the bit against the rule on its own count and accepted a count one
low. The offset floor(N/256) + floor(N/1024) is zero at N = 185.

Moving code 16 above 1880 MHz at slow, where every phase counts 47, would
raise it by 14 MHz or more with no margin for the count, while the fast
corner's cover_low has 8 MHz to its centred limit and a smaller bit 4 would
uneven the bank's steps. The offset is therefore held at one count, 4,
below N = 1024, so a count one low never drops a trial that runs above
N x fref. At N = 185 a count of 46 (1840 MHz) keeps the MSB, 26 MHz below
code 16 at slow, and the first decision is right at all five phases there
(tank then at 1766.9 MHz). From N = 1024 the threshold is unchanged, so
the search over N = 1900 to 2100 and its margin are too. The judge now also
requires the MSB to be kept exactly when the tank runs above N x fref, and
the phases run in CI at slow (first_decision_phases) and at every point of
make corners.
