.. ---------------------------------------------------------------------------
.. power_down.rst   power-down state and supply current by block
.. ---------------------------------------------------------------------------

==========================
Caytune power-down current
==========================

1. Power-down state
===================

Power-down is entered when en is low. The tail opens its series switch in
iref, clamps the mirror gate to vss and opens the foot switches under the
mirror's sources, so the tank stops and both tank nodes settle at vdd through
the inductor. The varactor's bias opens both legs of its mirror at their
footers and its reference resistor from vdd, so the replica draws only
leakage from vmid and holds the bias node near vmid. The buffer's first-stage footer opens and a small clamp holds the
stage-1 output at vdd, so both stage-3 outputs are high and clk is held low;
the latch between the stage-3 outputs sits on footers that open too, so it
does not fight that state. Every TSPC stage of the prescaler
forces its second node low and its output low, so div8 is low and the logic
receives no clock. The bank drivers keep
driving the retained code, so the bank needs no settling at the next wake.

The calibration logic stays powered. Its search registers are held cleared
by the synchronised enable, and the registers listed below keep their state
until rst_n is asserted.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Register
     - Bits
     - Content
   * - code_kept
     - 5
     - Code found by the last completed search
   * - n_kept
     - 12
     - N of the search that was last started
   * - calibrated
     - 1
     - code_kept holds a result
   * - pending
     - 1
     - A search was started and not sealed, so the next wake searches again
   * - hold
     - 1
     - Tuning line held at 0.6 V
   * - trial
     - 5
     - Trial code of the current or interrupted search, shown on code while no result is kept

2. Supply current by block
==========================

The supply current in power-down is measured at the fast corner (ff, 1.32 V,
85 C, bcs passives), where leakage is highest. The specification's limit is
5 uA with the logic retained. Each block of the VCO is fed from vdd through
its own sense source in the sleep bench, and the figures are averages over
30 to 40 ns of a transient that starts with the logic reset and en low. The
table below gives the sleep bench at the fast corner in the CI run of commit
9aca5fb, with vmid held at 0.6 V through 100 ohm and sensed, with the core,
buffer and prescaler as their extractions, the logic as its routed netlist
from the OpenROAD flow and the bank drivers as kit schematics.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Block
     - Current (uA)
     - Leakage path
   * - Calibration logic (471 cells, 53 flip-flops, routed)
     - 2.829
     - Every cell; 76 of the cells are sg13g2_buf_1
   * - Tail and reference switch
     - 0.136
     - Mirror output devices through the opened foot switches, fed from the tank through the pair, and the opened iref switch
   * - Bank switch bias, varactor bias reference and tail enable
     - 0.365
     - Core vdd pin, less the varactor wells; the bank's 0.5 um bias NMOS leak more than the 3 um ones before them
   * - Buffer
     - 0.334
     - Output inverters, stage-1 and latch footers, stage-2 PMOS
   * - Prescaler
     - 0.061
     - Three static TSPC stages
   * - Bank drivers
     - 0.030
     - Five sg13g2_buf_1
   * - Varactor wells
     - < 0.001
     - n-well to vtune
   * - Hold reference vmid, magnitude
     - < 0.001
     - Replica held near vmid against the leakage of the opened mirror footers
   * - Bench fixtures
     - 0.048
     - Enable buffer and the load inverters on div8 and the logic outputs
   * - Total
     - 3.803
     -

Note that the current that leaks into the iref pin is counted with the tail,
because on the chip it leaves the reference through the opened switch. Before
the foot switches the tail leaked 1.484 uA and the whole 4.429 uA (sleep
bench at fast on the schematic core).

3. Calibration logic
====================

The logic is mapped onto single-drive sg13g2_stdcell cells. The mapping
leaves out the multiplexer, and, or, xor, a21o, a22oi and inverted-input
cells (flow/dont_use.txt), which leak about twice as much as the nand, nor
and and-or-invert cells that replace them. The search sequencer has a binary
state code in which every state that writes a retained register has a code
of weight two. An asynchronous abort only clears state bits, so it can never
pass through another such state on its way to IDLE. The count window starts
its counter at 1023 - limit, so the limit is computed from n_kept and never
stored.

The netlist that the supply and sleep benches simulate comes from the kit's
stock OpenROAD flow (scripts/flow.sh, flow/config.mk), with ABC mapping for
area, sg13g2_buf_1 as the port buffer and no decap cells in the fill. The
routed design holds 471 cells. Its slack in the CI run of commit 9aca5fb,
at 320 MHz with a 5% derate and the worst of the slow and fast corners, is
given below together with the Yosys netlist of the logic_cases bench
(scripts/synth_cal.sh, OpenSTA, no wires). That netlist is mapped with
ABC given the drive and load of the single-drive cells, so the wide fanouts
are buffered.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Netlist and corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - Routed, worst of slow and fast
     - 0.262
     - 0.134
   * - Yosys, slow, 1.08 V, 125 C
     - 0.235
     - 0.277
   * - Yosys, typical, 1.20 V, 25 C
     - 1.286
     - 0.176
   * - Yosys, fast, 1.32 V, -40 C
     - 1.880
     - 0.118
