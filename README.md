# Caytune

Caytune is a 1.9 to 2.1 GHz LC VCO with self-calibrating coarse band selection
for the integer-N synthesizer of a duty-cycled SG13G2 receiver. An NMOS
cross-coupled pair on a centre-tapped 4 nH inductor is tuned by a five-bit
binary-weighted cap_cmim bank and a pair of PMOS inversion-mode varactors.
Their gates are biased from a PMOS replica whose source sits on vmid, the
synthesizer's 0.6 V hold reference, so the tuning window stays centred on
0.6 V over process, supply and temperature. The tail current follows the
band, from 2.4 mA at code 0 to 3.8 mA at code 31 in 0.2 mA steps every fourth
code, because the tank's loss grows as the band falls. On the first wake after
reset the calibration logic holds the tuning line at 0.6 V and finds the band
by a binary search: for each bit it counts divide-by-8 cycles over two
reference periods and keeps the bit while 4 x count exceeds N less an
offset, floor(N/256) + floor(N/1024) from N = 1024 and one count (4) below
it. The code is retained through power-down, so a later wake with the same N
starts in its band.

The tank core (pair, tail, bank and varactor), the buffer and the prescaler
are drawn in Magic, and every bench simulates their capacitance-only
extractions. A real-number SystemVerilog model of the VCO, fitted to the
extracted blocks at each corner, gives the synthesizer's chip simulations the
full-rate clock, div8 and the frequency. The datasheet is `doc/datasheet.rst`.

## 1. Block diagram

```
              vdd
               |  centre tap
        caytune_inductor  (4 nH differential, Q 10 at 2 GHz, lumped)
        outp  |______________|  outn
        +-----+--------------+-----+
        |      caytune_core        |  drawn, layout/caytune_core.tcl
        |  pair   bank   varactor  |<-- vtune (0.3 .. 0.9 V), vmid (0.6 V)
        |  tail <-- iref (100 uA)  |<-- b[4:0], en
        +-----+--------------+-----+
              |              |
        caytune_buffer --> clk (full rate)       drawn, layout/caytune_buffer.tcl
              |
        caytune_prescaler (3 x caytune_tspc) --> div8   drawn, layout/caytune_prescaler.tcl
              |
        caytune_cal (SystemVerilog) <-- ref, n[11:0], en, rst_n, recal
              |--> code[4:0] (to b[4:0] through kit buffers), hold, done
```

The leaf cells (caytune_pair, caytune_tail, caytune_bank, caytune_varactor,
caytune_buffer, caytune_tspc) are xschem schematics in `xschem/`, netlisted at
build time with the kit's xschemrc. The bank schematic is typed out by
`xschem/caytune_bank.sh`. The levels above the cells are SPICE in `spice/`,
the logic is `rtl/caytune_cal.sv`, the model is `rtl/caytune_vco_model.sv`
with its parameter files in `model/`, the logic's OpenROAD set-up is in
`flow/`, and the benches are ngspice decks in `benches/`.

## 2. Results

Every figure below comes from the CI run of `make test` on a clean clone
(`signoff run` of the four configurations in the `.ci/run` of commit
9aca5fb), on the extracted core, buffer and prescaler with the bank drivers
as kit schematics and the logic co-simulated or as its routed standard-cell
netlist.
Typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -40 C with wcs passives; fast
is ff, 1.32 V, 85 C with bcs passives. The wake rows run every corner at -40
and 85 C in place of its own temperature. Every bench feeds iref from a 1:1
PMOS mirror on vdd (two sg13_lv_pmos of 16 um by 0.5 um in four fingers),
set by 100 uA. The iref pin feeds the tail mirror's diode through its enable
switch, so a source with less headroom at 1.08 V gives less current and less
amplitude, and code 31's wake amplitude at slow and 85 C falls with it
toward the 0.4 V limit.

The results are listed below, each row's figure over its runs at each corner.

| Row | Limit | Unit | tt | slow | fast | Status |
|---|---|---|---|---|---|---|
| coverage_low | at most 1850 | MHz | 1751 | 1678 | 1834 | met |
| coverage_high | at least 2150 | MHz | 2242 | 2167 | 2324 | met |
| band_span | at least 2 | steps | 2.329 | 2.295 | 2.386 | met |
| kvco_low | at least 30 | MHz/V | 74.2 | 86.6 | 69.9 | met |
| kvco_high | at most 150 | MHz/V | 124.5 | 138.7 | 122.1 | met |
| first_decision_time | at most 0.45 | us | 0.3304 | 0.3291 | 0.3277 | met |
| first_decision_right | at least 1 |  | 1 | 1 | 1 | met |
| search_typical | at least 5 |  | 5 |  |  | met |
| wake_amplitude | at least 0.4, at most 1.1 | V | 0.7384 to 0.815 | 0.5212 to 0.6924 | 0.8649 to 0.968 | met |
| wake_amplitude_settle | at most 100 | ns | 15.65 to 29.41 | 18.37 to 47.53 | 13.04 to 22.01 | met |
| wake_frequency_settle | at most 100 | ns | 7.489 to 25.99 | 9.954 to 30.96 | 5.956 to 19.35 | met |
| startup_mismatch_amplitude | at least 0.4, at most 1.1 | V | 0.7355 to 0.776 |  |  | met |
| startup_mismatch_settle | at most 100 | ns | 21.94 to 27.3 |  |  | met |
| current_active | at most 10 | mA | 4.209 |  |  | met |
| current_sleep | at most 5 | uA |  |  | 3.803 | met |
| buffer_stability | at least 60 | deg | 69.86 | 73.92 | 74.44 | met |
| model_agreement | at most 0.25 | % | 0.0849 | 0.0685 | 0.0695 | met |
| calibration_time | at most 20 | us | 14.89 | 14.88 | 14.89 | met |
| calibration_in_band | at least 0.3, at most 0.9 | V | 0.6129 | 0.6559 | 0.5889 | met |
| logic_bench | at most 0 |  | 0 |  |  | met |
| logic_reset | at most 0 |  | 0 |  |  | met |
| flow_violations | at most 0 |  | 0 |  |  | met |
| flow_setup | at least 0 | ns | 0.262 |  |  | met |
| flow_hold | at least 0 | ns | 0.134 |  |  | met |
| phase_noise | at most -110 | dBc/Hz | -120.9 | -120.6 | -120.8 | stretch row, met |
| calibration_sweep | at most 0 |  | 0 | 0 | 0 | stretch row, met |
| search_rule_misses | at most 0 |  | 0 | 0 | 0 | met |
| search_rule_margin | at least 5 | MHz | 6.84 | 6.92 | 5.44 | met |
| coverage_centred_low | at most 1842 | MHz | 1751 | 1678 | 1834 | met |
| coverage_centred_high | at least 2158 | MHz | 2242 | 2167 | 2324 | met |
| split_low | at least 0.48 |  | 0.5297 | 0.5055 | 0.5596 | met |
| split_high | at most 0.6 |  | 0.5517 | 0.524 | 0.5756 | met |
| first_div8_clean | at most 0 |  | 0 | 0 | 0 | met |
| first_decision_phases | at least 1 |  |  | 1 |  | met |
| search_div8_clean | at most 0 |  | 0 |  |  | met |
| band_amplitude_low | at least 0.4 | V | 0.7564 | 0.5728 | 0.905 | met |
| band_amplitude_high | at most 1.1 | V | 0.8833 | 0.7399 | 0.9763 | met |
| logic_cases | at most 0 |  | 0 |  |  | met |
| driver_cover_high | at least 2150 | MHz | 2239 |  |  | met |
| model_kvco | at most 10 | % | 1.038 | 1.759 | 0.666 | met |
| model_settling | at most 20 | % | 5.335 | 3.247 | 3.441 | met |
| flow_decap | at most 0 |  | 0 |  |  | met |
| bias_settling | at most 20 | mV | 0.00457 | 4.498 | 0.0003 | met |
| bias_generator_noise | at most 5 | nV/rtHz | 7.828 | 6.82 | 8.33 | unmet, pending |
| bias_generator_current | at most 120 | uA | 78.01 | 53.33 | 107.8 | met |
| bias_vmid_active | at most 120 | uA | 35.92 | 22.79 | 51.98 | met |
| bias_vmid_sleep | at most 10 | nA | 0.01712 | 0.001419 | 0.6767 | met |

The model rows come from the real-number model with each corner's own
parameters, the logic rows from the RTL around the model (logic_bench,
logic_reset) and from the RTL and gate-level netlist (logic_cases), and the
flow rows from the routed logic. model_agreement compares the model with
the model bench's own transistor runs at a 10 ps trapezoidal step, which
read the tank 2 to 4 MHz low (doc/cpu.rst, section 2.1); the model carries
that offset. current_active is measured at code 0 and 0.3 V, where the tail
current is least; lower bands draw more. The first decision is right at
every corner, and at slow also at each of five phases of the reference over
one div8 period (first_decision_phases), where code 16 runs less than one
count above N x fref; the search offset of one count below N = 1024 keeps
it so. The bias generator's noise is the one row not met, and stands in
`signoff/pending` with three recorded attempts. The datasheet,
`doc/datasheet.rst`, gives each row's worst corner and margin.

Each drawn block's own row, from its configuration of kind analog in the same
CI run, is listed below.

| Configuration | Row | Limit | Least | Greatest | Status |
|---|---|---|---|---|---|
| caytune_core.toml | core_cover_high | at least 2150 MHz | 2161.5 MHz (slow) | 2320.1 MHz (fast) | met, SIGNOFF PASS |
| caytune_buffer.toml | buffer_duty | 40 to 60 % | 48.61 % (slow, -40 C) | 50.71 % | met, SIGNOFF PASS |
| caytune_prescaler.toml | prescaler_fmax | at least 2600 MHz | 3100 MHz (slow) | 9000 MHz (fast, -40 C) | met, SIGNOFF PASS |

## 3. Extracted against schematic

The table below compares the bands bench at typical on the schematic
(`signoff sim signoff/caytune.toml bands --corner tt --schematic` on the
cells of commit 9275bdb) with the same bench on the extraction in the CI run
of that commit. Kvco at 0.3 and 0.9 V is the slope over the 0.25 V beside that level,
and at 0.6 V over 0.55 to 0.65 V.

The figures are listed below.

| Code | vtune | Frequency, schematic | Frequency, extracted | Kvco, schematic | Kvco, extracted | Amplitude, schematic | Amplitude, extracted |
|---|---|---|---|---|---|---|---|
| 0 | 0.3 V | 2393 MHz | 2242 MHz | 115 MHz/V | 83 MHz/V | 0.917 V | 0.881 V |
| 0 | 0.6 V | 2356 MHz | 2215 MHz | 160 MHz/V | 125 MHz/V | 0.907 V | 0.870 V |
| 0 | 0.9 V | 2323 MHz | 2191 MHz | 100 MHz/V | 71 MHz/V | 0.899 V | 0.864 V |
| 31 | 0.3 V | 1813 MHz | 1779 MHz | 54 MHz/V | 45 MHz/V | 0.779 V | 0.772 V |
| 31 | 0.6 V | 1795 MHz | 1764 MHz | 85 MHz/V | 74 MHz/V | 0.772 V | 0.762 V |
| 31 | 0.9 V | 1781 MHz | 1752 MHz | 42 MHz/V | 34 MHz/V | 0.767 V | 0.758 V |

Taken as tank capacitance at 0.6 V, the extraction adds 150 fF (13.1 %) at
code 0 and 71 fF (3.6 %) at code 31. Most of it sits on outp and outn and on
the bank's switch nodes in the off state, so the design is sized on the
extraction: the fixed capacitors are 17.3 um, the varactor is 24 um wide,
and the bank's upper bits were trimmed for even steps (`doc/failures.rst`,
1.11, 1.14, 1.15 and 1.27). On the schematic alone Kvco at code 0 reads
160 MHz/V, above the 150 MHz/V limit that the extracted core meets.

The buffer's and the prescaler's own rows at typical are compared below,
from `signoff sim` of buffer_top and prescaler_top at tt with `--schematic`
and on the extraction of the layouts of commit 552d873. The buffer's duty at 1.68
and 2.35 GHz moves by under 0.2 points, because its latch sets the edges
where the two sides cross. The prescaler's highest dividing clock falls from
7500 to 5300 MHz on the grid of its bench, because its 60 fF of wiring loads
the TSPC's internal nodes.

| Row | Temperature | Schematic | Extracted |
|---|---|---|---|
| buffer_duty | -40 C | 50.10 to 50.51 % | 49.99 to 50.35 % |
| buffer_duty | 85 C | 50.04 to 50.39 % | 49.90 to 50.19 % |
| prescaler_fmax | -40 C | 7500 MHz | 5300 MHz |
| prescaler_fmax | 85 C | 7500 MHz | 5300 MHz |

## 4. Use

The make targets are listed below.

| Command | What it does |
|---|---|
| `make typ` | Builds from source and runs the whole circuit at typical: the first decision and the full search, each printing its figures |
| `make test` | Builds everything from source, runs the unit tests and the layout rule script on every drawn block, then `signoff run` on caytune.toml with each drawn block's configuration beside it |
| `make corners` | Runs bands, wake, first and varactor_bias over the corner grid with the skewed process points, and the start-up mismatch run, and writes `doc/corners.rst` |
| `make core` | Draws the core, runs the project's rule script, DRC, LVS and extraction, and prints the extracted band table and start-up |
| `make buffer`, `make prescaler` | Draws the block, runs the project's rule script and `signoff run` of its own configuration (DRC, LVS, extraction and its row) |
| `make rules` | Runs the project's LU.b and wide-metal script on the GDS of every drawn block |
| `make flow` | Places and routes the logic with the kit's stock OpenROAD flow (`scripts/flow.sh`) and writes its routed SPICE netlist |
| `make model` | Runs the model bench at every corner, keeps each corner's parameter file in `model/` and prints the table of the model against the transistors |
| `make cal-sweep` | Runs the model bench at the sign-off corners and over the grid of `make corners`, each calibrating the model to every N from 1900 to 2100, and writes `doc/cal_sweep.rst` |

`signoff` is a sign-off tool that the project needs and does not contain; it
is installed on the design machines. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, which lists every row, cell and fault of the
specification that is not met or not built yet. `.ci/run` installs what the
tests use and calls `make test`.

## 5. Ports

The VCO's ports are listed below.

| Port | Direction | Function |
|---|---|---|
| iref | in | 100 uA reference current, sunk into the tail mirror; opened in power-down |
| en | in | Enable; low is power-down with the tail, its foot switches, the varactor bias, buffer and prescaler off |
| vtune | in | Tuning voltage, 0.3 to 0.9 V; frequency falls as vtune rises |
| vmid | in | Hold reference, 0.6 V through at most 100 ohm; feeds the varactor bias replica, at most 120 uA with en high and 10 nA in power-down |
| b0 to b4 | in | Bank code; a set bit adds capacitance, and b2 to b4 also step the tail current |
| outp, outn | inout | Tank nodes, brought out for test |
| clk | out | Full-rate clock for the synthesizer's divider; low in power-down |
| div8 | out | Divide-by-8 clock for the calibration logic; low in power-down |
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |

The calibration logic's ports are listed below.

| Port | Direction | Function |
|---|---|---|
| ref | in | Reference clock, sampled on div8 |
| div8 | in | Logic clock, running only while the VCO runs |
| rst_n | in | Asynchronous reset: code 10000, hold 1, done 0, retained code cleared |
| en | in | Wake; its fall aborts a search asynchronously |
| recal | in | Read as a level at the wake: a search runs at every wake while recal is high |
| n[11:0] | in | Divide ratio N, captured when a search starts |
| code[4:0] | out | Bank code, through non-inverting kit buffers to b[4:0] |
| hold | out | Holds vtune at 0.6 V during a search |
| done | out | The band is set |

## 6. Verification

Four sign-off configurations are run. `signoff/caytune.toml`, of kind
models, includes `signoff/caytune.limits.toml`, an exact copy of the locked
limits, and lists caytune_core, caytune_buffer and caytune_prescaler with
their layouts, so every row simulates the three extractions. Each drawn
block also has a configuration of kind analog that judges its DRC (the kit's
KLayout deck), LVS (netgen), extraction and one row on the block alone, as
the table below gives. The core's includes the locked
`signoff/caytune_core.limits.toml`. The buffer and the prescaler have no
locked file, so their configurations hold the lock's three corners and the
project's own limits.

| Configuration | Row | Limit | Conditions |
|---|---|---|---|
| caytune_core.toml | core_cover_high | at least 2150 MHz | code 0 at 0.3 V with the lumped inductor and the buffer's input as fixtures |
| caytune_buffer.toml | buffer_duty | 40 to 60% | 0.4 V peak differential sine through 300 ohm a side at 1.68 and 2.35 GHz, the prescaler's first stage as load, -40 and 85 C at every corner |
| caytune_prescaler.toml | prescaler_fmax | at least 2600 MHz | highest clock of a fixed grid at which div8 divides by exactly 8 at every edge, full-swing clock through a kit inverter, -40 and 85 C at every corner |

`make layout` draws each block with its script in `layout/` (the drawing
procedures that they share are in `layout/draw.tcl`), extracts it with
`signoff extract` and joins each device's fingers into m copies of one
finger (`scripts/merge_fingers.py`), which keeps every parasitic capacitor
and reads core_top within 0.02 % of the finger-by-finger extraction at about
a quarter of its CPU. The project's own rule script,
`scripts/layout_rules.py`, measures LU.b and the wide-metal spacing rules on
the GDS of every drawn block in `make test`. The extraction leaves each
rppd body as a node held by 1e15 ohm, and its capacitance is lost, in every
block. Those nodes and the TSPC's stack nodes, which have no defined level
while clk is still, left the operating points at ss and -40 C without a
solution, so the buffer's configuration and the decks whose operating point
has en high (bands, the model's table runs, noise and buffer_loop) add
rshunt = 1e12 to the simulator options. The decks that start from power-down
carry none, because it would pull the varactor's bias node, which its own
leakage holds there, to ground (doc/failures.rst 1.33).

The benches are plain ngspice decks, each run single-threaded with fixed seeds
at the typical, slow and fast corners unless its row names fewer. The whole
circuit runs with the logic co-simulated through d_cosim (Verilator), and the
current benches hold the logic as its routed netlist from the OpenROAD flow.

Five benches are commands. The model bench (`benches/model/run.py`) runs the
extracted core, buffer and prescaler at codes 0, 31 and each single bit at the five tuning levels
and at the other 25 codes at 0.6 V, and codes 0 and 31 from a small kick; it
fits the model's parameters (`benches/vcofit.py`) and judges the model,
compiled with the logic's RTL in Verilator, against those runs. The logic
bench (`scripts/logic_bench.sh`) runs the self-checking Verilator bench
`tests/logic/caytune_logic_bench.sv` around the model with the typical
parameters, and the reset test `tests/logic/caytune_reset_test.sv` in Icarus
on the RTL and on the standard-cell netlist. The flow bench
(`scripts/flow_figures.py`) reads the reports of `make flow`, and
logic_cases runs the logic's own testbench, co-simulation and synthesis
checks (`tests/logic/run.sh`). The buffer_loop bench (`benches/buffer_loop.py`)
opens the buffer's self-bias loop in a copy of the extracted buffer, by
moving the one rppd terminal on o1p to a new node, and runs the double
injection of `benches/buffer_loop.sp` there.

The benches are listed below with their budget from the plan and the CPU time
of each run in the CI run, with the other runs sharing the machine.

| Bench | Runs | Budget | tt | slow | fast |
|---|---|---|---|---|---|
| bands | 32 codes at 0.3, 0.55, 0.6, 0.65 and 0.9 V, 10 ns each from its own operating point and a 4 mA kick, core, buffer and prescaler | 10 min a corner | 12.5 min | 10.2 min | 11.9 min |
| first | Whole circuit, 10 MHz reference, N = 185, 0.37 us; at slow also with the reference's first edge 0 to 4 ns later | 2.5 min a run | 3.2 min | 2.7 min, and 1.8 to 1.9 min a phase | 3.2 min |
| search | Whole circuit, 20 MHz reference, N = 94, 0.85 us | 5 min | 6.4 min | | |
| wake | Core, inductor, buffer and prescaler, 8 codes, 115 ns from enable, at -40 and 85 C | 4.5 min a run | 7.1 and 6.1 min | 5.8 and 5.7 min | 7.3 and 6.8 min |
| startup | Same chain at code 31, 10 mismatch samples | 0.5 min a sample | 0.67 to 0.95 min a sample | | |
| supply and sleep | VCO, bank drivers and routed logic, active at typical and in power-down at fast | 4.5 min together | 4.0 min | | 0.85 min |
| model | 62 runs of the core, buffer and prescaler, the fit, and the model with the logic's RTL | 5 min a corner | 5.3 min | 4.3 min | 5.2 min |
| buffer_loop, noise, varactor_bias | .ac loop gain in the extracted buffer; .noise with every phase-noise term; the varactor bias from power-down, .op and .noise | 1 min in all | 0.42 min | 0.32 min | 0.42 min |
| logic_cases | Logic testbench in Icarus and Verilator, gate-level run, d_cosim smoke deck | 6 min with the flow and logic bench | 1.3 min | | |
| logic | Verilator bench around the model, Icarus reset test | with logic_cases | 1.5 min | | |
| flow | OpenROAD flow in the build (two threads), reports read by the bench | with logic_cases | 2.2 min | | |
| caytune_core | DRC, LVS, extraction and core_top, beside caytune.toml on one core | 1 min | 1.1 min in all | | |
| caytune_buffer | DRC, LVS, extraction and buffer_top at -40 and 85 C, beside caytune.toml on one core | 3 min | 2.0 min in all | | |
| caytune_prescaler | DRC, LVS, extraction and prescaler_top at -40 and 85 C, beside caytune.toml on one core | 3 min | 3.8 min in all | | |
| faults | Supply with inverting drivers; LVS of the two faulty layouts; model with a wrong bank unit; logic bench with the decision inverted | 20 min in all | 3.5, under 0.3, under 0.3, 5.0 and 1.4 min | 4.6 min (model) | 4.6 min (model) |

The times are the wall time of each run folder of that CI run, from its deck to
its last log, while the other runs shared the 8 cores (the flow's from its
first to its last file in `build/flow`, and each block configuration's from
its first to its last file); signoff reports no CPU time for each run. The
budgets are those of the plan, rebased on the drawn core. The drawn buffer
and prescaler in every chain cost about two thirds more a run of the bands
and model benches, which the move to trapezoidal integration at 10 ps paid
for (doc/cpu.rst). first's five phase runs at slow take the plan's 10 min
for the extraction in the whole-circuit runs and 2.5 min of the faults',
so first has 20 min for its eight runs and took 18.5 min. In this run bands,
first at tt and fast, search, wake, the start-up samples, the model at tt
and fast, supply and sleep, the faults (19.7 min against 17.5) and the
core's and prescaler's configurations are over their budgets, and the
whole run took 155.3 core-minutes against the
ceiling of 150 (signoff/pending), on a machine that ran the unchanged bands
deck at least a tenth slower than on the day of the run of commit 552d873.

Each bench's accuracy settings come from a recorded comparison against a
tighter run (`doc/cpu.rst`). The decision, settling, band-table, merge, model-fit,
flow-report, datasheet-table and loop-opening scripts have unit tests in
`tests/` with known answers, worst-of orders and refused inputs.

Five planted faults are run by `signoff run`: the bank drivers swapped for
inverters (`tests/faults/bank_drivers_inverting.patch`), which the supply
bench's frequency at code 0 and 0.3 V catches; the varactor's gate resistor
wired to the wrong gate in the layout script
(`tests/faults/layout_wrong_net.patch`), which the core's LVS catches; bit
3's unit capacitor typed 8.2 um for 6.2 um (`tests/faults/bank_unit_size.patch`),
which the model bench's calibration_in_band catches; and the decision's
sense inverted in the logic (`tests/faults/logic_decision_sense.patch`),
which the logic bench catches; and the buffer's inn-side feedback resistor
joined to the inp side's gate in its layout script
(`tests/faults/buffer_layout_wrong_net.patch`), which the buffer's LVS
catches.

`make corners` runs bands, wake, first and varactor_bias at typical, at the
eight points where ss or ff meets 1.08 or 1.32 V and -40 or 85 C (wcs
passives with ss, bcs with ff), at ss against bcs passives and ff against wcs
passives, and at the skewed points sf, 1.08 V, 85 C (wcs) and fs, 1.32 V,
-40 C (bcs), plus the ten-sample start-up run. first runs at each point with
the reference's first edge at five phases over one div8 period. It writes
every figure, failures too, to `doc/corners.rst`. The last grid run (`make corners
CORNER_JOBS=6` on commit ae2689e, with the core, buffer and prescaler
extracted, 83 min 19 s and 448.9 core-minutes) met every row at every point
except the bias generator's noise (4.47 to 9.88 nV/sqrt(Hz) against 5, met
at two points), which stands in `signoff/pending`. The first decision was
right at all five phases of the reference at every point, within 0.3364 us,
and div8 had no glitch at any point, ss, 1.08 V, 85 C included. Over the
grid the split is 0.493 to 0.595 (0.530 to 0.552 at typical), the search
margin 5.44 to 7.75 MHz with no N missed, cover_low at most 1838 MHz and
cover_high at least 2159 MHz.

`make cal-sweep` runs the model bench at the three sign-off corners and the
twelve grid points, each calibrating the model to every N from 1900 to 2100, and
writes `doc/cal_sweep.rst`. The last sweep (`make cal-sweep
CORNER_JOBS=4`, on the extraction of the replica-biased core, 21 min 27 s
and 79.4 core-minutes while the corner grid shared the machine) landed every
N in band at all 15 points. It was not run again with the drawn buffer and
prescaler; the model bench's calibration_sweep row, which CI runs at the
three sign-off corners, landed every N in band there. The logic's threshold
is the same for every N from 1024 upward since the offset was held at one
count below it (a scratch Icarus comparison of the RTL's limit with the bench's
rule for every N), so the present logic decides every N of the sweep as the
swept logic did.

The whole CI run (`.ci/run`, with the build and the flow, the unit tests,
the layout rule script and the four `signoff run`s) took 30 min 16 s of wall
time and 155.3 core-minutes (153.4 user and 1.9 system, `time .ci/run` with
an empty HOME) on a clean clone of commit 9aca5fb with 8 cores. The verdicts
were as expected: SIGNOFF OPEN for caytune, with only the bias generator's
noise failing and pending, and SIGNOFF PASS for caytune_core, caytune_buffer
and caytune_prescaler, with all five planted faults caught. The
configurations of the drawn blocks ran beside caytune.toml, one core each,
for 1.1 to 3.8 minutes. The run is over the ceiling of 150 core-minutes
(signoff/pending), against 116.6 in the run of commit 552d873. The five
phase runs of first at slow took 1.8 to 1.9 min each. The bands deck,
unchanged since that run, took 10.2 min at typical alone on the machine
that day (611 s user, `signoff sim`), against 9.3 min under load in the run
of 552d873, so the machine ran at least a tenth slower. Earlier runs took
24 min 37 s to 26 min 7 s and 116.0 to 123.0 core-minutes, and one run's
CPU figures vary by about a quarter on this machine.

Where the specification and the design review are satisfied, and what is not
met yet, is kept in `doc/design_review.rst`, `doc/failures.rst`,
`doc/power_down.rst`, `doc/cpu.rst`, `doc/cal_sweep.rst` and
`signoff/pending`. The datasheet is `doc/datasheet.rst`.

## 7. Tools

The design uses the IHP SG13G2 kit under `PDK_ROOT`, ngspice with d_cosim,
Verilator, Icarus Verilog, Yosys, OpenSTA, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME`, xschem, Magic, netgen, KLayout with
its Python module, and Python 3 with NumPy and pytest. The datasheet's plots
are drawn by `scripts/datasheet_plots.py` with matplotlib, which CI does not
need.
