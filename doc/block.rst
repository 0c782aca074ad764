Control block
=============

ctrl_block is a small wake-up request detector built from the library's own
cells and placed and routed with OpenROAD. It shows that the cells place,
fill, tap and route in a real block, clean in the kit's DRC and LVS.

Logic
-----

Two dom_or2_std cells merge four requests in pairs during the evaluation
phase. A dom_or2_hold1 takes the two pair outputs and holds the wake flag
through the precharge phase. A dom_or2_hold2 takes the two urgent requests
straight from the block inputs and holds the urgent flag. Each held Y drives
one hv_inv_x1, and a second hv_inv_x1 drives the block output, so that every
held output sees the load of the droop benches.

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
     - dom_or2_hold1
     - any01, any23
     - wake_held
   * - u_urgent
     - dom_or2_hold2
     - urgent0, urgent1
     - urgent_held
   * - u_wake_n, u_wake_out
     - hv_inv_x1
     - wake_held
     - wake
   * - u_urgent_n, u_urgent_out
     - hv_inv_x1
     - urgent_held
     - urgent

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
     - any of req0 to req3 at the last evaluation, held while CLK is low
   * - urgent
     - output
     - either urgent request at the last evaluation, held while CLK is low

Netlist rules
-------------

A domino input must rise monotonically during evaluation, so block/rules.tcl
checks the netlist against an allowed list before the flow starts:

- a domino data input is driven by a block input or by a dom_or2_std Y;
- a dom_or2_hold2 data input is driven by a block input only, because a
  dom_or2_std Y falls as CLK falls, inside the hold of hold2;
- a held Y drives only static cell inputs or block outputs.

Anything else is a break, named by instance and pin, so an inverter or a
buffer between two domino stages is refused too. An unknown cell or pin, a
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
   * - fill.tcl
     - hv_fill4 and hv_fill1 in every gap, with a check that each row is full
   * - route.tcl
     - global and detailed routing on Metal2 to Metal5, failing on any violation left
   * - merge.py
     - KLayout merges the cell GDS into the routed DEF with the kit's layer map
   * - sta.tcl
     - OpenRCX extraction with the kit's rules and OpenSTA at tt and ss

The results go to build/block/ (ctrl_block.odb, .def and .gds, sta.rpt and
the logs), and none of them is committed. The flow's own checks, the count of
violations in the router's report, the row fill and the GDS merge's use of
every cell's GDS, live in block/checks.tcl and block/merge.py, with their
cases in tests/block.test.

Floorplan
---------

The counts below are from the database that ``make block`` wrote on
2026-12-21 at 9946ee4.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - rows
     - 4 rows of 60 HvCoreSite sites (28.80 um by 6.30 um)
   * - core
     - 28.80 um by 25.20 um, 4.80 um in from the die at the sides and 6.30 um at the bottom and top
   * - die
     - 38.40 um by 37.80 um
   * - logic cells
     - 8 cells, 229.8 um2, 31.7% of the core
   * - taps
     - 11 hv_tap, 45.4% of the core with the logic
   * - fill
     - 30 hv_fill4 and 11 hv_fill1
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

Timing
------

block/ctrl_block.sdc sets CLK to 5 ns (200 MHz) with a 0.1 ns transition at
the port. Requests arrive 1.0 ns after CLK falls, after the hold of
dom_or2_hold2 at both corners. OpenSTA judges non_seq_setup_rising against
the CLK rise of the cycle that launched the data, so the SDC moves the check
of the held cells' inputs on by one cycle, with the hold check kept in its
own cycle. The clock is propagated through the routed parasitics.

OpenSTA (``make block``, 2026-12-21, with the Liberty files whose constraints
are judged at 2 fF and at max_capacitance, typical RC from the kit's OpenRCX
rules) gives:

.. list-table::
   :header-rows: 1

   * - check
     - tt_3p30V_25C
     - ss_3p00V_125C
   * - worst setup slack, held inputs (u_urgent/A)
     - 1.53 ns
     - 1.50 ns
   * - worst setup slack, dom_or2_std inputs
     - 1.65 ns
     - 1.70 ns
   * - worst hold slack of the block (u_urgent/A, hold_falling)
     - 0.50 ns
     - 0.26 ns
   * - worst hold slack to CLK rising (u_wake/B, hold_rising)
     - 2.39 ns
     - 2.35 ns
   * - outputs, setup at 1.0 ns before CLK rises
     - 3.49 ns
     - 3.26 ns
   * - largest CLK slew, u_wake/CLK (limit 0.1 ns)
     - 0.1004 ns
     - 0.1004 ns

The hold_rising values grew with the judgement at 0.1 pF, from 0.15 to
0.29 ns at tt and from 0.19 to 0.41 ns at ss for dom_or2_hold1, but the
dom_or2_std outputs that reach u_wake fall only with CLK, so that slack
stays above 2 ns. The worst hold of the block is still hold_falling of
dom_or2_hold2, which the load does not move.

Two of these figures were checked by hand at tt. The hold of u_urgent/A is
the CLK fall at 2.5 ns plus hold_falling of dom_or2_hold2, 0.496 ns in the
Liberty at a 0.1 ns CLK edge, so the requests arriving at 3.5 ns keep
0.50 ns, as OpenSTA gives. Taken by mistake from setup_falling (0.482 ns),
the slack would be 0.52 ns, and from hold_rising (0.332 ns) 0.67 ns. The CLK
net in the SPEF has 50 ohm from the port to u_wake/CLK and about 10 fF
beyond the branch, an Elmore delay of about 0.4 ps, which bounds how much
the wire can slow the 0.1 ns edge (OpenSTA adds 0.4 ps).

The dom_or2_std outputs reach u_wake during evaluation, so OpenSTA reports
them as latch paths that borrow 0.20 ns (tt) and 0.28 ns (ss) of the
time that hold1 allows, with zero slack by definition.

The CLK pin of dom_or2_hold1 sees 0.4 ps more than its 0.1 ns
max_transition, since the port's 0.1 ns edge is slowed by the wire. The
block has no clock tree yet. The hv_buf_x2 tree of the architecture will
drive it, and until then the miss stands in the block row of
signoff/pending.

DRC and LVS
-----------

``signoff run signoff/hvlib.toml`` on 2026-12-21 at 9946ee4 passed the routed item for
every drawn row cell. The kit's KLayout deck found no violation in
build/block/ctrl_block.gds, Magic and netgen matched its 43 devices with the
netlist, and each of hv_inv_x1, hv_tap, hv_fill1, hv_fill4, dom_or2_std,
dom_or2_hold1 and dom_or2_hold2 was judged as it is now drawn. The routed
check covers DRC and LVS only, so timing, antennas and density are not
judged there. The cells that are not drawn yet stay open in
signoff/pending.
