Control block
=============

ctrl_block is a small wake-up request detector built from the library's own
cells and placed and routed with OpenROAD. It shows that the cells place,
fill, tap and route in a real block, clean in the kit's DRC and LVS.

Logic
-----

Two dom_or2_std cells merge four requests in pairs during the evaluation
phase. A dom_or4_hold1 takes the two pair outputs and the two urgent
requests and holds the wake flag through the precharge phase, so an urgent
request wakes the block too. A dom_or2_hold2 takes the two urgent requests
straight from the block inputs and holds the urgent flag, and a
dom_or2_hold1 holds the fault flag from one input, with its other input tied
low through hv_tiehilo. A dom_and2_hold1 holds the trip flag, which is set
when the fault request and the arm input are high together. Each held Y
drives one hv_inv_x1, so that every held
output sees the load of the droop benches, and an hv_inv_x4 drives the block
output. The clock reaches the six domino cells through a tree of hv_buf_x2
that the flow builds (Clock tree, below).

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - inputs
     - output
   * - u_pair01
     - dom_or2_std
     - req0, req1
     - any01
   * - u_pair23
     - dom_or2_std
     - req2, req3
     - any23
   * - u_wake
     - dom_or4_hold1
     - any01, any23, urgent0, urgent1
     - wake_held
   * - u_urgent
     - dom_or2_hold2
     - urgent0, urgent1
     - urgent_held
   * - u_tie
     - hv_tiehilo
     -
     - tie_low (LO), tie_high (HI, unused)
   * - u_fault
     - dom_or2_hold1
     - fault, tie_low
     - fault_held
   * - u_trip
     - dom_and2_hold1
     - fault, arm
     - trip_held
   * - u_wake_n, u_urgent_n, u_fault_n, u_trip_n
     - hv_inv_x1
     - the held flags
     - wake_n, urgent_n, fault_n, trip_n
   * - u_wake_out, u_urgent_out, u_fault_out, u_trip_out
     - hv_inv_x4
     - wake_n, urgent_n, fault_n, trip_n
     - wake, urgent, alarm, trip

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - CLK
     - input
     - clock, 200 MHz, evaluation while high
   * - req0 to req3
     - input
     - wake requests, changed only while CLK is low
   * - urgent0, urgent1
     - input
     - urgent requests, changed only while CLK is low
   * - wake
     - output
     - any of req0 to req3, urgent0 and urgent1 at the last evaluation, held
       while CLK is low, for the retention time of its cell once the clock
       stops (doc/held_cells.rst)
   * - fault
     - input
     - fault request, changed only while CLK is low
   * - arm
     - input
     - arms the trip, changed only while CLK is low
   * - urgent
     - output
     - either urgent request at the last evaluation, held while CLK is low,
       for the retention time of its cell once the clock stops
       (doc/held_cells.rst)
   * - alarm
     - output
     - the fault request at the last evaluation, held while CLK is low, for
       the retention time of its cell once the clock stops
       (doc/held_cells.rst)
   * - trip
     - output
     - fault and arm together at the last evaluation, held while CLK is low,
       for the retention time of its cell once the clock stops
       (doc/held_cells.rst)

With the clock stopped for longer than that, a 1 on wake, alarm or trip
falls to 0, slowly through mid-rail, so a raised flag is lost. A 0 on them
stays, and so does a 1 on urgent. A 0 on urgent stays only while urgent0
and urgent1 stay low. An urgent request that rises while the clock is stopped
turns urgent to 1 after the retention0 time of dom_or2_hold2
(doc/held_cells.rst), although no evaluation raised it.

Netlist rules
-------------

A domino input must rise monotonically during evaluation, so block/rules.tcl
checks the netlist against an allowed list before the flow starts:

- a domino data input is driven by a block input, by the LO output of a
  tie cell or by a dom_or2_std Y;
- a dom_or2_hold2 data input is driven by a block input or a tie LO only,
  because a dom_or2_std Y falls as CLK falls, inside the hold of hold2;
- a held Y drives only static cell inputs or block outputs.

Anything else is a break, named by instance and pin, so an inverter or a
buffer between two domino stages is refused too, and so is a domino input
tied high. A CLK pin may be driven through hv_buf_x2. The check reads the
cell kinds and pin roles from the cells' descriptors. An unknown cell or pin, a
net with no driver or with two, and a netlist that cannot be read also fail.
tests/rules.test holds one case file for each of these in tests/cases/.

Flow
----

``make block`` runs, after ``make``, the netlist rules, the OpenROAD flow
(block/flow.tcl), the GDS merge and the OpenSTA report. The flow sources one
small file per step and prints the time of each.

.. list-table::
   :header-rows: 1

   * - file
     - step
   * - config.tcl
     - paths, views and the floorplan and routing numbers
   * - floorplan.tcl
     - the kit's sg13g2_tech.lef, lef/hv_site.lef, our cell LEFs, the typical Liberty, the netlist and the rows
   * - tracks.tcl
     - routing tracks at the cells' pin tracks
   * - taps.tcl
     - hv_tap at both row ends and between them
   * - pdn.tcl
     - Metal1 followpin rails and Metal4 straps
   * - place.tcl
     - global placement, pin placement and detailed placement
   * - cts.tcl
     - the clock tree of hv_buf_x2, then detailed placement again
   * - fill.tcl
     - hv_fill4 and hv_fill1 in every gap, with a check that each row is full
   * - route.tcl
     - global and detailed routing on Metal2 to Metal5, failing on any violation left
   * - merge.py
     - KLayout merges the cell GDS into the routed DEF with the kit's layer map
   * - sta.tcl
     - OpenRCX extraction with the kit's rules and OpenSTA at tt and ss
   * - checks.tcl
     - run by ``make electrical`` (a stage of .ci/run), fails on any pin
       past its max_transition or max_capacitance at tt or ss

The results go to build/block/ (ctrl_block.odb, .def and .gds, sta.rpt,
electrical.rpt and the logs), and none of them is committed. The flow's own checks, the count of
violations in the router's report, the row fill and the GDS merge's use of
every cell's GDS, live in block/checks.tcl and block/merge.py, with their
cases in tests/block.test.

Floorplan
---------

The counts below are from the database that ``make block`` wrote on
2026-12-21 with dom_and2_hold1 in the netlist, read with an OpenROAD probe
script outside the repository. The netlist did not fit the four rows of
the block before, where detailed placement failed on both dom_or2_std
cells, so the block has five.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - rows
     - 5 rows of 60 HvCoreSite sites (28.80 um by 6.30 um)
   * - core
     - 28.80 um by 31.50 um, 4.80 um in from the die at the sides and 6.30 um at the bottom and top
   * - die
     - 38.40 um by 44.10 um
   * - logic cells
     - 15 cells and 7 hv_buf_x2 of the clock tree, 635.0 um2, 70.0% of the core
   * - taps
     - 13 hv_tap, 83.0% of the core with the logic
   * - fill
     - 6 hv_fill4 and 27 hv_fill1
   * - largest tap spacing in a row
     - 27.36 um
   * - straps
     - one VDD and one VSS strap on Metal4, 0.44 um wide and 0.36 um apart, over each end column of hv_tap, 27.36 um apart
   * - Metal2 tracks
     - x = 0.24 + 0.48 k from the core origin, which lies on a whole site

tapcell places hv_tap as the end cap of every row and between the ends at
the template's tap pitch of 36 um, so no tap is more than 27.36 um from the
next in a row. Because both end columns line up in every row, the straps can
stand over them. The via stacks from Metal4 down to the rails then put their
Metal2 and Metal3 only over hv_tap, and no power runs on Metal2 or Metal3
over a logic cell.

What the router needed from the cells
-------------------------------------

- Routing tracks that match the pins. The tech LEF gives Metal2 an offset of
  0, and our pins sit on x = 0.24 + 0.48 k, so tracks.tcl sets every
  routing layer's x offset to 0.24.
- A free Via1 on every signal pin. dom_or2_hold2 had its Metal2 jumper of
  node X on gap row 0, across the Via1 places of CLK, A and B, and the
  router stopped with "No access point for u2/CLK". The input bars of
  hold2 now reach gap row 2, where a Via1 with its Metal2 keeps 0.435 um
  from node X's jumper. Y, which had a jumper on row 4, now runs above the
  PMOS devices (doc/held_cells.rst).
- The Via1 cuts of the cells' jumpers in the LEF. Magic's LEF leaves them
  out, and after the hold1 and hold2 sizes changed the router set a Via1 on
  hold2's Y bar beside the jumper's own, so the two cuts merged and the
  kit's deck found V1.a and M2.c1. magic/draw.tcl now adds every cut that
  a jumper draws as a Via1 obstruction, which tests/build.test checks
  against the GDS.
- hv_tap usable as an end cap, and the fill cells as CORE SPACER.

tests/pinaccess.test keeps a router-level check of this. block/pin_access.tcl
places every built cell with a signal pin in a row in each of the four
orientations R0, MX, MY and R180, and runs the router's pin access. Every
pin must get an access point. The earlier hold2 abstract is kept in
tests/cases/pin_access_jumper.lef and must fail on its CLK.

Clock tree
----------

cts.tcl builds the tree with OpenROAD's clock_tree_synthesis from
hv_buf_x2 only. The tool takes its slew limit from the buffer's own Liberty
(0.4 ns) unless it is told otherwise, so the tree is characterised with the
slow-hot Liberty and the least CLK max_transition of the domino cells, the
0.1 ns of dom_or2_hold1 from its descriptor. It built two trees, one for the
latches and one for the dom_or2_std cells, with 7 buffers in all.

The tree takes a dom_or2_std for a clock gate, because its Y follows CLK.
In a first netlist each pair output drove two held cells, and
clock_tree_synthesis cloned both dom_or2_std cells, one copy for each
sink, without a message of its own beyond the warnings on the clone nets.
With set_dont_touch on the domino cells it stopped instead ("Attempt to
disconnect term B of dont_touch instance"). Each dom_or2_std output
therefore drives one domino input, and the netlist rule check and the
routed netlist hold the same cells.

The worst slews at the CLK pins, from OpenSTA on the routed block
(``make block`` on 2026-12-21, typical RC from the kit's OpenRCX rules, the
slews of every pin read in a probe deck beside block/sta.tcl):

.. list-table::
   :header-rows: 1

   * - CLK pin
     - limit
     - tt_3p30V_25C
     - ss_3p00V_125C
   * - u_fault (dom_or2_hold1)
     - 0.1 ns
     - 39.4 ps
     - 60.2 ps
   * - u_urgent (dom_or2_hold2)
     - 0.4 ns
     - 38.9 ps
     - 59.1 ps
   * - u_wake (dom_or4_hold1)
     - 0.4 ns
     - 38.9 ps
     - 59.1 ps
   * - u_trip (dom_and2_hold1)
     - 0.4 ns
     - 39.4 ps
     - 60.2 ps
   * - u_pair01, u_pair23 (dom_or2_std)
     - 0.4 ns
     - 32.2 ps
     - 49.0 ps

``make electrical`` reads electrical.rpt, which sta.tcl writes with the
worst max slew and max capacitance of each corner, and fails on any pin past
its limit. Its cases in tests/block.test hold a CLK pin 0.1 ps past its limit
at ss, an output 0.2 fF past its max_capacitance at tt, a report without the
ss corner, a garbled row and a missing report, each of which must fail.

Timing
------

block/ctrl_block.sdc sets CLK to 5 ns (200 MHz) with a 0.1 ns transition at
the port. The clock reaches the CLK pins 0.33 to 0.34 ns (tt) and 0.47 to
0.50 ns (ss) after the port (report_clock_latency in the same probe), so requests change 1.5 ns after CLK falls at the port, after
the hold of dom_or2_hold2 behind the tree at both corners. OpenSTA judges
non_seq_setup_rising against the CLK rise of the cycle that launched the
data, so the SDC moves the check of the held cells' inputs on by one cycle,
with the hold check kept in its own cycle. The clock is propagated through
the routed parasitics.

OpenSTA (``make block`` on 2026-12-22, with the Liberty of dom_or2_hold2's
long foot keeper and typical RC from the kit's OpenRCX rules) gives:

.. list-table::
   :header-rows: 1

   * - check
     - tt_3p30V_25C
     - ss_3p00V_125C
   * - worst setup slack, held and dom_or2_std inputs
     - 1.32 ns
     - 1.46 ns
   * - worst hold slack of the block (u_urgent, hold_falling)
     - 0.78 ns
     - 0.40 ns
   * - worst hold slack to CLK rising (u_wake, hold_rising)
     - 2.09 ns
     - 1.96 ns
   * - hold slack of u_fault (dom_or2_hold1, hold_rising)
     - 3.30 ns
     - 3.01 ns
   * - outputs, setup at 1.0 ns before CLK rises
     - 3.22 ns
     - 2.81 ns

A hand calculation of the hold of u_urgent/A at tt agrees with OpenSTA.
CLK falls at 2.5 ns and reaches u_urgent/CLK 0.34 ns later. hold_falling of
dom_or2_hold2 is 0.368 and 0.442 ns at the 0.02 and 0.1 ns CLK slews, so at
the pin's 0.036 ns it is 0.383 ns. The requests arrive at 4.0 ns, which
leaves 0.78 ns, as OpenSTA gives. Without the tree's delay the slack would be 1.12 ns, and from
hold_rising (0.314 ns at the 0.1 ns slew) 0.84 ns.

The hold_rising values grew with the judgement at 0.1 pF (for
dom_or2_hold1 from 0.15 to 0.29 ns at tt and from 0.19 to 0.41 ns at ss),
and again with the judgement of the held cells with the clock stopped (at
the fastest CLK slew, dom_or2_hold1 from 0.266 to 0.362 ns at tt and from
0.382 to 0.492 ns at ss, dom_or4_hold1 from 0.532 to 0.642 ns at ss).
The dom_or2_std outputs that reach u_wake fall only with CLK, and the
requests change 1.5 ns after CLK falls, so every hold slack to CLK rising
stays above 1.9 ns. The worst hold of the block is hold_falling of
u_urgent.

The hold of u_fault/A at tt adds up as follows. The clock reaches
u_fault/CLK 0.329 ns after the port, and OpenSTA takes a library hold time
of 0.374 ns, between the Liberty's 0.362 and 0.412 ns at the 0.02 and
0.1 ns CLK slews, which is the pin's slew of about 0.039 ns. The required
time is 0.703 ns, and the request arrives at 4.0 ns.

The dom_or2_std outputs reach u_wake during evaluation, so OpenSTA reports
them as latch paths that borrow 0.08 ns (tt) and 0.12 ns (ss) of the time
that dom_or4_hold1 allows, with zero slack by definition.

DRC and LVS
-----------

``signoff run signoff/hvlib.toml`` on 2026-12-21, on the block with
dom_and2_hold1, passed the routed item for every row cell. The kit's
KLayout deck found no violation in build/block/ctrl_block.gds, Magic and
netgen matched its 100 devices with the netlist, and each of the twelve
cells, hv_inv_x1, hv_inv_x4, hv_buf_x2, hv_tiehilo, hv_tap, hv_fill1,
hv_fill4, dom_or2_std, dom_or2_hold1, dom_or2_hold2, dom_or4_hold1 and
dom_and2_hold1, is used in the block and was judged as it is now drawn. The
routed check covers DRC and LVS only, so timing, antennas and density are
not judged there, and ``make electrical`` judges the slews and loads.
