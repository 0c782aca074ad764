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
     - paper bench with a case inside the hold window that must lose Y, the
       Liberty hold_falling, the block netlist check (held-cell, bench,
       characteriser and block issues)
     - open
   * - R2
     - setup judged at the dynamic node, which dips 30 to 35% at every CLK
       rise after a held 1 through charge sharing with X, so both ends of a
       bisection fail
     - high
     - constraints judged at Y against a baseline run; a bisection fails
       unless its far end passes and its near end fails; the dip is a loop
       figure
     - characteriser tests, including a bracket whose two ends fail, and
       signoff's arcs check (characteriser issue)
     - open
   * - R3
     - standby leakage from a transient window after the clock stops reads
       the recovery of the foot node, X and Y (112 to 268 pW at tt against
       3.2 pW settled, in the reviewers' probes)
     - high
     - DC operating points with X and Y pinned at their held values, every
       source's power counted, one shared solver options file
     - a hand calculation of one off device's leakage against the standby
       bench, the 1% re-run of chosen points (bench and loop issues)
     - open
   * - R4
     - droop measured at 100 fF only misses a hold2 point that droops 52%
       with one hv_inv_x1 input as load
     - high
     - droop is the worse of 100 fF and one hv_inv_x1 input
     - the paper bench printing both loads, the droop rows of the
       specification (bench issue)
     - open
   * - R5
     - pin energy from the signed energy of an ideal source returns the
       rising edge's charge on the falling edge and makes the clock look
       nearly free
     - medium
     - pin power is VDD times the charge drawn on rising edges times the
       frequency
     - one comparison with C V squared f from the Liberty pin capacitance
       (characteriser and bench issues)
     - open
   * - R6
     - the loop scoring at tt alone picks the slowest point, which fails
       delay at slow-hot and power at fast-hot
     - high
     - every candidate runs at all three corners against every locked row
       of its cell before it can be chosen
     - a loop test in which the best tt point fails at slow-hot, the spec
       rows in signoff (loop issue)
     - open
   * - R7
     - the first paper bench gave a held cell no CLK-rise-to-Y-rise event
       and let dom_or2_std evaluate three times per data period
     - medium
     - a stated data sequence with every edge in precharge, a separate run
       for the A to Y arc, a missing event printing the bench length
     - a bench test with a missing event that must fail by value (bench
       issue)
     - open
   * - R8
     - characterisation with 12 ns transients or 7 by 7 tables exceeds the
       CI time
     - high
     - 5 by 5 delay tables, 3 by 1 constraint tables, 5 ns transients,
       bisection seeded from the neighbouring point, CI stage times printed
     - .ci/run prints its stage times (built); the run count waits for the
       characteriser
     - open
   * - R9
     - a loop point of dom_or4_hold1 with 32 standby transients makes a
       full sweep take 94 minutes on 8 cores
     - medium
     - DC leakage, at most 81 coarse and 27 refined points per cell
     - run time per point and per cell in the loop's report (loop issue)
     - open
   * - R10
     - the retention floor binds only at fast-hot, and slow-hot needs more
       than 1.6 ms of simulated time
     - medium
     - a 100 ns largest step, a 10 ms span printed as a lower bound, a
       100 us floor at tt
     - the retention rows at every corner, the open-M6 fault (retention
       issue)
     - open
   * - R11
     - one 5 nW ceiling for every logic cell fails hv_inv_x4 at fast-hot
     - medium
     - ceilings scale with drive
     - the standby rows of the specification (bench issue)
     - open
