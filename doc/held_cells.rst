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

Widths are in cells/CELL/sizes.tcl and the CDL, and the sizing loop chooses
them later. The layouts are 12 sites (dom_or2_std), 14 sites (dom_or2_hold1)
and 22 sites (dom_or2_hold2) wide. ``signoff run signoff/hvlib.toml`` on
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
  M1 already raises the dynamic node. The held 1 then leaks away through M5.
  The Liberty files limit every input transition to 0.4 ns, the slowest CLK
  fall at which hold1 met both retention floors in the probe below. The
  droop and retention benches will run at that edge as well as at 10 ps.
- The retention bench will drop every input at the characterised hold_falling
  time after CLK falls, taken at the slowest CLK slew point of the corner, so
  that hold2 is judged in the state where only MFK holds the foot node.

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

Schematic runs
--------------

These are schematic simulations of the CDL files, not of extracted layout.

``signoff sim signoff/hvlib.toml held_probe --corner tt_3p30V_25C --schematic``
(2026-12-20) runs benches/held_probe.sp: 200 MHz clock with 10 ps edges,
100 fF on each Y, A rising in precharge at 5.6 ns, held high through the
precharge phases from 10 to 12.5 ns and from 15 to 17.5 ns, and falling in
precharge 1.5 ns after CLK falls at 20 ns.

.. list-table::
   :header-rows: 1

   * - figure
     - dom_or2_std
     - dom_or2_hold1
     - dom_or2_hold2
   * - CLK rise to Y rise at 7.5 ns (ps)
     - 344
     - 347
     - 373
   * - lowest Y in the first precharge (V)
     - 0.0000013 at its end
     - 3.283
     - 3.291
   * - lowest Y in the second precharge (V)
     - 0.0000013 at its end
     - 3.283
     - 3.291
   * - CLK rise to Y fall at 22.5 ns, A low (ps)
     -
     - 599
     - 817

``signoff sim signoff/hvlib.toml held_retention_probe --corner CORNER
--schematic --at temp=125 --at edge=EDGE`` (2026-12-20) runs
benches/held_retention_probe.sp: one true evaluation, CLK falling with the
given edge at 5 ns and then held low, A falling at 7 ns, one hv_inv_x1 input
on each Y, 200 us at 125 C. Y lost means Y crossed VDD/2.

.. list-table::
   :header-rows: 1

   * - corner
     - CLK fall
     - hold1 X after the edge (V)
     - hold1 Y
     - hold2 X after the edge (V)
     - hold2 Y at 200 us (V)
   * - tt, 3.3 V
     - 10 ps
     - -0.19
     - 2.15 V at 200 us
     - 0.0001
     - 3.28
   * - tt, 3.3 V
     - 400 ps
     - 0.12
     - 2.07 V at 200 us
     - 0.0001
     - 3.28
   * - tt, 3.3 V
     - 1 ns
     - 0.40
     - lost at 43 us
     - 0.0001
     - 3.28
   * - ss, 3.0 V
     - 1 ns
     - 0.18
     - 2.57 V at 200 us
     - 0.0001
     - 2.99
   * - ff, 3.6 V
     - 10 ps
     - -0.14
     - lost at 55 us
     - 0.0000
     - 3.56
   * - ff, 3.6 V
     - 400 ps
     - 0.26
     - lost at 37 us
     - 0.0000
     - 3.56
   * - ff, 3.6 V
     - 1 ns
     - 0.41
     - lost at 0.013 us
     - 0.0000
     - 3.56

The retention rows ask for 20 us at every corner and 100 us at tt. In this
probe hold1 meets them up to a 400 ps CLK fall and fails both with a 1 ns
fall, which is the reason for the CLK transition limit above. hold2 keeps Y
and its foot node at VDD at every corner and edge tried.
