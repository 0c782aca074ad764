Characterisation
================

The characteriser (char/) is Tcl. It simulates the netlists that
``signoff extract`` writes, with the kit's thick-oxide models at each corner
of the locked limits file, and writes one Liberty file per corner
(lib/hvlib_CORNER.lib) and the specify blocks of the Verilog models. make
runs one characteriser process for each cell and corner, in parallel, and
each process runs one ngspice deck at a time on one thread.

Tables
------

The axes live in char/tables.tcl and are given here once.

.. list-table::
   :header-rows: 1

   * - table
     - axes
   * - delay, slew, energy
     - input slew 0.02, 0.05, 0.1, 0.2, 0.4 ns by load 0.002, 0.01, 0.03,
       0.1, 0.2 pF
   * - constraints
     - CLK slew 0.02, 0.1, 0.4 ns, the data input with the same slew
   * - thresholds
     - slews 20% to 80%, delays at 50%, straight input ramps
   * - limits
     - max_transition 0.4 ns on every input, max_capacitance 0.2 pF

The 0.4 ns transition limit is the slowest CLK fall at which dom_or2_hold1
met both retention floors in the schematic probe of doc/held_cells.rst
(second review of the plan, case 2).

Arcs
----

.. list-table::
   :header-rows: 1

   * - cell
     - Liberty model
     - arcs
     - constraints
   * - hv_inv_x1
     - combinational, Y = !A
     - A to Y, rise and fall
     -
   * - dom_or2_std
     - combinational, Y = CLK & (A | B)
     - CLK to Y rise and fall, A and B to Y rise
     - setup_rising, hold_rising
   * - dom_or2_hold1, dom_or2_hold2
     - latch, enable CLK, data A | B
     - CLK to Y rising_edge (rise and fall), A and B to Y rise
     - non_seq_setup_rising, hold_rising, and hold_falling in dom_or2_hold2

Each run holds several lanes, one instance of the cell each, so that the
side states of a table point simulate together. A delay or slew entry is the
worst (largest) over the side states that make the arc: each data input
alone and both together. A held cell's CLK to Y fall is measured after a 1
was evaluated, held through precharge, and its inputs dropped half a phase
after CLK fell.

Energy is drawn from the supply in a window around each edge. A rising Y's
entry has the load's C V squared taken out, and a falling Y's has nothing
taken out, so a rise and a fall together are the energy beyond the load's.
Input pins carry the energy of their toggling with Y standing, and their
capacitance is the charge over the swing at 50 ps and 2 fF.

Constraints
-----------

A constraint is judged at Y against a baseline run of the same cell with no
violating event. A trial passes when Y ends at the expected rail, with at
most 10% more delay than the baseline where Y switches, and where Y stands,
no excursion beyond the baseline's own by more than 10% of VDD. The baseline
is not still: at every CLK rise after a held 1, charge sharing between X and
the dynamic node dips Y at the lightest load (finding R2), in some baselines
by more than 10% of VDD.

- setup: the latest time before CLK rises at which an input may fall. Held
  cells are judged from a held 0 and a held 1, and the worse is stated.
- hold_rising: the shortest time an input must stay high after CLK rises,
  from both held values in the held cells.
- hold_falling (dom_or2_hold2): the shortest time an input must stay high
  after CLK falls, from a held 1. dom_or2_hold1 holds whatever its inputs do
  after CLK falls, so a bisection has no failing end and the cell has no
  such constraint.

Each bisection runs to 1 ps. It first checks that its far end passes and its
near end fails, and stops with an error otherwise. The first CLK slew point
starts from the widest bracket, and the next points from 32 ps either side of
the previous point's value.

OpenSTA finds a setup_rising check inconsistent with the enable of a latch,
so the held cells state their setup as non_seq_setup_rising. signoff does not
simulate that kind of check again (its arcs check notes it), and it found no
input sequence for the constraints of dom_or2_std and the hold_falling of
dom_or2_hold2. tests/second.test simulates each of these at the middle CLK
slew of the typical Liberty, 5 ps inside and 30 ps past the stated value, in
decks written apart from the characteriser.

Leakage
-------

Each state is walked to in a transient whose final node voltages set the
nodes of a DC operating point with the inputs held. The power of every
source counts. Where the operating point loses the state (a held 1 of
dom_or2_hold1 has X and Y floating with the clock low), X and Y are pinned
at their held values by sources and the state is solved again. Held cells
list their clock-low states with the held value of Y.

Runs and time
-------------

``make -j8 models`` on 2026-12-20 (8 cores) ran 797 ngspice runs for the
five cells at three corners. Its characteriser processes took 1,799 s
together, so two cores need about 15 minutes. dom_or2_hold2 takes the longest,
330 to 350 s a corner, most of it in the bisection rounds.
