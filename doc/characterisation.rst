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
     - max_transition 0.4 ns on every input but the CLK of dom_or2_hold1,
       0.1 ns there, and max_capacitance 0.1 pF on the Y of the domino
       cells, 0.2 pF on the static cells

A cell may set a smaller CLK limit or load limit in its descriptor, which
must be a point of the constraint or delay tables, and the tables keep their
points beyond it. The 0.1 ns limit of dom_or2_hold1 is the slowest CLK edge
at which it keeps its held 1 over local mismatch (Held-output domino cells,
Special cases). The 0.1 pF load limit of the domino cells is the load that the loop
sizes them for (Constraints, below).

Models
------

A domino cell evaluates once per CLK rise. Once its dynamic node has
discharged, nothing recharges it until CLK falls, so Y takes its function at the
CLK rise and can then only rise until CLK falls. The Verilog models follow
this set-only rule. dom_or2_std returns Y to 0 while CLK is low, and the held
cells keep the last value.

.. list-table::
   :header-rows: 1

   * - cell
     - Liberty model
     - arcs
     - constraints
   * - hv_inv_x1, hv_inv_x4
     - combinational, Y = !A, negative_unate
     - A to Y, rise and fall
     -
   * - hv_buf_x2
     - combinational, Y = A, positive_unate
     - A to Y, rise and fall
     -
   * - hv_tiehilo
     - HI = 1, LO = 0, no input
     -
     -
   * - dom_or2_std
     - combinational, Y = CLK & (A | B)
     - CLK to Y rise and fall, A and B to Y rise
     - setup_rising, hold_rising, setup_falling, min_pulse_width
   * - dom_or2_hold1, dom_or2_hold2
     - latch, enable CLK, data A | B
     - CLK to Y rising_edge (rise and fall), A and B to Y rise
     - non_seq_setup_rising, hold_rising, setup_falling, min_pulse_width,
       and hold_falling in dom_or2_hold2
   * - dom_or4_hold1
     - latch, enable CLK, data A | B | C | D
     - CLK to Y rising_edge (rise and fall), A to D to Y rise
     - non_seq_setup_rising, hold_rising and setup_falling of each input,
       min_pulse_width
   * - dom_and2_hold1
     - latch, enable CLK, data A & B
     - CLK to Y rising_edge (rise and fall), A and B to Y rise
     - non_seq_setup_rising, hold_rising and setup_falling of each input,
       min_pulse_width

Neither Liberty form can say set-only. A combinational Y falls with its
inputs, and a latch follows its data while enabled. An input that falls
while CLK is high is therefore a timing violation. Each domino model reports
it as ordinary Verilog (instance, pin and time), because Icarus Verilog
ignores timing checks, and its specify block also carries a $nochange for
simulators that run them. The Liberty files carry no such check: OpenSTA
reads a nochange_high_low group without a warning and builds no check from
it (``report_edges`` from CLK to the pin lists only the setup and hold arcs,
in a probe with the sta on this machine).

What dom_or2_std's combinational model carries is below. The held cells'
latch model carries the same, with the setup to CLK rising as
non_seq_setup_rising, and there OpenSTA applies the pulse widths too.

.. list-table::
   :header-rows: 1

   * - check
     - in the Liberty
     - applied by OpenSTA
     - where it is not, in its place
   * - setup and hold to CLK rising
     - setup_rising, hold_rising
     - yes
     -
   * - setup of a rising input to CLK falling
     - setup_falling
     - yes, with CLK falling as the check's clock edge
     -
   * - CLK pulse widths
     - min_pulse_width
     - no: in the same probe, ``report_check_types -min_pulse_width``
       listed the CLK pin of dom_or2_hold1 and not that of dom_or2_std
     - $width in the model's specify block, for simulators that run timing
       checks
   * - no input falling while CLK is high
     - none
     - no
     - the model's own report, and $nochange

Arcs
----

Each run holds the lanes, one instance of the cell each, that share every
edge time, so that the side states of a table point simulate together. Lanes
with edges at other times run in decks of their own, because every edge
forces short steps on every lane of its deck. A delay or slew entry is the
worst (largest) over the side states that make the arc, which char/plans.tcl
finds from the function in the cell's descriptor. Arc decks solve with
trtol at 1 at every load, and a largest step of 20 ps plus 200 ps for each
pF of load, at most 50 ps. liberty-transitions-grid in tests/second.test
compares every transition of hv_inv_x1, hv_inv_x4 and hv_buf_x2 at every
grid point and corner with a simulation at a 1 ps step.

- CLK to Y rise takes each least state that makes the function true, and
  all inputs high. That is each input alone and all together in an OR, and
  both inputs in dom_and2_hold1.
- A held cell's CLK to Y fall is measured after a 1 was evaluated and held
  through precharge. 1 ns after CLK fell, the inputs move to each greatest
  state that keeps the function false, and to all low. An OR has only the
  last. dom_and2_hold1 has A high with B low, A low with B high, and both
  low. With A high through precharge, M1 charges the stack node through MA,
  so little charge is left to share at the next CLK rise.
- A data input's arc takes each state of the other inputs in which it
  decides the function, so the others are low in an OR. In dom_and2_hold1
  the A to Y arc runs with B high, and the B to Y arc with A high.

Constraints drive one data input with the other inputs in the state in
which it decides the function, and the CLK pulse widths drive the first
data input. A function of any other form than an OR or an AND of pins, or
one that is true with every input low, stops the characteriser.

Phases that only lead up to a measured edge last 1 ns. The clock
and data lanes of a held cell start from the node voltages of one walk per
corner at the lightest load, which reaches a held 0 with the side inputs
high, or a 0 evaluated with CLK still high, since the operating point with
CLK low may hold a 1 that a heavy load would take a whole phase to shed.
The side inputs rise 10 ns before the CLK rise of the clock lanes
(tables(settle) in char/tables.tcl). dom_or2_hold2's long foot keeper pulls
the foot node up its last volt in a few ns, and the CLK to Y rise that
follows is slowest once the foot node is at VDD.

A static cell's input rises and then falls once per table point. Which
edge of Y each input edge makes, and so the timing sense, follows from the
cell's function in its descriptor, and a function that Y does not follow
stops the characteriser.

Energy is drawn from the supply in a window around each edge. A rising Y's
entry has the load's C V squared taken out, and a falling Y's has nothing
taken out, so a rise and a fall together are the energy beyond the load's.
Input pins carry the energy of their toggling with Y standing, and their
capacitance is the charge over the swing at 50 ps and 2 fF.

A held cell states its pin energy by the levels of its data inputs, in two
internal_power groups of each pin.

- CLK with the function false costs little. With it true (the first least
  true state in its lane), every evaluation discharges the dynamic node and
  every precharge restores it while Y keeps its 1, which no output arc
  counts. The quiet value is the worst over the states that keep the
  function false, so in dom_and2_hold1 it includes the charge that the
  stack node takes from the dynamic node. In dom_or4_hold1 at tt this is 156 fJ a cycle at the 20 ps slew,
  against 0.08 fJ with the inputs low.
- An input that rises in precharge with the other data inputs low charges
  the foot node through the dynamic node, which every evaluation leaves at
  0 (24 fJ for a rise and a fall of dom_or4_hold1's B at tt). With another
  input high the foot node is charged already (0.3 fJ).

signoff's arcs check compared the single value of each pin that the
Liberty stated before with its own ngspice runs over several states. In
dom_or4_hold1 it found 82 to 192 fJ for CLK against the stated 0.07 fJ,
and 0.06 to 5.5 fJ for B, C and D against 24 fJ, so the CLK figure was
missing the dynamic node's discharge and restore. With the two groups each
pin's energy passed (``signoff run signoff/hvlib.toml --only arcs`` on
2026-12-21 with the new typical Liberty of dom_or4_hold1 in a copy of the
project).

Constraints
-----------

A constraint is judged at Y against a baseline run of the same cell with no
violating event. A trial passes when Y ends at the expected rail, with at
most 10% more delay than the baseline where Y switches, and where Y stands,
no excursion beyond the baseline's own by more than 10% of VDD. The baseline
is not still: at every CLK rise after a held 1, charge sharing between X and
the dynamic node dips Y at the lightest load (finding R2), in some baselines
by more than 10% of VDD.

Every constraint is judged at two loads on Y, and the Liberty states the
worse value.

.. list-table::
   :header-rows: 1

   * - cell
     - loads
   * - dom_or2_std, dom_or2_hold1, dom_or2_hold2, dom_or4_hold1,
       dom_and2_hold1
     - 2 fF, the lightest point of the delay tables, and 0.1 pF, the
       max_capacitance of Y

The keeper is gated by Y. A heavy load keeps Y low for longer, so the keeper
stays on and restores a dynamic node that a short input pulse only began to
discharge, and Y needs longer to reach its rail before CLK falls. Liberty
constraint tables have no load axis, so the value of the heavier load stands
for every instance (finding F1).

We lowered max_capacitance of the domino cells from 0.2 pF to 0.1 pF, the
load that the loop and the paper bench size them for. At 0.2 pF the values
that grow with the rise of Y nearly double again, and every instance would
carry them. We ran ``tclsh char/char.tcl tt_3p30V_25C CELL`` on 2026-12-21
with the second load at 0.2 pF and at 0.1 pF, still with 50 ps steps. The
CLK high pulse of dom_or2_std at the 20 ps CLK slew was 2.25 ns, against
1.20 ns at 0.1 pF and 0.18 ns at 2 fF alone, and hold_rising of
dom_or2_hold1 at the 0.1 ns CLK slew was 0.57 ns, against 0.29 ns and
0.15 ns. A net above 0.1 pF takes a driver after the domino cell.

- setup: the latest time before CLK rises at which an input may fall. Held
  cells are judged from a held 0 and a held 1, and the worse is stated.
- hold_rising: the shortest time an input must stay high after CLK rises,
  from both held values in the held cells.
- hold_falling (dom_or2_hold2): the shortest time an input must stay high
  after CLK falls, from a held 1. dom_or2_hold1 holds whatever its inputs do
  after CLK falls, so a bisection has no failing end and the cell has no
  such constraint.
- setup_falling: the latest time before CLK falls at which an input may
  rise, after a 0 was evaluated. Y must rise with at most 10% more delay
  from the input than the baseline's. dom_or2_std's Y must peak within 10%
  of VDD, and a held cell's Y must end at its rail. The trials start from
  the operating point with CLK high and the inputs low, which is the
  evaluated 0 settled for as long as an evaluation may last, and they move
  the CLK fall while the input stays. A later input is slower. At ss with
  0.1 pF and CLK falling 0.59 ns after the input, dom_or2_hold2 kept 2.70 V
  from an input 1.8 ns after the CLK rise, where the trials raised it
  before, and 2.43 V from one 10 ns or 1 us after it (finding H2, ngspice
  decks of that sequence on the extracted cell of 9808bee, 2026-12-21).
- min_pulse_width, rise_constraint: the shortest CLK high pulse in which Y
  rises from an input already high, judged as setup_falling is, with the
  delay counted from the CLK rise. The held cells start from a held 0.
- min_pulse_width, fall_constraint: the shortest CLK low pulse between an
  evaluated 1 and a second evaluation that must give 0, with the input
  dropped just before the second CLK rise. A held cell's Y must fall after
  that rise with at most 10% more CLK to Y delay than after a full phase,
  end at 0, and before it not sag by more than 10% of VDD beyond the
  baseline's sag, so in dom_or2_hold2 the foot node must have charged while
  the input was still high. dom_or2_std's Y falls with CLK, so its delay is
  counted from the CLK fall, and after its crossing Y must not rise again by
  more than 10% of VDD beyond the baseline's rise (finding F3).

The CLK to Y delay after a low pulse does not shrink steadily with the width
in dom_or2_hold2, so a bisection from the widest bracket could stop on any
change of verdict. A scan runs first, over widths from the full phase down
to none in steps of at most 100 ps (the full phase over the least whole
number of steps), and stops at the first width that fails. That leaves the
least width of the scan from which every longer width passes, and the
bisection runs between it and the width below. The full phase is the
characteriser's phase at the load (1.87 ns at the middle CLK slew and 2 fF,
3.87 ns at 0.1 pF), so a scan takes at most one run for each 100 ps of it.

In the held cells every constraint is also judged with the clock stopped,
because Y can reach its rail while X is left part-way (findings N1, H1 and
H2). From the node voltages at the end of a trial that passes at Y, a second
run goes on at 125 C, whatever the corner, out to the cell's retention floor
there (the largest minimum of its retention rows in the locked limits file,
100 us at tt and 20 us at ss and ff) with a 100 ns largest step, and the
inputs drop to 0 after 1 ns. Y must stay within 10% of VDD of its held rail
all the way, so a held 1 never below 90% of VDD and a held 0 never above
10%. A rise above VDD is the droop that the benches judge.

.. list-table::
   :header-rows: 1

   * - constraint
     - held value after the trial
     - CLK at the end of the trial
   * - non_seq_setup_rising, from a held 0 and a held 1
     - 0
     - high
   * - hold_rising, from a held 0 and a held 1
     - 1
     - high
   * - hold_falling (dom_or2_hold2)
     - 1
     - low
   * - setup_falling
     - 1
     - low
   * - min_pulse_width, rise_constraint
     - 1
     - low
   * - min_pulse_width, fall_constraint
     - 0
     - high

Where the judged window of a trial ends with CLK high, CLK falls after it
at the trial's CLK slew, and the trial runs on 1 ns past that fall at its
own 10 ps steps. A CLK fall inside the stop run's 100 ns steps misjudged
the charge that X keeps: dom_or2_hold1 at ss with 0.1 pF and A falling
0.460 ns after the CLK rise kept 2.70 V that way, and 1.98 V with the fall
in the trial (one constraint's trials run through the characteriser's own
procedures on 2026-12-21), against 2.00 V in the decks of
second-stopped-hold1-hold at that offset, while 0.460 ns was the stated
value (``tclsh tests/all.tcl -file second.test`` on 2026-12-21).

The baseline of each constraint has a stop run of its own. With 2 fF on Y
and no violation at all, the held 1 of dom_or2_hold1, dom_or4_hold1 and
dom_and2_hold1 sags out of the band within the floor at tt and ff, down to
the lowest Y below (the characterisation of 2026-12-21 that wrote the
committed Liberty). It stays in the band at ss, at 0.1 pF and in
dom_or2_hold2.

.. list-table::
   :header-rows: 1

   * - cell
     - tt_3p30V_25C, 100 us
     - ff_3p60V_125C, 20 us
   * - dom_or2_hold1
     - 2.40 V (73% of VDD)
     - 2.48 V (69%)
   * - dom_or4_hold1
     - 2.31 V (70%)
     - 2.38 V (66%)
   * - dom_and2_hold1
     - 2.16 V (65%)
     - 2.27 V (63%)

There a trial may lie at most 10% of VDD below the baseline's lowest Y, and
never below half of VDD. This gap stands in signoff/pending until the
retention item raises the cells' retention.

dom_or2_hold2's hold_rising is judged with the clock running only. An input
of that cell that falls while CLK is high loses a held 1 at the next CLK
fall, at any offset, because the foot node stays low and M6 stays on. In
second-stopped-hold2-hold (``make test`` on 2026-12-22), at ss with
100 fF and A falling at the stated 0.422 ns, Y ends
at 0 V with the clock stopped, from a held 0 and from a held 1. No
hold_rising value inside the high phase keeps it. The model reports an input that falls while
CLK is high, the block changes hold2's inputs only in precharge, and
second-stopped-hold2-hold in tests/second.test stands as a listed miss.

Each bisection stops at 2 ps, the arcs check's own resolution. It first
checks that its far end passes and its near end fails, and tries these
brackets in turn until both ends hold:

- 2 ps below the committed Liberty's value of that corner. The constraints
  that the Liberty states as one worse value (over held values and loads)
  keep it together when every one passes there and one fails 2 ps short of
  it.
- About a predicted value: at the first CLK slew of ss and ff, the typical
  corner's value scaled by the ratio of the CLK to Y delays, and at the
  other slews the previous slew's value, moved as the typical corner's moved
  or, without a typical value, by a share of the longer ramp.
- The widest bracket, from a quarter of a phase after the event to half a
  phase before it (a whole phase for setup_falling, since Y rises into
  0.1 pF at ss for more than half of one, and high pulse widths from 0 to a
  whole phase). The phase grows with the load.

The low pulse tries the committed bracket only where it lies inside the
scan's bracket, and the scan's bracket in place of the other two.

Trials and the runs up to their start take steps of at most 10 ps. With
the 50 ps steps of the delay tables, Y crossed VDD/2 5 ps late at 0.1 pF,
which moved the low pulse of dom_or2_hold2 by 3 ps against the second
simulation below.

Every trial of a constraint sees the same stimulus up to a time that the
characteriser finds by comparing the waveforms of the baseline and both ends.
One run of the baseline up to that time saves its node voltages, and every
trial starts from them, so that only the part where trials differ is
simulated again. ngspice holds those nodes for its operating point, because
starting with uic stalled dom_or2_hold2's foot node in its first
femtoseconds.

signoff's arcs check re-simulates the held cells' setup_falling, hold_rising
and high pulse at one grid point with 2 fF on Y, judged at Y without the
clock-stopped run, and wants the cell disturbed 30% short of the stated
value. The Liberty states the worse of 2 fF and 0.1 pF, so at 2 fF the cell
still works 30% short, and signoff calls those values too much. Its
``models.differs`` key would leave these constraints out of the check
altogether, the half that shows that the cell works at the value as well, so
they stay failing on the pending list with a reason that starts with
'tool:'. signoff does not simulate non_seq_setup_rising, and it finds no
input sequence for the constraints of dom_or2_std, the hold_falling of
dom_or2_hold2 and the low pulse of the held cells.

tests/second.test stands in, in decks written apart from the characteriser.
Each setup, hold and pulse width of the three domino cells is simulated at
the middle CLK slew of the typical Liberty, at 2 fF and at max_capacitance.
It must pass at both loads 5 ps inside the stated value and fail at one of
them 30 ps past it, and the held cells' setup_falling and high pulse include
the clock-stopped run. At ss, hold_rising of dom_or2_std and dom_or2_hold1
is simulated at 100 fF (max_capacitance) at the stated value and 30 ps short
of it, hold1's with the clock stopped. The low pulse of each domino cell is
simulated at tt and ss at both loads, at the stated value and 30 ps under
it. dom_or4_hold1's setup, hold_rising and setup_falling are simulated on
the input whose value is the longest at tt, its high pulse with A, all at
both loads. Its hold_rising and that of dom_and2_hold1 are judged at tt with
the fastest CLK slew and the clock stopped, since the stopped run sets them.

The stopped run has second decks of its own. A trial deck evaluates, lets
CLK fall with the trial's edge and saves its node voltages 1 ns later, and a
stop deck runs on from them at 125 C with CLK low out to the retention floor
(tests/cases/second_stopped_*.sp and second_clock_stopped.sp). At ss with
the fastest CLK slew, each case of findings H1 and H2 must keep its held
value within 10% of VDD at the stated value at 2 fF and at 100 fF, and lose
it 30 ps short at one load at least: hold_rising of dom_or2_hold1 and of the
longest input of dom_or4_hold1, from a held 0 and a held 1, and
setup_falling of dom_or2_hold2. Each hold_rising is also simulated at 10,
30, 50, 75 and 90 fF, in a test of its own for each load.

dom_or4_hold1's CLK to Y rise and fall are simulated at 5, 25 and 100 fF at
tt and ss with the 0.1 ns CLK slew, each input alone in a lane of its own,
and the slowest lane must lie within 5% of the Liberty with the load
interpolated linearly between grid points. The second-or4-clock-delay tests
of tests/second.test on 2026-12-21, on the committed Liberty and the
extracted netlist of the loop's sizes, gave these (ps).

.. list-table::
   :header-rows: 1

   * - corner
     - load
     - rise, ngspice
     - rise, Liberty
     - fall, ngspice
     - fall, Liberty
   * - tt_3p30V_25C
     - 5 fF
     - 216.6
     - 221.3
     - 138.0
     - 137.3
   * -
     - 25 fF
     - 305.2
     - 310.9
     - 272.6
     - 273.1
   * -
     - 100 fF
     - 597.6
     - 598.4
     - 720.0
     - 727.3
   * - ss_3p00V_125C
     - 5 fF
     - 302.0
     - 300.2
     - 218.4
     - 216.8
   * -
     - 25 fF
     - 441.4
     - 440.1
     - 451.5
     - 450.8
   * -
     - 100 fF
     - 898.3
     - 898.8
     - 1200.2
     - 1210.2

With a 0.1 ns CLK edge the fall into 100 fF at ss takes 1.20 ns. The delay
row of the specification is judged on the paper bench, whose 10 ps CLK edge
gives 1175 ps, so a slower CLK edge at that load takes the cell past 1.2 ns.

The decks of dom_and2_hold1 hold the other input high. Its setup, hold_rising
and setup_falling are simulated on the input whose value is the longest at tt,
its high and low pulses with A, as for dom_or4_hold1. Its CLK to Y fall is
simulated from each state that makes the function false, in a lane of its
own: A high and B low, A low and B high, and both low. The fall slows as the
precharge before it shortens, so that precharge lasts 2 ns, as in the
characteriser's clock lanes. The slowest lane must lie within 5% of the
Liberty at 5, 25 and 100 fF at tt and ss. At 100 fF every lane may lie at
most 2% above the Liberty, and the Liberty at most 2% above the slowest lane,
so that a fall taken from a faster state fails. The A to Y rise with B high
and the B to Y rise with A high are simulated at 100 fF at tt and ss and must
lie within 2% of the Liberty.

The lanes at 100 fF with the 0.1 ns edge gave these (ps), read from the
decks' logs in build/tests/second after ``tclsh tests/all.tcl`` on
2026-12-21 at 5897848, with the loop's sizes.

.. list-table::
   :header-rows: 1

   * - corner
     - fall, A high and B low
     - fall, A low and B high
     - fall, both low
     - A to Y rise, B high
     - B to Y rise, A high
   * - tt_3p30V_25C
     - 670.7
     - 697.5
     - 694.6
     - 630.9
     - 644.5
   * - ss_3p00V_125C
     - 1129.5
     - 1165.9
     - 1160.8
     - 957.3
     - 982.6

The slowest false state is A low and B high. A high and B low gives the
fastest fall, 3% under the slowest at ss and 4% at tt, because M1 has charged
the stack node through MA in the precharge before. The stack node starts
discharged only where A rises in evaluation, which the paper bench's
charge-sharing lanes run (doc/benches.rst).

The same file checks the A to Y rise and fall of hv_inv_x4 and hv_buf_x2 at
0.1 ns and 30 fF against the typical Liberty, within 5%, in decks of their
own (tests/cases/second_inverter_x4_delay.sp, second_buffer_delay.sp).
``tclsh tests/all.tcl -file second.test`` on 2026-12-21 gave a rise and a
fall of 71.8 and 60.9 ps for hv_inv_x4 against 71.4 and 60.1 ps in the
Liberty, and 158.1 and 165.7 ps for hv_buf_x2 against 157.9 and 165.2 ps.

Leakage
-------

Each state is walked to in a transient whose final node voltages set the
nodes of a DC operating point with the inputs held. The power of every
source counts. Where the operating point loses the state (a held 1 of
dom_or2_hold1 has X and Y floating with the clock low), X and Y are pinned
at their held values by sources and the state is solved again. Held cells
list their clock-low states with the held value of Y. A tie cell has one
state, with each output within 10% of VDD of its level, and the Liberty gives
it cell_leakage_power only. An operating point that ngspice reached through
its transient fallback is refused, because the fallback's gmin shunts stay
in the solution (65 pW on hv_tiehilo at tt, doc/tie_cell.rst).

Runs and time
-------------

We time the characterisation stage of .ci/run on a clean clone of main under
``taskset -c 0,1`` (this machine's cores limited to two, CI=true, empty
HOME), and a from-scratch run of the three Liberty files with lib/ removed,
so that no bisection starts from a committed value.

.. list-table::
   :header-rows: 1

   * - run (2 cores)
     - characterisation
     - ngspice runs
     - whole .ci/run
   * - .ci/run at 9526272, before this characteriser
     - 970 s
     - 797
     - 1,072 s
   * - .ci/run at 25bebc1
     - 309 s
     - 1,892
     - 462 s
   * - .ci/run at 7150341, with the same characteriser
     - 370 s
     - 1,892
     - 537 s
   * - .ci/run at ef5a092, with the benches in signoff
     - 328 s
     - 1,892
     - 707 s
   * - ``make -j2`` of build/lib at 25bebc1 with lib/ removed
     - 635 s
     - 4,485
     -
   * - .ci/run at 6db7ab0, constraints at 2 fF only (2026-12-21)
     - 283 s
     - 1,892
     - 718 s
   * - .ci/run at 3f81174, constraints at both loads and the low pulse
       scan (2026-12-21)
     - 911 s
     - 4,700
     - 1,556 s
   * - .ci/run at 3c3d8d4, with hv_inv_x4, hv_buf_x2 and hv_tiehilo and
       the clock tree (2026-12-21)
     - 923 s
     - 4,874
     - 1,409 s
   * - .ci/run at a61fd05, with dom_or4_hold1 and the held cells' pin
       energy by input levels (2026-12-21)
     - 1,535 s
     - 7,210
     - 2,488 s
   * - .ci/run at 76a7195, the same with the standby bench of
       dom_or4_hold1 that the leakage report reads (2026-12-21)
     - 1,506 s
     - 7,210
     - 2,464 s
   * - .ci/run at 5897848, with dom_and2_hold1 (2026-12-21)
     - 624 s
     - 8,797
     - 1,059 s
   * - .ci/run at 9808bee, before the clock-stopped run of every
       constraint (2026-12-21)
     - 641 s
     - 8,797
     - 1,131 s
   * - .ci/run at d01dcbd, every constraint of the held cells judged with
       the clock stopped (2026-12-21)
     - 934 s
     - 13,094
     - 1,394 s
   * - .ci/run at 6635dfd, arc decks at trtol 1 at every load, the held
       cells' settle time and hold2's long foot keeper (2026-12-22)
     - 1,122 s
     - 13,155
     - 2,278 s

The .ci/run rows at 25bebc1 and 7150341 differ only in the load on the
machine. At ef5a092 the signoff stage took 320 s of the 707 s, as it now runs
the paper, standby and retention benches at three corners and 20 mismatch
samples of dom_or2_hold1's retention. The
from-scratch run gave every one of the 3,654 table entries within 1% or
0.5 ps of the committed Liberty. It is what the first run after a change of
sizes costs, and it is over the 7 minutes that the five cells may take.
Most of the saving comes from trials that start from saved node voltages and
run one lane to a deck, and from bisections that start at the committed
value. The run counts grow because lanes no longer share decks.

The runs before 6db7ab0 are from 2026-12-20. Judging every constraint at a
second load doubles the constraint runs, the low pulse scan runs on every
characterisation, since it cannot start from the committed value, and the
10 ps steps of the trials make each run slower. At 3f81174 the five cells
took 4,700 runs and 911 s, and at 3c3d8d4 the ten cells took 4,874 runs and
923 s, against the 5,000 runs and 15 minutes that the twelve cells may take,
so the two domino cells still to come do not fit that budget as things
stand. Two helpers were building cells on the machine's other cores during
the run at 3f81174.

dom_or4_hold1 took 773, 779 and 784 runs at tt, ss and ff, with its
committed Liberty to start from (``make views`` on 2026-12-21 after the
change of the held cells' pin energy). That is 2,336 runs against 1,576
for dom_or2_hold1, as each of its four inputs has its own setup, hold and
setup_falling at both loads. The library's eleven cells then take 7,210
runs, over the 5,000 runs of the budget for twelve. Its first
characterisation, with no committed value of the cell, took 1,984, 1,922
and 1,557 runs, and the one after the loop resized it took 2,307, 2,327 and
2,093, because most committed brackets then missed. The .ci/run at a61fd05
took 1,535 s for the characterisation on two cores, against the 15 minutes
of the budget, and stopped at its last stage, the leakage report, which
could not read the standby bench of dom_or4_hold1 (doc/benches.rst). At
76a7195 every stage passed in 2,464 s, with 1,506 s for the
characterisation.

dom_and2_hold1 took 534, 519 and 534 runs at tt, ss and ff with its
committed Liberty to start from, and the twelve cells 8,797 (``HVLIB_JOBS=8
make -j2 all`` on 2026-12-21 at ca4ebd9, and the .ci/run at 5897848). Its
first characterisation, with no committed value, took 1,162 and 1,063 runs
at tt and ss, and the one after the loop resized it 1,389 at tt. The
.ci/run at 5897848 took 624 s for the characterisation on two cores, while
the other cores ran only one test file for a minute, so the run count and not the time is
over the budget. The earlier runs of the table had helpers on the other
cores.

Before the clock-stopped run of every constraint, only setup_falling and
the high pulse of the held cells had it. That run adds one ngspice run for
each trial that passes at Y and one for each baseline, and a trial whose
judged window ends with CLK high runs on through the CLK fall. In the
.ci/run at d01dcbd each of dom_or2_hold1, dom_or2_hold2 and dom_and2_hold1
took 831 to 875 runs a corner, against 519 to 576 at 9808bee, and
dom_or4_hold1 1,247 to 1,269, against 773 to 784. The library took 13,094
runs and 934 s on two cores, against 8,797 runs and 641 s. Both are over
the 5,000 runs and 15 minutes of the budget, and the item of the fast-cold
corner makes the characteriser cheaper.

In the .ci/run at 6635dfd the unit tests took 228 s, with the second
simulation of the static cells' transitions among them, and signoff 713 s,
with 20 mismatch samples of hold2's stopped bench.
