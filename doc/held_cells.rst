Held-output domino cells
========================

dom_or2_hold1 and dom_or2_hold2 are footed domino OR gates whose output
stage keeps Y through precharge, after Proposed circuit 1 and Proposed
circuit 2 of the reference paper on domino output buffers (section 3). Both
share the front of dom_or2_std and differ in what drives the gate of the
output NMOS M5.

Devices
-------

.. list-table::
   :header-rows: 1

   * - device
     - type
     - drain, gate, source
     - dom_or2_std
     - dom_or2_hold1
     - dom_or2_hold2
   * - M1
     - PMOS
     - dyn, CLK, VDD
     - yes
     - yes
     - yes
   * - MK (keeper)
     - PMOS
     - dyn, Y, VDD
     - yes
     - yes
     - yes
   * - MA, MB
     - NMOS
     - dyn, A or B, foot
     - yes
     - yes
     - yes
   * - M3 (footer)
     - NMOS
     - foot, CLK, VSS
     - yes
     - yes
     - yes
   * - M4
     - PMOS
     - Y, dyn, VDD
     - yes
     - yes
     - yes
   * - M5
     - NMOS
     - Y, gate, VSS
     - gate dyn
     - gate X
     - gate X
   * - M6
     - NMOS
     - dyn, gate, X
     -
     - gate CLK
     - gate G
   * - MFN, MFP (foot inverter)
     - NMOS, PMOS
     - G, foot, VSS or VDD
     -
     -
     - yes
   * - MFK (foot keeper)
     - PMOS
     - foot, G, VDD
     -
     -
     - yes
   * - M7B, M7 (X discharge, in series)
     - NMOS
     - X, Y, n7 and n7, foot, VSS
     -
     -
     - yes

Widths and lengths are in cells/CELL/sizes.tcl and the CDL, and the sizing
loop chooses the widths (doc/loop.rst). hold2's MFK is 2.00 um long and its
MFN 0.56 um (Held 0 of hold2 with the clock stopped, below). MFK takes six
columns of the PMOS strip after MK, with the foot node on its far contact.
The layouts are 12 sites (dom_or2_std), 14 sites (dom_or2_hold1) and 22
sites (dom_or2_hold2) wide. ``signoff run signoff/hvlib.toml`` on
2026-12-20 gave a hold1 to std area ratio of 1.1667 (goal at most 1.35).

Normal operation
----------------

Both held cells evaluate like dom_or2_std while CLK is high. With CLK high,
M6 is on (hold1 through CLK, hold2 because the footer holds the foot node low
and the foot inverter drives G high), so X follows the dynamic node and M4
and M5 form the usual output inverter.

- hold1. When CLK falls, M6 turns off and X keeps the value it had. After a
  true evaluation X is low, M5 stays off and M4 is off once the dynamic node
  precharges, so Y floats at VDD. After a false evaluation X is high and M5
  holds Y at 0.
- hold2. When CLK falls after a true evaluation with the inputs still high,
  the foot node charges through the evaluation NMOS as the dynamic node
  precharges. The foot inverter then drives G low and M6 turns off. The foot
  keeper MFK holds the foot node at VDD from then on, and M7B and M7 (gates Y
  and foot) hold X at 0, so M5 stays off and Y floats at VDD. After a false
  evaluation the foot stays low, M6 stays on, X follows the precharged
  dynamic node and M5 holds Y at 0.

With the clock stopped, a held 1 of dom_or2_hold1, dom_or4_hold1 and
dom_and2_hold1 lasts the retention time and then falls slowly through
mid-rail while its fanout conducts from rail to rail, so the Liberty
leakage of a held 1 holds only within the retention time. A held 1 of dom_or2_hold2 settles below VDD, which raises
its fanout's leakage.

Held 0 of hold2 with the clock stopped
--------------------------------------

After a false evaluation the foot node floats, as M3 is off with CLK low and
MA and MB are off. The off currents of MA, MB and MFK charge it and that of
M3 discharges it. MFK is long so that its off current stays under M3's,
and the foot node settles where MA and MB, with their sources lifted, pass
what M3 takes. MA, MB and M3 then form a stack, and the foot inverter
sees a low input.

- MFK's narrow 0.30 um channel leaks as much as a wide one, so it is made
  long, not narrow. A 0.40 um long MFK leaks 3.4 times as much as a 1.40 um
  M3 at ff_3p60V_125C.
- MFN's gate sits at the settled foot voltage while VDD lies across it.
  At 0.56 um long it leaks a quarter of what it leaks at 0.45 um at
  ff_3p60V_125C.
- The foot node settles near 0.1 V. Above it M3 wins up to the point
  where the foot inverter starts to turn MFK on, and from there MFK
  latches the foot node at VDD.

DC sweeps of the foot node on the extracted cell, with CLK, A and B low, X
at VDD and Y at 0 (ngspice, 2026-12-22):

.. list-table::
   :header-rows: 1

   * - corner
     - settled foot node (V)
     - MFK against M3 at 0.4 V (pA)
     - foot node from which it latches high (V)
   * - tt_3p30V_25C
     - 0.14
     - 0.011 against 0.030
     - 0.92
   * - ss_3p00V_125C
     - 0.14
     - 2.69 against 3.96
     - 0.88
   * - ff_3p60V_125C
     - 0.08
     - 8.1 against 70.7
     - 1.02

The margin is least at ss_3p00V_125C, where most of MFK's off current does
not fall with length. A 0.30 um PMOS 10 um long still leaks 1.9 pA there.
With 20 samples of local mismatch at ss_3p00V_125C the foot node of two
samples settled at 0.31 and 0.41 V, and their mean supply was 5098 and
49297 pW against the 5000 pW ceiling, while the others drew 322 to
1097 pW (``signoff sim signoff/hvlib.toml dom_or2_hold2_stopped --corner
ss_3p00V_125C --samples 20``, 2026-12-22). The row
dom_or2_hold2_stopped_standby_mismatch stands open in signoff/pending.

The stopped bench (doc/benches.rst) judges the mean supply of this state
against the standby ceilings. The held 0 then lasts as long as the clock
is stopped. An input that rises while the clock is stopped charges the foot
node through the dynamic node, and the held 0 then lasts the retention0
time.

Special cases
-------------

- hold2 needs its inputs to stay high after CLK falls until the foot node has
  charged (finding R1 of the design review). An input that falls earlier
  leaves the foot node low, M6 on and X following the rising dynamic node, so
  M5 discharges Y. The characteriser measures this as hold_falling and the
  Liberty file carries it. hold2 inputs come from block inputs only.
- At every CLK rise after a held 1, M6 connects X (near 0 V) to the dynamic
  node, which then dips by charge sharing with no input event (finding R2).
  The keeper is off while Y is high, so the dip stays until the pull-down or
  the falling Y settles it. Constraints are therefore judged at Y.
- hold1 with a slow falling CLK edge traps charge on X: M6 is still on while
  M1 already raises the dynamic node, and the held 1 then leaks away through
  M5. The Liberty files limit the CLK transition of hold1 to 0.1 ns, and every
  other input of the library to 0.4 ns. With 0.4 ns on hold1's CLK, the
  retention bench at ff_3p60V_125C gave 5 of 20 samples of local mismatch
  under the 20 us floor (least 15.9 us), all in the lane whose input rises at
  setup_falling with both CLK edges at 0.4 ns (``signoff sim
  signoff/hvlib.toml dom_or2_hold1_retention``, 2026-12-20, before the limit
  changed). With 0.1 ns the least sample is 34.4 us (``signoff run
  signoff/hvlib.toml`` at 3c619ad, 2026-12-20).
- The retention bench drops every input at the characterised hold_falling
  time after CLK falls, taken at the slew point of the CLK limit, so that
  hold2 is judged in the state where only MFK holds the foot node.
- With one hv_inv_x1 input as load, hold1's held 1 rises above VDD in
  precharge. As the dynamic node precharges, M4 turns off and the dynamic
  node lifts the floating Y through M4's overlap and the wiring between
  them, and the CLK rise lifts it further before its 50% point. The paper
  bench counts the excursion as droop, 11.4% at tt_3p30V_25C before this
  repair. Y now runs clear of the dynamic node's wiring (next section), and
  the loop sizes M1 in width and length with the precharge time at ss held
  to 1.25 ns (doc/loop.rst). With both, the droop is 8.4% at tt (table below).
- As CLK rises after a held 1 with an input high, M6 joins X to the
  dynamic node before it discharges (finding R2), so M5 pulls Y down until
  it does. The paper bench prints this dip as glitch_pct, 14.3% at tt and
  16.9% at ff (``signoff run`` at 3c619ad). No row of the specification judges the glitch, so its
  project row gates nothing.
- With its first sizes, hold2's CLK to Y fall at ss_3p00V_125C with 100 fF
  was 1.70 ns on the paper bench (``signoff run`` at 3c619ad), so Y was
  still at 0.45 V when the next precharge started, which the paper bench
  counted as 15.1% droop of a held 0. The loop's sizes (doc/loop.rst)
  bring the fall to 1192 ps and the droop to 7.8% at ss.

Wiring of Y and the dynamic node
--------------------------------

The held 1 floats while the dynamic node rises, so every wire of the
dynamic node or of CLK beside Y couples it. In all three domino cells the
wire from Y to the keeper gate used to run in the routing gap on gap row 3,
beside the dynamic node's wire on row 4, and in dom_or2_hold2 a Metal2
jumper carried Y to M7B along row 4 over that wire.

- dom_or2_std and dom_or2_hold2. Y leaves the output column upward and runs
  on Metal2 just under the VDD rail, above the PMOS devices. It lands on
  the keeper gate, contacted above MK, and in hold2 on the gate of M7B,
  whose poly rises past MFK's drain to meet it. In the gap, Y is then only
  the output column, which the dynamic node's poly crosses at right angles.
- dom_or2_hold1. The keeper wire moved to gap row 2 and the CLK poly to M6
  to row 1. This halves Y to the dynamic node but doubles CLK to Y, as the
  wire passes 0.18 um above the CLK pin bar (finding G1 of the design
  review). The Metal2 route was drawn for hold1 too, but the loop's choice
  on it could not be characterised (doc/loop.rst), so hold1 keeps the gap
  row 2 route.

Wiring capacitance from ``signoff extract signoff/hvlib.toml`` (fF), before
at e0aba2d and after at 9946ee4 with the loop's new sizes:

.. list-table::
   :header-rows: 1

   * - cell
     - Y to dynamic node, before
     - after
     - CLK to Y, before
     - after
     - CLK to X, before
     - after
   * - dom_or2_std
     - 0.723
     - 0.219
     - 0.089
     - 0.036
     -
     -
   * - dom_or2_hold1
     - 0.740
     - 0.366
     - 0.162
     - 0.256
     - 0.035
     - 0.047
   * - dom_or2_hold2
     - 0.803
     - 0.210
     - 0.182
     - 0.044
     - 0.065
     - 0.075

Four-input hold1
----------------

dom_or4_hold1 is hold1's output stage on a four-input OR. MC and MD sit
beside MA and MB in the NMOS strip, sharing the dynamic node and foot
contacts, so the cell is 18 sites wide (54.43 um2) against hold1's 14. Its
devices are those of dom_or2_hold1 with MC and MD added, all four inputs at
1.00 um.

- The dynamic node has two more input drains, so the loop sized the cell
  on a grid of its own (doc/loop.rst). It chose M1 of 0.30 by 0.46 um, MK
  0.30, M3 0.60, M4 2.00, M5 1.10 and M6 0.60 um. The precharge time at ss
  is 0.98 ns against the 1.25 ns limit.
- Y runs to the keeper gate on gap row 2 as in hold1, and the dynamic node
  on row 4 from the output PMOS gates to its two contacts in the NMOS
  strip, so no wire of the dynamic node runs beside Y.
- The four input bars alternate their Metal2 track to the left and to the
  right, so each has a Via1 place of its own.

The cell keeps the library's 0.4 ns CLK transition. We first gave it
hold1's 0.1 ns limit, then ran its retention bench at ff_3p60V_125C with
20 samples of local mismatch and every lane at the 0.4 ns CLK slew point.
On its first sizes the least sample was 30.2 us (``signoff sim
signoff/hvlib.toml dom_or4_hold1_retention --corner ff_3p60V_125C
--samples 20`` in a copy with the Liberty limit at 0.4 ns, 2026-12-21).
On the loop's sizes the mismatch row passes with the 0.4 ns limit, least
29.1 us at sample 17 (``signoff run signoff/hvlib.toml`` on 2026-12-21).
Its larger dynamic node rises more slowly through M1 as CLK falls, so M6
passes less charge to X before it turns off.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_3p30V_25C
     - ss_3p00V_125C
     - ff_3p60V_125C
   * - delay, worst arc at 100 fF (ps)
     - 698
     - 1175
     - 657
   * - power (uW)
     - 90.9
     - 73.5
     - 112.3
   * - droop (% of VDD)
     - 7.67
     - 6.80
     - 6.97
   * - standby leakage (pW)
     - 1.25
     - 145
     - 2166
   * - retention at 125 C (us)
     - 242
     - 1000 (lower bound)
     - 45.1
   * - least of 20 mismatch samples at 125 C (us)
     -
     -
     - 29.1

The figures are from ``signoff run signoff/hvlib.toml`` on 2026-12-21 on
the committed sizes. The delay row has 25 ps left at ss, where CLK to Y
fall is the worst arc. The glitch of a held Y through an evaluation that
keeps it is 17.1 to 26.4% of VDD, over the 10% stretch row at every
corner, as in hold1 (no row of the specification judges it).

Two-input AND hold1
-------------------

dom_and2_hold1 is hold1's output stage on two inputs in series. MA sits at
the dynamic node and MB below it, so the NMOS strip runs M5, M3, MB and MA
from the output column, and the foot and the stack node between MA and MB
are diffusions between two gates with no contact. The cell keeps hold1's 14
sites (42.34 um2). B's input bar takes its Metal2 track to the left of its
gate, and so does A's, because the dynamic node's contact lies to the right
of MA.

- The loop sized the cell on a grid of its own (doc/loop.rst). It chose M1
  of 0.40 by 0.52 um, MK 0.30, MA and MB 1.00, M3 0.60, M4 2.00, M5 1.22 and
  M6 1.00 um. M5 is the widest that the drawing holds.
- The keeper stays at hold1's 0.30 um. No size was traded against it.
- The cell keeps the library's 0.4 ns CLK transition. Its mismatch row
  passes with 0.4 ns edges, least 25.4 us at sample 12 (``signoff run
  signoff/hvlib.toml`` on 2026-12-21).

Stack node
~~~~~~~~~~

The stack node shares charge with the dynamic node when A is high and B is
low. It is left discharged by an evaluation with B high only while A stays
low through the next precharge, because M1 charges it through MA otherwise.
The paper bench therefore raises A late after a precharge with both inputs
low (doc/benches.rst), once with Y held low and once with a held 1 that
falls at that evaluation.

- The dip of a held 0 is small. With A rising in the middle of the
  evaluation, Y moves by 11.9, 15.0 and 14.3 mV at tt, ss and ff (share_v of
  the paper bench, ``signoff sim signoff/hvlib.toml dom_and2_hold1_paper``
  at each corner, 2026-12-21).
- The delay is what the stack node costs. With A rising 20 ps before CLK,
  the held 1 falls in 1172 ps at ss against 1115 ps with B high and the
  stack node charged, 28 ps inside the 1200 ps row. At hold1's sizes the
  same lane gave 1279 ps, which is why the loop widened M6 and M5.

We therefore drew no precharge device on the stack node. Such a device
would remove the delay cost as well, but at the loop's sizes the cell meets
every row without it, and it would add a PMOS and a leakage path through
MB in standby.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_3p30V_25C
     - ss_3p00V_125C
     - ff_3p60V_125C
   * - delay, worst arc at 100 fF (ps)
     - 679
     - 1172
     - 673
   * - CLK to Y fall with the stack node shared (ps)
     - 679
     - 1172
     - 612
   * - power (uW)
     - 95.3
     - 77.0
     - 118.9
   * - droop (% of VDD)
     - 9.18
     - 9.08
     - 8.46
   * - standby leakage (pW)
     - 1.24
     - 144
     - 2151
   * - retention at 125 C (us)
     - 201
     - 1000 (lower bound)
     - 39.6
   * - least of 20 mismatch samples at 125 C (us)
     -
     -
     - 25.4

The figures are from ``signoff run signoff/hvlib.toml`` on 2026-12-21 on
the committed sizes, and the rows by corner and the shared fall from
``tclsh benches/report.tcl`` and ``signoff sim`` on the same day. The
glitch of a held Y through an evaluation that keeps it is 24.4 to 39.4% of
VDD, over the 10% stretch row at every corner. It comes from M6 sharing X
with the dynamic node as CLK rises after a held 1, as in the other hold1
cells, and the wider M6 makes it larger than in dom_or4_hold1.

Changes from the plan
---------------------

The plan gave hold2 only M6 and the foot inverter beyond the front of the
standard gate. Schematic probes at 125 C showed two failures of that circuit,
and a review of the first fix found a third (doc/design_review.rst, the
review of the held-cell change).

- X was charged through M6 before G fell and then stayed partly charged, so
  M5 lost the held 1 within nanoseconds at 125 C. Our schematic probes that
  showed it were not kept; the reviewer's probes of the change showed the
  same (doc/design_review.rst). M7 discharges X while the foot node is high.
- M7 alone also discharged X in a held 0 once the foot node rose, leaving Y
  floating low and pulled up by M4's leakage. M7B, gated by Y, lets M7 act
  only while Y is high.
- With the clock stopped low and the inputs fallen after the hold time, the
  foot node floated and leaked toward VSS (second review of the plan,
  case 1). MFK keeps it at VDD.

Bench figures
-------------

doc/benches.rst gives every figure of the paper, standby and retention
benches at the three corners. For the held outputs, ``signoff run
signoff/hvlib.toml`` on 2026-12-21 at 9946ee4 with the loop's sizes gave
these on the extracted cells, and for hold2 ``tclsh benches/report.tcl`` on
2026-12-22 on the sizes of the loop's fourth run (doc/loop.rst).

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - dom_or2_hold1
     - dom_or2_hold2
   * - retention of a held 1 at 125 C, least corner (us)
     - CELL_retention
     - 48.6 at ff
     - 1000 (lower bound) at every corner
   * - retention of a held 1 at 125 C, tt (us)
     - CELL_retention
     - 247
     - 1000
   * - least of 20 mismatch samples, ff, 125 C (us)
     - dom_or2_hold1_retention
     - 25.2
     -
   * - retention of a held 0 at 125 C, least corner (us)
     - dom_or2_hold2_retention
     -
     - 248 at ff
   * - droop, worst corner (% of VDD)
     - CELL_paper
     - 8.4 at tt
     - 9.6 at ff
   * - mean supply of a held 0 with the clock stopped, worst corner (pW)
     - dom_or2_hold2_stopped
     -
     - 3877 at ff

With its new sizes, hold1's retention at ff fell from 60.5 to 48.6 us and
its least mismatch sample from 34.4 to 25.2 us, against the 20 us floor.

The earlier schematic probes of this note (held_probe and
held_retention_probe) are no longer in the configuration. The benches
replace them.
