Sizing loop
===========

The sizing loop (loop/, Tcl) picks the transistor widths of each domino
cell. For every point of a fixed grid it redraws the cell, extracts it and
simulates it, and it chooses the point with the least standby leakage among
those that meet every locked row of the cell at every corner.

.. code-block:: sh

   make                          # the loop needs hv_tap's layout and hv_inv_x1's netlist
   make loop CELL=dom_or2_hold1  # one cell, or make loop for all three
   make && make views            # views of the new sizes

Method
------

A point is one set of widths. The loop runs each point in a run folder of
its own under build/loop/CELL/, one worker per core, sharing only the
read-only sources.

- loop/loop.tcl writes the point's sizes.tcl and the cell's CDL with the
  point's widths into the folder.
- loop/point.tcl runs the Magic generator and the finishing step there, then
  ``signoff extract loop/point.toml`` on the folder, which also matches the
  layout against the point's CDL.
- It writes the loop's own paper and standby decks (loop/decks.tcl) and runs
  each with one ngspice thread. These decks share only the solver options
  (benches/options.inc) with the decks of benches/, which signoff runs.
- loop/measure.tcl reads the figures that ngspice prints.

The figures of a point are these.

.. list-table::
   :header-rows: 1

   * - figure
     - measured as
   * - delay_ps
     - the worst of CLK to Y rise, CLK to Y fall and A to Y rise with 100 fF,
       in the paper sequence of doc/benches.rst
   * - power_uw
     - supply mean over four cycles plus VDD times the charge of each rising
       CLK and A edge, 200 MHz clock and 50 MHz data
   * - area_um2
     - the cell outline from the abstract that Magic writes
   * - leak_pw
     - the worst DC operating point with CLK low over every input state and
       held value, with the power of every source counted
   * - droop_pct
     - held cells, largest excursion of a held Y from its rail in precharge,
       at 100 fF and at one hv_inv_x1 input, with 10 ps and slowest CLK falls
   * - dip_pct
     - fall of the dynamic node below VDD in the 2 ns after CLK rises with
       the inputs low, after a held 1 in the held cells (design review R2)

The loop runs in four steps.

1. The present sizes (phase present) and the coarse grid run at
   tt_3p30V_25C.
2. A point is infeasible when its layout, finishing or match fails, when an
   arc has no output event in its window, or when its droop exceeds the
   droop row's limit. The Pareto front is taken over the feasible points in
   delay, power, area and leakage. The front and the present sizes then run
   at ss_3p00V_125C and ff_3p60V_125C, and every point that ran there gets a
   verdict at each corner against every locked paper and standby row of its
   cell (design review R6). The rows, limits and corners are read from
   signoff/hvlib.limits.toml. A value exactly at its limit passes.
3. At most 27 refined points lie half a coarse step from the three best
   points, along one axis at a time. The best points are those that pass
   every corner, in the order of the choice. Where none passes, they are the
   points with the least summed excess over their limits. Refined points run
   like coarse ones, and new front points run at the other corners.
4. Among front points that pass every corner, the loop chooses the least
   leakage at tt. Leakages within 2% of the least tie and go on to lower
   power, powers within 2% to smaller area, and then the earlier point. The
   loop writes doc/loop/CELL_pareto.csv with every point, and for a chosen
   point cells/CELL/sizes.tcl and the CDL widths. Where no point passes
   every corner it says so, keeps the present sizes and marks their row as
   kept.

The retention rows are left to signoff, because their lanes need the
characterised setup of the point. The loop prints them as rows left to
signoff.

Grids
-----

Each cell's grid is fixed in cells/CELL/sweep.tcl. Widths are in um, and
every width stays inside the row template's device bands (NMOS 1.6 um,
PMOS 2.0 um a finger), so the outline, and with it the area, is the same
for every point of a cell. With five axes the coarse grid is the one-third
fraction of the full 3 by 3 by 3 by 3 by 3 grid whose level indices add up
to a multiple of 3 (81 points).

.. list-table::
   :header-rows: 1

   * - cell
     - axis
     - devices
     - levels
   * - dom_or2_std
     - keeper, footer, output PMOS, output NMOS
     - MK, M3, M4, M5
     - 0.30 0.40 0.60; 0.60 1.00 1.40; 1.60 2.80 4.00; 0.60 1.00 1.40
   * - dom_or2_hold1
     - keeper, footer, pass, output PMOS, output NMOS
     - MK, M3, M6, M4, M5
     - 0.30 0.40 0.60; 0.80 1.20 1.60; 0.30 0.45 0.60; 2.40 3.20 4.00;
       0.60 0.90 1.20
   * - dom_or2_hold2
     - keeper, footer, pass, output pair, foot inverter
     - MK, M3, M6, M4 with M5, MFN with MFP
     - 0.30 0.40 0.60; 0.80 1.20 1.60; 0.70 1.00 1.30;
       2.40/1.40 3.20/1.50 4.00/1.60; 0.80/0.80 1.00/1.00 1.40/1.60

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
   * - one per device
     - the point's widths in um
   * - area_um2 to dip_pct
     - figures at tt_3p30V_25C, with the rise, fall and A arcs apart
   * - seconds
     - time of the point at tt on one core, with all workers running
   * - feasible, reason
     - the typical feasibility and its reasons
   * - pareto
     - on the front
   * - CORNER figure
     - delay, power, leakage and droop at ss_3p00V_125C and ff_3p60V_125C,
       empty where the point did not run there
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
  with no output event, the grid counts and the refinement, and missing and
  garbled sizes, sweep, limits and measurement files.
- The planted fault fall_as_rise (tests/faults/fall_as_rise.patch) makes the
  loop read the fall delay where it reads the rise. signoff runs
  tests/loop.test on the patched copy, which must fail loop-worst-rise.
- tests/signoff/rerun.test runs in ``make test`` after ``signoff run``. For
  each cell it takes area, delay, power and leakage at tt from that run
  (report.json, and spec/values.csv for the typical delay and power, as the
  report holds only the worst corner of those rows) and compares them with
  the committed row of the Pareto table within 1%.
- bench-dip-CELL in tests/bench.test compares the committed row's dip with
  a deck of its own on the extracted cell within 10%.

Results
-------

The committed tables come from one run of each cell with its committed grid,
starting from the sizes before the loop, on 8 workers on 2026-12-20
(``tclsh loop/loop.tcl CELL``, as ``make loop CELL=CELL`` runs it).

.. list-table::
   :header-rows: 1

   * - cell
     - points (coarse, refined)
     - feasible at tt
     - on the front
     - run at three corners
     - pass every corner
     - choice
   * - dom_or2_std
     - 97 (81, 15)
     - 97
     - 24
     - 30
     - 22
     - p005
   * - dom_or2_hold1
     - 101 (81, 19)
     - 0
     - 0
     - 6
     - 0
     - none, present sizes kept
   * - dom_or2_hold2
     - 89 (81, 7)
     - 52
     - 17
     - 19
     - 3
     - p083

The committed sizes and their figures from the loop's decks follow. The
worst delay of the held cells is the CLK to Y fall at every corner, and
that of dom_or2_std is its CLK to Y rise (1066 ps at ss against 941 ps for
the fall), because its output PMOS is now the smallest device of the
output pair that meets the row.

.. list-table::
   :header-rows: 1

   * - cell
     - widths (um)
     - corner
     - delay (ps)
     - power (uW)
     - leakage (pW)
     - droop (%)
   * - dom_or2_std p005
     - MK 0.30, M3 0.40, M4 1.60, M5 0.60
     - tt_3p30V_25C
     - 696
     - 144.1
     - 1.05
     -
   * -
     -
     - ss_3p00V_125C
     - 1066
     - 114.8
     - 121
     -
   * -
     -
     - ff_3p60V_125C
     - 695
     - 173.9
     - 2002
     -
   * - dom_or2_hold1 p000
     - MK 0.40, M3 1.20, M6 0.60, M4 4.00, M5 1.20 (kept)
     - tt_3p30V_25C
     - 636
     - 96.5
     - 2.14
     - **11.45**
   * -
     -
     - ss_3p00V_125C
     - 1089
     - 78.0
     - 260
     - **10.61**
   * -
     -
     - ff_3p60V_125C
     - 594
     - 119.8
     - 3309
     - 8.19
   * - dom_or2_hold2 p083
     - MK 0.60, M3 1.00, M6 1.00, M4 4.00, M5 1.60, MFN 0.80, MFP 0.80
     - tt_3p30V_25C
     - 715
     - 134.9
     - 2.79
     - 7.98
   * -
     -
     - ss_3p00V_125C
     - 1196
     - 108.2
     - 331
     - 6.51
   * -
     -
     - ff_3p60V_125C
     - 694
     - 172.9
     - 4800
     - 7.94

M1, MA, MB and the other devices keep their widths (cells/CELL/sizes.tcl).

- dom_or2_std. The least leakage that meets 1200 ps at ss_3p00V_125C comes
  with the smallest footer and keeper and an output pair of 1.60 and
  0.60 um. Its leakage at tt falls from 2.12 to 1.05 pW against the present
  sizes, and its power from 152.6 to 144.1 uW. M4 at 1.00 um gave 1515 ps at
  ss (p002).
- dom_or2_hold1. Every point misses the droop row at tt, from 11.06% (p083)
  to 12.8%, so none can be chosen and the present sizes stay. The
  excursion is Y rising above VDD in precharge with one hv_inv_x1 input
  (doc/held_cells.rst), which the widths of the grid move by less than 2%
  of VDD. The point with the least excess, p083 (MK 0.60, M3 1.00,
  M6 0.30, M5 1.20), reaches 11.06% at tt and 10.21% at ss. The droop row
  stays pending with that figure.
- dom_or2_hold2. See the study below.

Against dom_or2_std's chosen point at tt, dom_or2_hold1 draws 96.5 against
144.1 uW (ratio 0.67, budget 0.75) on 42.3 against 36.3 um2 (ratio 1.17,
goal 1.35). dom_or2_hold2 draws 134.9 uW (0.94) on 66.5 um2 (1.83).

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
   * - second, committed
     - M6 0.70 1.00 1.30; M4/M5 2.40/1.40 3.20/1.50 4.00/1.60; MFN/MFP
       0.80/0.80 1.00/1.00 1.40/1.60; MK and M3 as before
     - 89 points, three pass every corner. p083 (M3 1.00, MFP 0.80) gives
       1196 ps at ss with 4800 pW at ff. Two later runs of this grid, the
       last of which gave the committed table, chose the same point with
       the same figures

In the second grid the 27 points with M6 at 1.30 um fail Magic's Metal1
spacing rule (M1.b) in the generator and stand in the table as infeasible,
so the widest M6 that the present hold2 drawing holds lies between 1.15 and
1.30 um. Of the other points, 10 miss the droop row at tt.

So hold2 meets delay at ss_3p00V_125C together with droop (6.5% at ss, 8.0%
at tt), with 4 ps of delay margin at ss and 200 pW of leakage margin at
ff. The retention rows are judged by signoff on the characterised cell.

Run time
--------

One point alone on one core at tt (``taskset -c 0 tclsh loop/point.tcl``
on the present sizes, 2026-12-20) took 5.7 s for dom_or2_std, 9.6 s for
dom_or2_hold1 and 13.5 s for dom_or2_hold2, against the 15 s budget. With 8
workers on 8 cores a point took 8.2, 11.0 and 13.1 s on average, and the
cells took 141, 193 and 252 s, from the summaries of the runs in Results.
