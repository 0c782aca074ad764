Design review
=============

The plan of the library was reviewed once before any design work, by three
reviewers who saw the statement of work, the plan, the locked limits and open
items, the reference paper on domino output buffers and the kit. Their
findings R1 to R11 and the fixes taken into the plan are below, each with the
test or run that covers it. A row whose test is not built yet names the part
that will carry it and stays open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - hold2 with Y held high loses Y when an input falls 200 ps after CLK
       falls, because the foot node stays low and M6 stays on
     - high
     - a characterised hold of hold2's inputs to CLK falling; bench data
       edges only in precharge after that hold; hold2 inputs from block
       inputs only
     - the paper benches, whose data fall 1.25 ns after CLK; bench-hold-window
       in tests/bench.test, where hold2 loses Y with its inputs falling
       200 ps after CLK and keeps it after hold_falling; the Liberty
       hold_falling in tests/second.test; block/rules.tcl, whose
       rules-std-hold2 and rules-held-hold2 cases in tests/rules.test refuse
       a dom_or2_std Y and a held Y into a hold2 input, and the hold_falling
       check of the routed block in OpenSTA (doc/block.rst)
     - fixed
   * - R2
     - setup judged at the dynamic node, which dips 30 to 35% at every CLK
       rise after a held 1 through charge sharing with X, so both ends of a
       bisection fail
     - high
     - constraints judged at Y against a baseline run; a bisection fails
       unless its far end passes and its near end fails; the dip is a loop
       figure
     - characteriser tests in tests/char.test (a bracket whose two ends
       fail, a value just past 10% push-out and 10% glitch, judged against a
       moving baseline); signoff's arcs check of hold_rising; tests/second.test
       for the setups and hold_falling that signoff does not simulate; the
       loop's dip_pct in every Pareto table, checked against a second
       simulation by bench-dip-CELL in tests/bench.test
     - fixed
   * - R3
     - standby leakage from a transient window after the clock stops reads
       the recovery of the foot node, X and Y (112 to 268 pW at tt against
       3.2 pW settled, in the reviewers' probes)
     - high
     - DC operating points with X and Y pinned at their held values, every
       source's power counted, one shared solver options file
     - the standby benches (doc/benches.rst) in signoff's spec rows at every
       corner; bench-leak-inverter in tests/bench.test, each input state of
       hv_inv_x1 within a factor of 1.5 of its off device alone; the loop's
       standby deck and the bench both include benches/options.inc, and
       tests/signoff/rerun.test holds the committed row of each Pareto table
       within 1% of signoff's figures at tt
     - fixed
   * - R4
     - droop measured at 100 fF only misses a hold2 point that droops 52%
       with one hv_inv_x1 input as load
     - high
     - droop is the worse of 100 fF and one hv_inv_x1 input
     - the paper benches (lanes at 100 fF and at one hv_inv_x1 input, each at
       a 10 ps fall and at the CLK limit) in the droop rows at every corner
     - bench fixed; dom_or2_hold1 (11.4% at tt) and dom_or2_hold2 (15.1% at
       ss) miss the row and wait for the loop
   * - R5
     - pin energy from the signed energy of an ideal source returns the
       rising edge's charge on the falling edge and makes the clock look
       nearly free
     - medium
     - pin power is VDD times the charge drawn on rising edges times the
       frequency
     - the Liberty's inverter energy against ngspice's own integral in
       tests/second.test; bench-clk-power in tests/bench.test, the paper
       bench's CLK pin power within 20% of the Liberty's CLK
       rise_capacitance times VDD squared times f, with twice the
       capacitance failing
     - fixed
   * - R6
     - the loop scoring at tt alone picks the slowest point, which fails
       delay at slow-hot and power at fast-hot
     - high
     - every candidate runs at all three corners against every locked row
       of its cell before it can be chosen
     - loop-slow-hot-decides in tests/loop.test, where the best tt point
       fails at slow-hot and is not chosen, with the ceiling and
       corner-not-run cases beside it; the loop runs of doc/loop.rst, whose
       Pareto tables give each front point's verdict at the three corners;
       the spec rows in signoff on the chosen sizes
     - fixed
   * - R7
     - the first paper bench gave a held cell no CLK-rise-to-Y-rise event
       and let dom_or2_std evaluate three times per data period
     - medium
     - a stated data sequence with every edge in precharge, a separate run
       for the A to Y arc, a missing event printing the bench length
     - bench-missing-event in tests/bench.test, where cells whose Y never
       rises read the bench length of 28000 ps
     - fixed
   * - R8
     - characterisation with 12 ns transients or 7 by 7 tables exceeds the
       CI time
     - high
     - 5 by 5 delay tables, 3 by 1 constraint tables, 5 ns transients,
       bisection seeded from the neighbouring point, CI stage times printed
     - .ci/run prints its stage times and the characteriser's run count;
       doc/characterisation.rst gives the five cells' time on 2 cores,
       309 to 370 s from the committed Liberty and 635 s from scratch; the twelve
       cells are not built, so their time is not measured
     - open for twelve cells
   * - R9
     - a loop point of dom_or4_hold1 with 32 standby transients makes a
       full sweep take 94 minutes on 8 cores
     - medium
     - DC leakage, at most 81 coarse and 27 refined points per cell
     - loop-grid-counts, loop-grid-too-many and loop-refine-count in
       tests/loop.test hold the grids to 81 coarse and 27 refined points;
       the loop prints the time per point and per cell, and doc/loop.rst
       gives them for the three runs and for one point alone on one core
     - fixed
   * - R10
     - the retention floor binds only at fast-hot, and slow-hot needs more
       than 1.6 ms of simulated time
     - medium
     - a 100 ns largest step, a 10 ms span printed as a lower bound, a
       100 us floor at tt
     - the retention benches in the retention rows at every corner, with a
       1 ms span printing 1000 as the lower bound (finding N5); the planted
       fault m6_gate_open_retention, which signoff's faults check runs
     - fixed
   * - R11
     - one 5 nW ceiling for every logic cell fails hv_inv_x4 at fast-hot
     - medium
     - ceilings scale with drive
     - the standby rows of the specification (bench issue)
     - open

Review of the held-cell change
------------------------------

The held cells changed after the review above (doc/held_cells.rst, changes
from the plan): dom_or2_hold2 gained M7 and the foot keeper MFK, and
dom_or2_hold1 a CLK transition limit. One fresh reviewer saw only the
statement of work, the locked limits and open items, the plan and a note of
the change, and probed it with schematic ngspice decks at sizes of their
own. Findings C1 to C5 were shown by those probes, C6 and C7 by reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - C1
     - a held 0 in hold2 is lost when an input rises with the clock stopped
       low: the foot rises, M7 discharges X, M5 turns off and M4's leakage
       pulls the floating Y up (VDD/2 at 62 us at ff, 125 C)
     - high
     - M7B in series with M7, gated by Y, so X is discharged only while Y is
       high
     - LVS of the drawn dom_or2_hold2 with M7B; lane 6 of
       dom_or2_hold2_retention, where A rises after the clock stops, in the
       project's rows dom_or2_hold2_retention0 and _typical
     - fixed
   * - C2
     - a held 0 in hold2 is lost with the inputs low, because MFK latches a
       slowly leaking foot node to VDD and C1 follows
     - high
     - the same M7B
     - lane 5 of dom_or2_hold2_retention in the same rows
     - fixed
   * - C3
     - the standby bench pins X, which fights M7 in a held 0, and the foot
       node has two DC states
     - high
     - M7B removes the fight; the standby bench sets the foot node by
       .nodeset to the state the transient reaches (VDD at 125 C)
     - dom_or2_hold2_standby, whose held-0 lanes start the foot node at 0
       and at VDD by .nodeset and pin X only where M7B is off; the foot
       settled at VDD from either start in every run
     - fixed
   * - C4
     - at 125 C the foot node sits at VDD in every idle state of hold2, so the
       footer carries the full supply and the standby floor rises (8.42 nW
       against 5 nW at ff in the reviewer's sizes)
     - medium
     - the loop scores leakage with the foot at VDD and may narrow the footer
     - standby rows at every corner (bench and loop issues)
     - open
   * - C5
     - CLK rise to Y fall of hold2 from a held 1 is slow, as M7 is on at the
       first moment and G rises through the weak MFP (1.32 ns at ss, 100 fF,
       reviewer's sizes)
     - medium
     - M7 at its smallest width, MFP sized by the loop
     - delay rows at every corner (loop issue)
     - open
   * - C6
     - dom_or4_hold1 and dom_and2_hold1 share the CLK-gated M6 and need their
       own CLK limits and slow-edge runs
     - medium
     - the same rule for every held cell; the CLK slew axis of each table
       stops at the limit, the worst of the three corners
     - those cells' Liberty and benches
     - open
   * - C7
     - the retention bench's input drop named no table point
     - low
     - the hold_falling value at the slew point of the CLK limit of the
       corner
     - benches/held_timing.inc, from the Liberty files; the retention
       benches
     - fixed

Second review of the plan
-------------------------

Four more cases came from reading the plan and the specification. We ran a
schematic probe for each of the first two (doc/held_cells.rst, schematic
runs). Cases 3 and 4 were answered with the evaluation-window work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 25 15

   * - case
     - failing case
     - fix
     - covered by
     - status
   * - 1
     - with the inputs fallen after the hold time and the clock stopped, the
       foot node of hold2 floats and leaks toward VSS, after which G turns
       M6 on and Y is lost
     - the foot keeper MFK, gated by G; the retention bench drops every
       input at the hold_falling time
     - the retention benches, which drop every input at hold_falling
     - fixed
   * - 2
     - a 1 ns CLK fall leaves X of hold1 at 0.40 V (tt) and 0.41 V (ff) and
       loses Y at 43 us (tt, floor 100 us) and in 13 ns (ff); 400 ps passes
     - CLK max_transition of the held cells at the slowest edge that still
       meets droop and retention; droop and retention benches at that edge
     - the droop and retention benches at the CLK limit; the limit of
       dom_or2_hold1 is now 0.1 ns, after the mismatch row (doc/held_cells.rst)
     - fixed
   * - 3
     - an input may rise late in evaluation, and nothing ties it to CLK
       falling or states a CLK pulse width
     - setup_falling of every input and min_pulse_width of CLK (high and
       low) characterised at every corner, in the held cells with a
       clock-stopped run at 125 C out to the retention floor
     - the Liberty files; signoff's arcs check for the held cells'
       setup_falling and high pulse; tests/second.test for every new
       constraint of the three domino cells
     - fixed
   * - 4
     - Y cannot fall while CLK is high, but the models let it fall with an
       input and the held models store the 0
     - set-only models; an input falling while CLK is high is reported by
       the models and by $nochange
     - tests/gate.test (Icarus Verilog with -gspecify against ngspice on the
       extracted netlists); the planted fault nochange_check_removed;
       signoff's logic check
     - fixed

Review of the next work
-----------------------

Before the evaluation-window, bench, loop and block work, one fresh reviewer
saw the statement of work, the plan with its updates, the earlier findings,
the four work items and the project's notes on the built cells, and ran
short schematic probes of hold1 with sizes of their own. The plan and the
work items were fixed as below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - N1
     - an input of hold1 rising 125 ps before CLK falls passes a
       setup_falling judged at Y after the edge, but leaves X at 0.46 V,
       and with the clock stopped Y is lost after 12 us at 125 C
     - high
     - setup_falling and the high pulse width of the held cells are also
       judged by a clock-stopped run at 125 C out to the corner's retention
       floor; the retention bench gets lanes at those limits
     - the characteriser's retention runs; tests/second.test for both
       held cells; lanes 3 and 4 of the retention benches
     - fixed
   * - N2
     - Metal2 power straps over logic cells cover the pin tracks
     - high
     - no power on Metal2 or Metal3 over logic cells
     - the Metal4 straps of block/pdn.tcl stand over the hv_tap end
       columns, so the via stacks put Metal2 and Metal3 only over taps; the
       routed item of ``signoff run signoff/hvlib.toml`` (2026-12-21) passed
       the block's DRC and LVS; tests/pinaccess.test runs the router's pin
       access on every cell in four orientations
     - fixed
   * - N3
     - the block rule check refuses only a held output wired straight into
       a domino input, not one through an inverter
     - medium
     - an allowed list of drivers for every domino input
     - block/rules.tcl and tests/rules.test: rules-held-domino,
       rules-std-inverter, rules-held-buffer, rules-std-hold2, rules-block,
       rules-missing and rules-garbled, each with its case in tests/cases/
     - fixed
   * - N4
     - Icarus Verilog ignores every timing check, so a test that expects
       $nochange to report a falling input can never fail
     - medium
     - the models report the fall as ordinary Verilog beside $nochange
     - tests/gate.test, compiled with -gspecify, and its planted fault
       nochange_check_removed, which signoff's faults check runs
     - fixed
   * - N5
     - characterisation already takes the whole budget on 2 cores
     - high
     - a cheaper characteriser before more constraints; .ci/run timed on 2
       cores at every item
     - doc/characterisation.rst, runs and time; .ci/run stage times
     - five cells within 7 min from the committed Liberty, over it from
       scratch; the whole .ci/run with the benches 707 s on 2 cores at
       ef5a092 (doc/characterisation.rst, runs and time); open for twelve
       cells

Review of the bench change
--------------------------

The bench work changed the plan in two places: the CLK transition limit of
dom_or2_hold1 went from 0.4 to 0.1 ns after the mismatch row, and the
typical corner's retention lanes take their constraint values from the
125 C corners. One fresh reviewer saw only the requirements (the statement
of work's retention, droop and delay rows and the locked limits) and the plan
of the change, and ran short ngspice probes of the extracted cells without
mismatch. We checked each finding against the reviewer's numbers and our
own runs and fixed the plan as below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - D1
     - the 0.1 ns CLK limit is met by one hv_inv_x1 up to about 9.6 fF at
       ss (ss Liberty, read), so every hold1 needs its own last inverter,
       which adds 12.1 um2 and 118 pW of standby leakage at ss
     - high
     - sizes of hold1 that keep the held 1 over mismatch at a CLK limit that
       the library's drivers reach, or hv_inv_x4 as the clock driver with
       its area and leakage counted beside hold1
     - the loop (sizing issue) with the mismatch row; the block's clock tree
     - open
   * - D2
     - the droop window ends at the 50% point of the CLK rise, and a held 1
       that the next evaluation keeps dips until about 50 ps later as M6
       shares X with the dynamic node (15.5% of VDD at ff with one
       hv_inv_x1 input in the reviewer's probe)
     - high
     - the paper bench prints glitch_pct, the excursion of a held Y through
       the evaluations from 12.5 and 22.5 ns that keep it, held to 10% by
       project rows that are printed and gate nothing, as the
       specification has no such row
     - dom_or2_hold1_glitch and dom_or2_hold2_glitch in signoff's spec table
       (doc/benches.rst, results)
     - measured; hold1 misses (16.9% at ff), sizes for the loop
   * - D3
     - a held 0 of hold2 is not a DC state once the foot node has latched
       high, so X leaks down and Y rises, and the pinned held-0 lanes of
       the standby bench describe a state the cell leaves
     - medium
     - none to the bench. The held-1 lanes measure the state that the cell
       settles into, and leak_pw is the worse of both. How long a held 0
       lasts is the retention0 figure
     - dom_or2_hold2_retention0 and _typical (201 us at ff, 863 us at tt,
       125 C)
     - covered
   * - D4
     - the larger of the ss and ff constraints at tt is the easier test,
       as the input rises earlier and the pulse is longer, and the parameters
       are chosen by supply
     - medium
     - the typical corner takes the least of the 125 C corners' values
       (setup_falling 0.22 ns of hold1, which held Y for 284 us in the
       reviewer's probe); a second corner at the same supply makes
       benches/held_timing.tcl fail, so no corner can take another's values
     - bench-timing-least-first and -second, bench-timing-same-supply in
       tests/bench.test
     - fixed

Checked and found sound by the reviewer: a CLK fall driven by an hv_inv_x1
keeps Y as long as the bench's straight ramp (60.81 us at ff in both), the
0.1667 ns ramp of a 0.1 ns slew between 20 and 80%, the droop window's start
at the 50% point of the CLK fall, and the zero power of the pin sources at
0 V.

Review of the droop repair
--------------------------

Before the hold1 droop repair was committed, one fresh reviewer saw only the
architecture, the locked limits and a one-page plan of the change (the Y
wire moved to gap row 2, M1 width and length in the loop, the
precharge figure with its 1.25 ns limit, and the loop run again). The
reviewer ran schematic ngspice probes of hold1 with sizes of their own and
the two wiring capacitances as lumped capacitors, which reproduced 11.4% at
tt and 10.6% at ss at the old M1. The findings and what we did follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - G1
     - the Y wire now passes above the CLK pin bar, CLK to Y grows from
       0.16 to 0.26 fF, and in the probe the CLK rise gave back the
       gain of the Y wire
     - high
     - in dom_or2_std and dom_or2_hold2, Y leaves the gap and runs on
       Metal2 under the VDD rail to the keeper gate (and to M7B), so both
       Y to the dynamic node and CLK to Y fall; hold1 keeps the gap row 2
       wire, because the loop's choice on its Metal2 drawing could not be
       characterised at the 0.4 ns CLK slew point (doc/loop.rst)
     - the capacitance table in doc/held_cells.rst; the droop rows of
       ``signoff run``
     - fixed but hold1
   * - G2
     - the droop window ends at the 50% point of the CLK rise, and the dip
       of a held 1 after the rise is judged by no row
     - high
     - none in this change, which keeps the bench and the rows as they
       are; the dip is glitch_pct, printed by a project row that gates
       nothing
     - dom_or2_hold1_glitch in signoff's spec table
     - open
   * - G3
     - the 1.25 ns limit might never bind, and a small M1 slows the std's
       CLK to Y fall past 1200 ps at ss
     - medium
     - every candidate is still held to every locked row at all three
       corners before it can be chosen; the std keeps M1 at 1.00 by
       0.40 um, and two hold2 points (1.33 and 1.48 ns) were refused by
       the limit
     - the ss columns of doc/loop/*_pareto.csv; loop-precharge tests in
       tests/loop.test
     - covered
   * - G4
     - a smaller M1 in hold2 lengthens its hold_falling
     - medium
     - hold2 is characterised again with its new sizes, and the block's
       hold slack at ss shows the margin
     - the block's OpenSTA report (doc/block.rst, hold slack 0.26 ns at
       ss); signoff arcs of hold2's hold_falling are not simulated
       (constraints:not_simulated)
     - measured
   * - G5
     - the precharge figure takes A high and B low, a 10 ps CLK fall, and
       could read a node that never discharged
     - medium
     - the measure needs the node to cross 90% of VDD on a rise after
       the fall, so a node that never discharged prints no figure and
       the point fails; the input state and the edge stay as planned
     - loop-precharge-failed and loop-precharge-run-failed in
       tests/loop.test
     - partly
   * - G6
     - retention depends on M1 and on CLK to X, and the loop does not judge it
     - medium
     - the chosen points run every retention row in signoff, and the
       capacitance table gives CLK to X
     - the retention rows of ``signoff run`` (hold1 least 48.6 us at ff and
       25.2 us over mismatch, floor 20 us); the m6_gate_open faults
     - covered
   * - G7
     - a fractional grid can alias the M1 axes with interactions
     - medium
     - the fractions keep the points whose indices meet up to three
       equations mod 3, every level and every pair of levels appears
       equally, and no alias is shorter than four axes
     - loop-grid-balance and loop-grid-cell-fractions in tests/loop.test
     - covered
   * - G8
     - a droop still over 10% could sit in the pending list
     - medium
     - the chosen hold1 meets 10% at every corner and the row is gone
       from signoff/pending
     - dom_or2_hold1_droop in ``signoff run``
     - fixed
   * - G9
     - new M1 sizes change the CLK pin capacitance, the constraints and
       the goals
     - low
     - every view is built again and committed, and the goals are judged
     - signoff rebuilt and goals; the block's OpenSTA report
     - covered
   * - G10
     - a held 1 up to 10% above VDD stresses the gates it drives
     - low
     - to be stated in the datasheets
     - the datasheets item
     - open

Of the latest review before this change, F1 (constraints judged at the
smallest load only) and F3 (the CLK low pulse judged by push-out) touch the
new M1 sizes through hold1's constraints. Both belong to the constraints
item that follows and stay open. F4 is met, because the block and the fill
cells came first. F2 is the CLK slew at hold1's pin in the block, which
stands in the block row of signoff/pending.

Constraints at the largest load
-------------------------------

Findings F1 and F3 come from the review held before the droop repair, in
which one fresh reviewer saw the statement of work, the plan and the next
four work items. The change below follows the plan that review fixed, so no
new reviewer was asked. Every constraint of the domino cells is judged at the
lightest load and at max_capacitance, and the CLK low pulse is judged by
push-out after a scan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F1
     - hold1's hold_rising was judged at 2 fF, and at ss with A falling at
       that value Y kept its 1 at 2 fF but lost it with 30, 100 and
       200 fF; the held Y stuck under VDD/2 at setup_falling and at the
       high pulse with 100 fF
     - high
     - every constraint, with the clock-stopped run of the held cells, is
       judged at 2 fF and at max_capacitance and the worse is written;
       max_capacitance of the domino cells is lowered to 0.1 pF, the load
       that the loop sizes them for
     - tests/second.test, every setup, hold and pulse point at both loads
       at tt, and hold_rising of dom_or2_std and dom_or2_hold1 at ss with
       100 fF (max_capacitance); the block's hold slack at tt and ss
       (doc/block.rst)
     - fixed
   * - F3
     - the CLK low pulse was judged by function only, and at ss the CLK
       to Y fall after hold1's stated low pulse was 1528 ps against
       1089 ps after a full phase
     - medium
     - the low pulse is judged by a 10% push-out of the CLK to Y delay at
       both loads, found by a scan of 100 ps steps from the full phase
       down and a 2 ps bisection below the least width from which every
       longer one passes; the scan's runs count in the total that .ci/run
       prints
     - the low-pulse points of tests/second.test at tt and ss, both
       loads; char-scan tests in tests/char.test
     - fixed

The clock tree and the static cells closed F2 of the same review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F2
     - nothing in CI checked the slew at the held cells' CLK pins, and
       clock_tree_synthesis takes its limit from the buffer's 0.4 ns
     - medium
     - the tree of hv_buf_x2 is characterised with the ss Liberty and the
       0.1 ns limit of dom_or2_hold1, and ``make electrical``, a stage of
       .ci/run, fails on any pin past its max_transition or
       max_capacitance at tt or ss
     - block-electrical tests in tests/block.test, with a CLK pin 0.1 ps
       past its limit; the worst CLK pin slews in doc/block.rst (44.2 ps
       at hold1's pin at ss)
     - fixed

Constraints with the clock stopped
----------------------------------

Findings H1 and H2 come from the latest review, in which one fresh reviewer
saw the statement of work, the plan with its updates and the earlier
findings, while a probe on the extracted cells of a3e1ef1 ran beside it.
The plan already judges every constraint of a held cell with the clock
stopped, so this change follows it and no new reviewer was asked. Rows S1
to S4 are what the change itself found, S5 a later bench and S6 a later
fault of the block note.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - H1
     - hold1's hold_rising of 0.382 ns at ss passed with the clock running
       at every load from 2 to 100 fF, but with 100 fF and the clock
       stopped after that evaluation X stayed at 0.62 V and the held 1 was
       lost 22 ns after CLK fell (85 fF: 1.6 us); dom_or4_hold1 at
       0.532 ns lost it after 21 ns (85 fF: 16.6 us)
     - high
     - every constraint of a held cell is also judged by a run with the
       clock stopped low at 125 C out to the corner's retention floor, at
       both judged loads, with Y within 10% of VDD of its rail
     - second-stopped-hold1-hold and second-stopped-or4-hold in
       tests/second.test at ss, at the stated value and 30 ps short of it;
       the loads between in second-stopped-hold1-hold-10f to -90f and
       second-stopped-or4-hold-10f to -90f; char-held and char-stopped
       tests in tests/char.test
     - fixed
   * - H2
     - hold2's setup_falling of 0.588 ns at ss with 100 fF left the held 1
       at 2.42 V (81% of VDD) with the clock stopped; about 0.73 ns is
       needed
     - medium
     - as H1, whose band catches a Y that stops short of its rail, and S1
     - second-stopped-hold2-setup-falling in tests/second.test
     - fixed
   * - S1
     - the setup_falling trials raised the input 1.8 ns after the CLK
       rise, before the evaluated 0 had settled from the operating point;
       at ss with 0.1 pF and CLK falling 0.59 ns after the input,
       dom_or2_hold2 then kept 2.70 V, against 2.43 V from an input 10 ns
       after the CLK rise (ngspice on the extracted cell of 9808bee)
     - high
     - the trials start from the operating point with CLK high, the
       evaluated 0 settled for as long as an evaluation may last, in the
       characteriser and in the second decks of setup_falling
     - second-hold1-setup-falling, second-hold2-setup-falling,
       second-or4-setup-falling and second-and2-setup-falling in
       tests/second.test, and second-stopped-hold2-setup-falling
     - fixed
   * - S2
     - a CLK fall inside the stop run's 100 ns steps misjudged the charge
       left on X: dom_or2_hold1 at ss with 0.1 pF and A falling 0.460 ns
       after the CLK rise kept 2.70 V there and 1.98 V with 10 ps steps
       (that constraint's trials through the characteriser's procedures,
       2026-12-21)
     - high
     - a trial whose judged window ends with CLK high runs on through the
       CLK fall at its own steps, and the stop run refuses a trial that
       ends with CLK high
     - char-stopped-finish in tests/char.test; second-stopped-hold1-hold
     - fixed
   * - S3
     - dom_or2_hold2 loses a held 1 at the CLK fall whenever its input fell
       while CLK was high, at any offset, because the foot node stays low
       and M6 stays on, so no hold_rising value keeps it with the clock
       stopped
     - medium
     - hold2's hold_rising is judged with the clock running only; the
       model reports an input that falls while CLK is high, and the
       block's requests to hold2 change only in precharge
     - second-stopped-hold2-hold in tests/second.test, a listed miss
     - open
   * - S4
     - with 2 fF and no violation, the held 1 of hold1, dom_or4_hold1 and
       dom_and2_hold1 sags out of the 10% band within the floor at tt and
       ff (lowest 2.16 to 2.48 V in the characterisation of 2026-12-21 that
       wrote the committed Liberty), so the band alone would fail every
       trial
     - medium
     - there a trial may lie at most 10% of VDD below its baseline's lowest
       Y and never below half of VDD; the row stands in signoff/pending
       until the retention item
     - char-held-sag and char-held-rise tests in tests/char.test;
       second-retained tests and the stop runs of second-or4-hold and
       second-and2-hold at tt in tests/second.test
     - open
   * - S5
     - after a false evaluation with the clock stopped, hold2's floating
       foot node rose through the foot inverter's threshold, a mean supply
       of 588 nW at ff
     - high
     - MFK 2.00 um and MFN 0.56 um long
     - the stopped bench's rows
     - fixed
   * - S6
     - the block note said a 0 on urgent stays with the clock stopped, but
       an urgent request rising then turns it to 1
     - medium
     - the note narrows the claim
     - doc/block.rst, Ports
     - fixed
