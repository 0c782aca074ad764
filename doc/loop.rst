Sizing loop
===========

The sizing loop (loop/, Tcl) picks the transistor widths of each domino
cell and the length of its precharge device M1. For every point of a fixed
grid it redraws the cell, extracts it and simulates it, and it chooses the
point with the least standby leakage among those that meet every locked
row of the cell at every corner.

.. code-block:: sh

   make                          # the loop needs hv_tap's layout and hv_inv_x1's netlist
   make loop CELL=dom_or2_hold1  # one cell, or make loop for every domino cell
   make && make views            # views of the new sizes

Method
------

A point is one set of widths and lengths. The loop runs each point in a
run folder of its own under build/loop/CELL/, one worker per core, sharing
only the read-only sources. The workers run in the job pool of char/pool.tcl,
which also runs the characteriser's ngspice decks.

- loop/loop.tcl writes the point's sizes.tcl and the cell's CDL with the
  point's widths and lengths into the folder. A length is written only for
  a device whose sizes.tcl gives one (``set length(M1) 0.40``).
- loop/point.tcl runs the Magic generator and the finishing step there, then
  writes a configuration of the cell and the tap cell (point.toml, ports from
  the cell's descriptor) and runs ``signoff extract`` on it, which also
  matches the layout against the point's CDL.
- It writes the loop's own paper and standby decks (loop/decks.tcl) and runs
  each with one ngspice thread. These decks share only the solver options
  (benches/options.inc) with the decks of benches/, which signoff runs.
- loop/measure.tcl makes the point's figures from those that ngspice prints,
  which char/figures.tcl reads as it does for the characteriser.

The decks take the pins, their order and the function from the cell's
descriptor. The paper sequence runs on the first data pin (A). Every other
data pin is held at the levels under which Y follows A, the first such state
in counting order with the clock high, so the OR cells hold them at 0 and
dom_and2_hold1 holds B at 1. The standby deck has one lane for each input
state in each group of held values, so a two-input hold1 has 8 lanes and
dom_or4_hold1 has 32. It does not depend on the function.

A held cell whose function stays low with A high and every other data pin
low has a stack node between A's device and the rest of the pull-down. Its
paper deck adds two charge-sharing lanes on the fast clock, one at 100 fF
and one at one hv_inv_x1 input. Their inputs follow this sequence, shown for
dom_and2_hold1.

.. list-table::
   :header-rows: 1

   * - from (ns)
     - A
     - B
     - effect
   * - 0
     - 0
     - 1
     - the evaluation at 2.5 ns discharges the stack node, Y is low
   * - 6.25
     - 0
     - 0
     - B falls in precharge, the stack node stays discharged
   * - 7.55
     - 1
     - 0
     - A rises 50 ps after CLK, the dynamic node shares charge with the
       stack node while Y is held low (glitch)
   * - 11.25
     - 1
     - 1
     - Y rises at 12.5 ns
   * - 15.05
     - 0
     - 0
     - both fall 50 ps after CLK, before M1 has charged the stack node
   * - 17.48
     - 1
     - 0
     - A rises 20 ps before CLK, and Y falls from a held 1 at the CLK rise
       at 17.5 ns while the charge is shared (shared fall)
   * - 21.25
     - 0
     - 0
     -

The discharging state is the one with A low and the most other pins high
that leaves Y low. The loop takes A's device as the one at the dynamic node,
as in the cell's schematic. The two lanes stay inside the paper deck, so a
point still runs two ngspice decks at each corner. The OR cells' decks are
unchanged.

The A rise before the shared fall is the one that the paper bench found the
slowest among rises from 60 ps before to 800 ps after the CLK rise at ss and
ff (doc/benches.rst). The inputs fall 50 ps after CLK rather than with it.
Three 10 ps edges at one instant couple the dynamic node to -1.3 V and pull
the held 1 of the lane at one hv_inv_x1 input down by 11% of VDD at tt
(p006 of the second run below, read from its waveform), which no input of a
block does.

The figures of a point are these.

.. list-table::
   :header-rows: 1

   * - figure
     - measured as
   * - delay_ps
     - the worst of CLK to Y rise, CLK to Y fall and A to Y rise with 100 fF,
       in the paper sequence of doc/benches.rst, and the shared fall where
       the deck has the charge-sharing lanes
   * - power_uw
     - supply mean over four cycles plus VDD times the charge of each rising
       CLK and A edge, 200 MHz clock and 50 MHz data
   * - area_um2
     - the cell outline from the abstract that Magic writes
   * - leak_pw
     - the worst DC operating point with CLK low over every input state and
       held value, with the power of every source counted, solved to an
       abstol of 1e-16 A because the shared 0.1 pA stops the operating
       point up to 10% short of these currents
   * - droop_pct
     - held cells, largest excursion of a held Y from its rail in precharge,
       at 100 fF and at one hv_inv_x1 input, with 10 ps and slowest CLK falls.
       In the charge-sharing lanes it includes the evaluation from 7.5 ns,
       so the glitch is judged against the droop row
   * - share_fall_ps
     - CLK to Y fall at 17.5 ns in the charge-sharing lane at 100 fF
   * - glitch_pct
     - largest rise of the held-low Y in the charge-sharing lanes between
       7.5 and 10 ns
   * - dip_pct
     - fall of the dynamic node below VDD in the 2 ns after CLK rises with
       A low and the other data pins where Y follows A, after a held 1 in
       the held cells (design review R2)
   * - precharge_ns
     - time from the 50% point of the 10 ps CLK fall at 10 ns until the
       dynamic node (x1.dyn) is back at 90% of VDD, in the power lane of the
       paper deck after an evaluation that discharged the node, with A
       still high

The loop runs in four steps.

1. The present sizes (phase present) and the coarse grid run at
   tt_3p30V_25C.
2. A point is infeasible when its layout, finishing or match fails, when an
   arc has no output event in its window, when its droop exceeds the
   droop row's limit, or when its precharge at ss_3p00V_125C exceeds
   1.25 ns (half the precharge phase at 200 MHz) or could not be measured
   there. The precharge limit is the loop's own (loop/choose.tcl), as the
   locked file has no such row. The Pareto front is taken over the
   feasible points in delay, power, area and leakage. The front and the
   present sizes then run at ss_3p00V_125C and ff_3p60V_125C, and every
   point that ran there gets a verdict at each corner against every locked
   paper and standby row of its cell (design review R6). The rows, limits and corners are read from
   signoff/hvlib.limits.toml. A value exactly at its limit passes. A front
   point whose precharge at ss_3p00V_125C is too slow leaves the front, and
   the points that it hid run at the other corners in turn.
3. At most 27 refined points lie half a coarse step from the three best
   points, along one axis at a time. The best points are those that pass
   every corner, in the order of the choice. Where none passes, they are the
   points with the least summed excess over their limits. Refined points run
   like coarse ones, and new front points run at the other corners.
4. Among front points that pass every corner, the loop chooses the least
   leakage at tt. Leakages within 2% of the least tie and go on to lower
   power, powers within 2% to smaller area, and then the earlier point. The
   loop writes doc/loop/CELL_pareto.csv with every point, and for a chosen
   point cells/CELL/sizes.tcl and the CDL widths and lengths. Where no point passes
   every corner it says so, keeps the present sizes and marks their row as
   kept.

The retention rows are left to signoff, because their lanes need the
characterised setup of the point. The loop prints them as rows left to
signoff.

Grids
-----

Each cell's grid is fixed in cells/CELL/sweep.tcl. Sizes are in um, and
every width stays inside the row template's device bands (NMOS 1.6 um,
PMOS 2.0 um a finger), so the widths leave the outline, and with it the
area, unchanged. Every OR cell sweeps the width and the length of M1,
because M1 sets how fast the dynamic node precharges, and with it the droop
of a held 1. dom_and2_hold1 sweeps M1's width only and keeps its length at
0.52 um, because an eighth axis would take 243 points at the fraction of 27.

The coarse grid is a regular fraction of the full grid of three levels on
every axis. With level indices i(a) on the axes a = 0, 1, 2 and so on, a
fraction of 3, 9 or 27 keeps the points that satisfy the first one, two or
three of these equations mod 3:

- the sum of i(a) is 0
- the sum of (a mod 3) i(a) is 0
- the sum of (a / 3 mod 3) i(a) is 0, with integer division

The first alone gives the one-third fraction of the earlier five-axis
grids. dom_or2_std takes 9 on six axes and the held cells take 27 on seven,
81 points each. In these designs each level of an axis appears 27 times
and each pair of levels of two axes 9 times. An axis may move several
devices together, each level giving one width for each device, as in
dom_and2_hold1's data axis, which keeps MA and MB at one width. The loop
refuses a sweep file whose fraction leaves an axis unbalanced, whose axes
have other than three levels under a fraction, or whose coarse grid
exceeds 81 points.

.. list-table::
   :header-rows: 1

   * - cell
     - axis
     - devices
     - levels
   * - dom_or2_std
     - keeper, footer, output PMOS, output NMOS, precharge width, precharge
       length
     - MK, M3, M4, M5, M1, M1 length
     - 0.30 0.40 0.60; 0.40 0.80 1.20; 1.00 1.60 2.80; 0.40 0.60 1.00;
       0.35 0.60 1.00; 0.40 0.50 0.58
   * - dom_or2_hold1
     - keeper, footer, pass, output PMOS, output NMOS, precharge width,
       precharge length
     - MK, M3, M6, M4, M5, M1, M1 length
     - 0.30 0.40 0.60; 0.80 1.20 1.60; 0.30 0.45 0.60; 2.40 3.20 4.00;
       0.60 0.90 1.20; 0.35 0.60 1.00; 0.40 0.50 0.58
   * - dom_or2_hold2
     - keeper, footer, pass, output pair, foot inverter, precharge width,
       precharge length
     - MK, M3, M6, M4 with M5, MFN with MFP, M1, M1 length
     - 0.30 0.40 0.60; 0.80 1.20 1.60; 0.70 1.00 1.30;
       2.40/1.40 3.20/1.50 4.00/1.60; 1.00/0.80 1.30/0.80 1.60/1.00;
       0.35 0.60 1.00; 0.40 0.46 0.52
   * - dom_or4_hold1
     - keeper, footer, pass, output PMOS, output NMOS, precharge width,
       precharge length
     - MK, M3, M6, M4, M5, M1, M1 length
     - 0.30 0.40 0.60; 0.60 0.80 1.00; 0.45 0.60 0.80; 2.00 2.40 2.80;
       1.00 1.10 1.20; 0.30 0.40 0.60; 0.40 0.46 0.52
   * - dom_and2_hold1
     - keeper, footer, data pair, pass, output PMOS, output NMOS, precharge
       width
     - MK, M3, MA with MB, M6, M4, M5, M1
     - 0.30 0.40 0.60; 0.60 0.80 1.00; 0.80 1.00 1.20; 0.60 0.80 1.00;
       2.00 2.40 2.80; 1.10 1.16 1.22; 0.30 0.40 0.50

The output pair of dom_or2_std is two axes, as the cell has no M6.

Pareto table
------------

doc/loop/CELL_pareto.csv holds one row per point in sweep order.

.. list-table::
   :header-rows: 1

   * - columns
     - content
   * - point, phase
     - p000 is the present sizes, then coarse and refine points
   * - one per device, and DEVICE_length
     - the point's widths in um, and each length that sizes.tcl gives
       (M1_length)
   * - area_um2 to precharge_ns
     - figures at tt_3p30V_25C, with the rise, fall and A arcs apart, and
       share_fall_ps and glitch_pct in a table of a cell with the
       charge-sharing lanes
   * - seconds
     - time of the point at tt on one core, with all workers running
   * - feasible, reason
     - the typical feasibility and its reasons
   * - pareto
     - on the front
   * - CORNER figure
     - delay, power, leakage, droop and precharge at ss_3p00V_125C and
       ff_3p60V_125C, with the shared fall and glitch where the table has
       them, empty where the point did not run there. The
       precharge that the limit judges is ss_3p00V_125C precharge_ns
   * - CORNER verdict
     - pass, the failed rows, or not run
   * - chosen
     - yes for the chosen point, kept for the present sizes where none was
       chosen

Checks
------

- tests/loop.test covers the loop's reading and choice with case files in
  tests/cases/: the worst delay on unequal rise and fall in both orders, a
  leakage ceiling just above, just below and at a point's value, the tie
  rule in both orders, a best typical point that fails at slow-hot, a point
  with no output event, a precharge of 1.26 and 1.24 ns at slow-hot, the
  grid counts, the balance of every fraction and the refinement, lengths
  in sizes, sweep and CDL, and missing and garbled sizes, sweep, limits and
  measurement files, with a precharge that ngspice could not measure.
- tests/loop.test also writes the decks of a four-input cell and checks the
  lane counts (5 paper lanes, 16 standby states in each held group), every
  state with each held value, the descriptor's port order (also with CLK
  first), the sequence on the first data pin only and the two-input lanes
  as before. Pins with no data pin, two clocks or an input role must fail.
- For the function, tests/loop.test checks the held levels of the other
  data pins (0 for an OR, B at 1 for dom_and2_hold1), the AND's paper
  sequence on A with B high, the A and B levels of the charge-sharing lanes
  at each change, the AND's 8 standby lanes, the OR cells' paper decks
  against copies written before the function was read, and that a garbled
  function or one that does not follow A fails. The worst delay, glitch and
  droop are read from case files in both orders of the sharing and the
  other lanes, with a shared fall that has no event and a missing glitch.
- tests/cdl.test compares every cell's CDL with its sizes.tcl, widths
  always and lengths where sizes.tcl gives them.
- The planted fault fall_as_rise (tests/faults/fall_as_rise.patch) makes the
  loop read the fall delay where it reads the rise. signoff runs
  tests/loop.test on the patched copy, which must fail loop-worst-rise.
- tests/signoff/rerun.test runs in ``make test`` after ``signoff run``. For
  each cell it takes area, delay, power and leakage at tt from that run
  (report.json, and spec/values.csv for the typical delay and power, as the
  report holds only the worst corner of those rows) and compares them with
  the committed row of the Pareto table within 1%.
- bench-dip-CELL in tests/bench.test compares the committed row's dip with
  a deck of its own on the extracted cell within 10%, with the ports in the
  descriptor's order and the other data pins at VDD where A alone does not
  raise Y.

Results
-------

The tables of the two-input cells come from a run with the grids that
include the two M1 axes, on 8 workers on 2026-12-21 (``tclsh loop/loop.tcl
CELL``, as ``make loop CELL=CELL`` runs it). The drawings had changed
(doc/held_cells.rst, wiring of Y and the dynamic node), so every cell ran,
and then ran again.

- The first run of each cell, on the first redraw of the Y wire, chose M1
  of 0.35 by 0.52 um for hold1 and showed hold2's leakage 9% under the
  standby bench at tt, as the operating point stopped short at the shared
  abstol. The loop's standby decks now solve to 1e-16 A (leak_pw above).
- The second run, with that fix, kept hold1's sizes (p000, the first run's
  p007). dom_or2_hold1's committed table is this run's.
- The third run, on the Metal2 route of Y, gave the committed table of
  dom_or2_std. For hold1 it chose p028 (M1 1.00 by 0.46,
  MK 0.40, M6 0.30), whose setup_falling the characteriser could not
  bracket at the 0.4 ns CLK slew point at ff_3p60V_125C ("the far end
  1438 ps fails"), so hold1 stays on the second run's drawing and sizes.
- A fourth run of dom_or2_hold2 alone, on the drawing with the long foot
  keeper and the foot inverter axis above, gave its committed table
  (``tclsh loop/loop.tcl dom_or2_hold2`` on 8 workers, 2026-12-22, 114 s).

dom_or4_hold1 ran twice on 2026-12-21 with ``taskset -c 4-7 tclsh
loop/loop.tcl dom_or4_hold1 -j 4`` after ``make build/extracted/done
build/gds/hv_tap.gds``. This is the command of ``make loop`` on 4 workers,
without the characterisation that the target's ``all`` runs first, while
the other cores characterised the cell. The second run, on the grid above,
gave the second run's table (dom_or4_hold1 study below). The cell then kept the
library's 0.4 ns CLK limit (doc/characterisation.rst), which the loop uses
as the slowest CLK fall of its droop lanes, so a third run on the same grid
with ``taskset -c 6-7 tclsh loop/loop.tcl dom_or4_hold1 -j 2`` gave the
committed table.

dom_and2_hold1 ran three times on 2026-12-21. The first, with ``taskset -c
5,6,7 tclsh loop/loop.tcl dom_and2_hold1 -j 3`` at 20a9096 after the GDS
and abstract of the cell (``make build/gds/dom_and2_hold1.gds
build/lef/dom_and2_hold1.lef``), raised A 50 ps after the CLK rise of the
shared fall and chose p006. ``make loop`` could not run it, because its
``all`` needs the cell's Liberty, which did not exist yet. The second, with
``taskset -c 2-7 tclsh loop/loop.tcl dom_and2_hold1 -j 6``, raised A 20 ps
before that CLK rise and dropped the inputs with the CLK fall, and no point
passed every corner (the ss delay and droop rows). The third, with ``taskset
-c 0-7 tclsh loop/loop.tcl dom_and2_hold1 -j 8`` on the sequence above,
gave the committed table and kept p006's sizes as its present point.

.. list-table::
   :header-rows: 1

   * - cell
     - run
     - points (coarse, refined)
     - feasible at tt
     - on the front
     - run at three corners
     - pass every corner
     - choice
   * - dom_or2_std
     - third
     - 109 (81, 27)
     - 109
     - 24
     - 32
     - 20
     - p000, present sizes
   * - dom_or2_hold1
     - second
     - 107 (81, 25)
     - 79
     - 24
     - 27
     - 14
     - p000, the first run's p007
   * - dom_or2_hold2
     - fourth
     - 101 (81, 19)
     - 40
     - 10
     - 17
     - 4
     - p082
   * - dom_or4_hold1
     - third
     - 108 (81, 26)
     - 108
     - 27
     - 108
     - 28
     - p000, the second run's p004
   * - dom_and2_hold1
     - third
     - 109 (81, 27)
     - 107
     - 29
     - 31
     - 22
     - p000, the first run's p006

The committed sizes and their figures from the loop's decks follow.
precharge is the loop's own figure, judged at ss_3p00V_125C only.

.. list-table::
   :header-rows: 1

   * - cell
     - sizes (um)
     - corner
     - delay (ps)
     - power (uW)
     - leakage (pW)
     - droop (%)
     - precharge (ns)
   * - dom_or2_std p000
     - M1 1.00 by 0.40, MK 0.30, M3 0.40, M4 1.60, M5 0.60
     - tt_3p30V_25C
     - 682
     - 142.4
     - 1.05
     -
     - 0.142
   * -
     -
     - ss_3p00V_125C
     - 1044
     - 113.6
     - 121
     -
     - 0.217
   * -
     -
     - ff_3p60V_125C
     - 680
     - 171.9
     - 2002
     -
     - 0.138
   * - dom_or2_hold1 p000
     - M1 0.35 by 0.52, MK 0.30, M3 0.80, M4 2.40, M5 1.20, M6 0.60
     - tt_3p30V_25C
     - 714
     - 90.7
     - 1.44
     - 8.04
     - 0.519
   * -
     -
     - ss_3p00V_125C
     - 1195
     - 73.6
     - 169
     - 7.57
     - 0.838
   * -
     -
     - ff_3p60V_125C
     - 659
     - 111.6
     - 2404
     - 6.79
     - 0.578
   * - dom_or2_hold2 p082
     - M1 0.60 by 0.40, MK 0.50, M3 1.20, M4 4.00, M5 1.60, M6 0.70, MFN 1.00 by 0.56, MFP 0.80, MFK 0.30 by 2.00
     - tt_3p30V_25C
     - 726
     - 137.5
     - 4.67
     - 9.08
     - 0.518
   * -
     -
     - ss_3p00V_125C
     - 1192
     - 109.9
     - 373
     - 7.81
     - 0.793
   * -
     -
     - ff_3p60V_125C
     - 706
     - 175.5
     - 4913
     - 9.61
     - 0.531
   * - dom_or4_hold1 p000
     - M1 0.30 by 0.46, MK 0.30, M3 0.60, M4 2.00, M5 1.10, M6 0.60
     - tt_3p30V_25C
     - 698
     - 90.9
     - 1.25
     - 7.67
     - 0.603
   * -
     -
     - ss_3p00V_125C
     - 1175
     - 73.5
     - 145
     - 6.83
     - 0.982
   * -
     -
     - ff_3p60V_125C
     - 657
     - 112.3
     - 2166
     - 6.94
     - 0.655
   * - dom_and2_hold1 p000
     - M1 0.40 by 0.52, MK 0.30, MA 1.00, MB 1.00, M3 0.60, M4 2.00, M5 1.22, M6 1.00
     - tt_3p30V_25C
     - 679
     - 95.3
     - 1.24
     - 9.19
     - 0.512
   * -
     -
     - ss_3p00V_125C
     - 1162
     - 77.0
     - 144
     - 8.89
     - 0.806
   * -
     -
     - ff_3p60V_125C
     - 673
     - 118.9
     - 2151
     - 8.46
     - 0.562

The data devices of the OR cells (MA and MB, and MC and MD in
dom_or4_hold1) stay at 1.00 um, and the devices of hold2's X discharge and
foot keeper (M7, M7B, MFK) at 0.30 um (cells/CELL/sizes.tcl). hold2's MFK
is 2.00 um long and its MFN 0.56 um, which no axis moves
(doc/held_cells.rst).

- dom_or2_std. The present sizes keep the least leakage among the points
  that pass every corner, so its M1 stays at 1.00 by 0.40 um.
- dom_or2_hold1. The slowest precharge of the grid, M1 at 0.35 by 0.52 um
  (0.84 ns at ss), brings the droop under 10% at every corner on the gap
  row 2 drawing. With the smaller output PMOS (2.40 um), the ss delay of
  1195 ps leaves 5 ps to the 1200 ps row.
- dom_or2_hold2. On the drawing with the long foot keeper the output pair
  widens to 4.00 and 1.60 um, M6 narrows to 0.70 um, M3 to 1.20 um and MK
  to 0.50 um, and M1 is 0.60 by 0.40 um. The ss delay of 1192 ps leaves
  8 ps to the row, the droop of 9.61% at ff leaves 0.39 points, and the ff
  leakage of 4913 pW leaves 87 pW to the ceiling.
- dom_or4_hold1. The footer and the output PMOS set the leakage, and the
  17 points with M3 at 0.60 and M4 at 2.00 um that pass every corner lie
  within 2% of the least (1.252 to 1.256 pW at tt, 2166 pW at ff). Their
  powers within 2% of the least and their equal areas leave the earliest
  point, p004 in the second run, which the third run keeps as its present
  sizes. The ss delay of 1175 ps leaves 25 ps to the row. The dip of the
  dynamic node is 34.0, 32.8 and 31.8% at tt, ss and ff (loop output of
  the third run).

- dom_and2_hold1. Its shared fall is the worst arc at ss at every point
  that ran there. From hold1's sizes (the first run's p000, 1259 ps shared
  and 1210 ps plain fall at ss) the first run's p006 widens M6 from 0.60 to
  1.00 um and M5 to 1.22 um, the widest the drawing holds, and narrows M3
  to 0.60 and M4 to 2.00 um. In the third run its ss delay of 1162 ps
  leaves 38 ps to the row, and its droop of 9.19% at tt leaves 0.81 points.
  The keeper stays at 0.30 um. The 22 points that pass every corner leak
  1.24 to 1.63 pW at tt, and the present point is the earliest of those
  within 2% of the least leakage and power.

Against dom_or2_std's chosen point at tt, dom_or2_hold1 draws 90.7 against
142.4 uW (ratio 0.64, goal 0.75) on 42.3 against 36.3 um2 (ratio 1.17,
goal 1.35). dom_or2_hold2 draws 137.5 uW (0.97) on 66.5 um2 (1.83).

Hold2 study
-----------

With the present sizes, dom_or2_hold2's CLK to Y fall at ss_3p00V_125C is
1699 ps against the 1200 ps row, and Y is still falling when precharge
starts, which reads as 15.1% droop. The fall runs through M3, the foot
inverter (MFN, MFP), M6 and M5, while the rises through M4 take 480 and
560 ps at ss with the present sizes. Standby leakage at ff_3p60V_125C, 4890 pW of the 5000 pW
ceiling, is set by the held-0 states, where M4 and the foot inverter's
MFP are off with VDD across them.

We ran the loop on two grids, each on 2026-12-20 with ``tclsh loop/loop.tcl
dom_or2_hold2``.

.. list-table::
   :header-rows: 1

   * - run
     - grid (um)
     - result
   * - first
     - MK 0.30 0.40 0.60; M3 0.80 1.20 1.60; M6 0.40 0.70 1.00; M4/M5
       2.40/1.20 3.20/1.40 4.00/1.60; MFN/MFP 0.60/0.50 1.00/1.00
       1.40/1.60
     - 101 points, none passes every corner. The least excess, p100 (MK
       0.60, M3 0.80, M6 1.00, M4 4.00, M5 1.60, MFN 0.80, MFP 0.75), gives
       1219 ps at ss with 4680 pW at ff. Points under 1200 ps at ss leak
       5220 to 5250 pW at ff (p072 and p081, 1159 and 1166 ps)
   * - second
     - M6 0.70 1.00 1.30; M4/M5 2.40/1.40 3.20/1.50 4.00/1.60; MFN/MFP
       0.80/0.80 1.00/1.00 1.40/1.60; MK and M3 as before
     - 89 points, three pass every corner. p083 (M3 1.00, MFP 0.80) gives
       1196 ps at ss with 4800 pW at ff. Two later runs of this grid chose
       the same point with the same figures

In the second grid the 27 points with M6 at 1.30 um fail Magic's Metal1
spacing rule (M1.b) in the generator and stand in the table as infeasible,
so the widest M6 that the present hold2 drawing holds lies between 1.15 and
1.30 um. Of the other points, 10 miss the droop row at tt.

The committed sizes come from the fourth run (Results), on the drawing
with the long foot keeper, where the foot inverter axis moves MFN at
0.56 um long. They meet delay at ss_3p00V_125C with 8 ps to spare and
leakage at ff_3p60V_125C with 87 pW. The retention rows are judged by
signoff on the characterised cell.

dom_or4_hold1 study
-------------------

dom_or4_hold1 started from hold1's sizes, with MC and MD at 1.00 um like MA
and MB. We ran the loop on two grids (commands in Results).

.. list-table::
   :header-rows: 1

   * - run
     - grid (um)
     - result
   * - first
     - MK 0.30 0.40 0.60; M3 0.80 1.20 1.60; M6 0.45 0.60 0.80; M4 2.40
       3.20 4.00; M5 0.90 1.20 1.60; M1 0.35 0.60 1.00; M1 length 0.40
       0.46 0.52
     - 109 points (81, 27), 67 feasible at tt, 21 pass every corner. The
       loop chose the present sizes p000 (1.45 pW at tt, 2410 pW at ff,
       1102 ps at ss). The 27 coarse points with M5 at 1.60 um and 3
       refined ones at 1.40 um fail the generator (Cnt.e), and the 12
       points over the droop row all have M1 at 1.00 um
   * - second
     - M3 0.60 0.80 1.00; M4 2.00 2.40 2.80; M5 1.00 1.10 1.20; M1 0.30
       0.40 0.60; MK, M6 and M1 length as before
     - 108 points (81, 26), all feasible at tt, 28 pass every corner.
       p004 is chosen. Of the points that ran at every corner, three with
       M5 at 1.00 um and one with M5 at 1.10 and M4 at 2.40 um miss the
       delay row at ss (1210 to 1299 ps)
   * - third, committed
     - as the second, with the droop lanes at the 0.4 ns CLK fall
     - 108 points (81, 26), all feasible at tt, 28 pass every corner. The
       present sizes, the second run's p004, are chosen again. The droop at
       tt rises from 7.23 to 7.67%

We changed the grid once. The first run chose sizes at the lowest level of
the keeper, footer, output PMOS and M1 width axes and at the longest M1
length, and a third of its coarse points asked for an M5 that the drawing cannot
hold. Single drawings with magic/build.sh on 2026-12-21, each changing one
size of the present ones, passed with M5 up to 1.22 um and failed at 1.25
um (M1.b), and failed with M1 lengths of 0.54, 0.55 and 0.58 um (Gat.d).
So the second grid keeps M5 at or under 1.20 um and M1's length at or under
0.52 um, and moves the footer, the output PMOS and M1's width one step
lower.

The committed point again sits at the lowest level of the keeper, footer,
output PMOS and M1 width axes. Below it the ss delay decides, as M5 at 1.00
um already misses the delay row. M4 and M5 both narrowed, and their
leakage sets how long a held 1 lasts on Y. The retention rows, which
signoff judges and the loop does not, are in doc/held_cells.rst.

dom_and2_hold1 study
--------------------

dom_and2_hold1 started from hold1's sizes. Single drawings with
magic/build.sh on 2026-12-21, each changing sizes of the present ones,
passed with M5 up to 1.22 um and failed at 1.25 um (M1.b), failed with an
M1 length of 0.54 um (Gat.d), and passed with MA and MB up to 1.60, M3 up
to 1.40, M6 at 1.00, M4 at 3.20, MK at 0.60 and M1 at 0.80 um. The
smallest and the largest level of every axis at once drew and matched in
loop/point.tcl, and so did every point of the run.

- The five points over the droop row at tt (10.0 to 10.1%) all have M1 at
  0.50 um.
- In the first run the worst droop of p006 was the held 1 of the
  charge-sharing lane at one hv_inv_x1 input at the end of the precharge
  from 15 ns, 9.46% at tt against 8.66% in the other lanes. There A and B
  fall 50 ps after CLK, so M1 charges the dynamic node alone. In the third
  run, with A rising 20 ps before the next CLK rise, the same point gives
  9.19%.
- The glitch peaks at the end of the CLK rise at 7.5 ns at every point and
  corner, before A rises, so the edge of CLK raises Y more than the shared
  charge does. It is at most 5.08% (ss).

Run time
--------

One point alone on one core at tt (``taskset -c 0 tclsh loop/point.tcl``
on the present sizes, 2026-12-20) took 5.7 s for dom_or2_std, 9.6 s for
dom_or2_hold1 and 13.5 s for dom_or2_hold2, against the 15 s budget. With 8
workers on 8 cores a point took 8.2, 11.0 and 13.1 s on average, and the
cells took 141, 193 and 252 s, from the summaries of the runs in Results.

dom_or4_hold1 is over the budget. One point alone on core 2 at tt
(``taskset -c 2 tclsh loop/point.tcl`` on hold1's sizes, 2026-12-21) took
15.9 s, of which the paper deck took 11.9 s and the standby deck 1.6 s.
The machine was shared, and dom_or2_hold1 took 12.9 s in the same way,
against 9.6 s above. With 4 workers on cores 4 to 7 a point took 15.6 s on
average, and the cell took 647 s (15.1 s and 681 s in the first run). The
third run on 2 workers on cores 6 and 7, beside a characterisation on cores
0 to 5, took 18.0 s a point and 1456 s for the cell.

dom_and2_hold1's paper deck has 7 lanes against hold1's 5, and a point
still runs two decks at each corner. One point alone on core 7 at tt
(``taskset -c 7 tclsh loop/point.tcl`` on the committed sizes, 2026-12-21)
took 8.0 s, of which the paper deck took 6.1 s and the standby deck 0.2 s.
dom_or2_hold1 took 5.9 s in the same way, with 4.1 s in its paper deck.
With 3 workers on cores 5 to 7 a point took 7.0 s on average, and the cell
took 355 s in the first run. The third run on 8 workers took 7.6 s a point
and 178 s for the cell.
