Benches
=======

Each row of the specification is measured on a plain ngspice deck in
benches/. ``signoff run signoff/hvlib.toml`` runs every deck at every corner
on the extracted netlists, and ``signoff sim signoff/hvlib.toml BENCH`` runs
one deck while designing. Every deck includes benches/options.inc, the solver
options that the characteriser shares, and prints its figures as
``name = number``.

.. list-table::
   :header-rows: 1

   * - bench
     - cells
     - figures
     - rows
   * - CELL_paper
     - dom_or2_std, dom_or2_hold1, dom_or2_hold2, dom_or4_hold1, dom_and2_hold1
     - delay_ps, power_uw, droop_pct and glitch_pct (held cells)
     - CELL_delay, CELL_power, CELL_droop, CELL_glitch
   * - CELL_standby
     - hv_inv_x1, hv_inv_x4, hv_buf_x2, hv_tiehilo and the five domino cells
     - leak_pw
     - CELL_standby, CELL_standby_typical
   * - CELL_retention
     - dom_or2_hold1, dom_or2_hold2, dom_or4_hold1, dom_and2_hold1
     - retention_us, retention0_us (hold2)
     - CELL_retention, CELL_retention_typical, CELL_retention_mismatch (the
       hold1 cells), dom_or2_hold2_retention0 and
       dom_or2_hold2_retention0_typical
   * - dom_or2_hold2_stopped
     - dom_or2_hold2
     - mean_pw
     - dom_or2_hold2_stopped_standby, dom_or2_hold2_stopped_standby_typical,
       dom_or2_hold2_stopped_standby_mismatch (20 samples at ss_3p00V_125C)

The retention0 rows are the project's own, in signoff/hvlib.toml, with the
floors of the locked rows of a held 1. So are the stopped rows, with the
ceilings of the locked standby rows. So are the glitch rows, which are
printed and gate nothing (design review of the bench change, D2).

Paper bench
-----------

The paper bench uses the settings of the reference paper on domino output
buffers: a 200 MHz clock at 50% duty with 10 ps edges, 50 MHz data and
100 fF on Y. CLK rises at 2.5 ns and every 5 ns after. A rises and falls in
the middle of precharge, 1.25 ns after CLK falls, which is later than the
hold_falling of hold2 at every corner and slew.

.. list-table::
   :header-rows: 1

   * - time (ns)
     - event
     - held cells
     - dom_or2_std
   * - 2.5
     - CLK rises, A low
     - Y evaluates to 0
     - Y stays 0
   * - 6.25
     - A rises in precharge
     - Y held at 0
     -
   * - 7.5
     - CLK rises
     - Y rises (CLK to Y rise)
     - Y rises (CLK to Y rise)
   * - 10
     - CLK falls
     - Y held at 1
     - Y falls (CLK to Y fall)
   * - 12.5
     - CLK rises, A high
     - Y stays 1
     - Y rises
   * - 16.25
     - A falls in precharge
     - Y held at 1
     -
   * - 17.5
     - CLK rises, A low
     - Y falls (CLK to Y fall)
     - Y stays 0

The lanes of one deck share the time line.

.. list-table::
   :header-rows: 1

   * - lane
     - data
     - CLK fall
     - load
     - measures
   * - 1
     - the sequence above
     - 10 ps
     - 100 fF
     - CLK to Y, power, droop
   * - 2
     - A rises 200 ps after CLK rises at 7.5 ns
     - 10 ps
     - 100 fF
     - A to Y rise
   * - 3
     - the sequence
     - the CLK limit
     - 100 fF
     - droop
   * - 4
     - the sequence
     - the CLK limit
     - one hv_inv_x1 input
     - droop
   * - 5
     - the sequence
     - 10 ps
     - one hv_inv_x1 input
     - droop

dom_or2_std has lanes 1 and 2 only. dom_or4_hold1 runs all five lanes with
A as the data input and B, C and D tied low. dom_and2_hold1 runs them with B
tied high, and four lanes more for its stack node (below). The CLK limit is the
max_transition of the cell's CLK pin in the Liberty of the corner (0.1 ns for
dom_or2_hold1, 0.4 ns for dom_or2_hold2 and dom_or4_hold1), as a straight ramp
whose 20 to 80% time is that limit.

- delay_ps is the worst of CLK to Y rise, CLK to Y fall and A to Y rise, each
  between 50% points. Each arc has a window. Outside it the measured net is
  held at the rail the arc starts from, and at the end of the bench it
  crosses, so an arc whose event never comes reads the bench length of
  28000 ps and fails the row by value.
- power_uw is the mean power from the cell's supply over the four clock
  cycles from 6 to 26 ns, plus VDD times the charge that the CLK and A
  sources deliver from the start of each rising edge to the start of the
  next fall, divided by the 20 ns. The falling edges are not counted,
  because an ideal source takes back then most of what it gave. The deck also
  prints the parts as supply_uw, clk_uw and data_uw.
- droop_pct is the largest distance of a held Y from its rail in precharge,
  in percent of VDD, over lanes 1, 3, 4 and 5. Precharge runs from the 50%
  point of a CLK fall to the 50% point of the next rise. Y is held high in
  the precharge phases from 10 and 15 ns and held low in those from 5, 20 and
  25 ns.
- glitch_pct is the largest distance of Y from its rail through the
  evaluations from 12.5 and 22.5 ns, which keep a held 1 and a held 0, in
  percent of VDD over the same lanes. As CLK rises after a held 1, M6 shares
  X with the dynamic node, and Y dips until about 50 ps after the droop
  window closes.

Stack node of dom_and2_hold1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stack node between MA and MB shares charge with the dynamic node when A
rises while B is low. The node is discharged by an evaluation with B high
and keeps its charge only while A stays low through the precharge, because
M1 charges it through MA otherwise. The worst sequence therefore drops both
inputs early in the precharge and raises A late. They fall 50 ps past the
hold_falling time after CLK falls (the earliest time at which an input may
fall). Inputs that fall at the very instant of the CLK fall couple the
dynamic node to -1.3 V through three 10 ps edges and pull a held 1 at one
hv_inv_x1 input down by 11% of VDD at tt (the loop's deck, doc/loop.rst),
which no input of a block does.

.. list-table::
   :header-rows: 1

   * - lane
     - data
     - load
     - measures
   * - 6
     - A high, B rises 200 ps after CLK rises at 7.5 ns
     - 100 fF
     - B to Y rise
   * - 7
     - A and B high from 6.25 ns, both fall 50 ps past hold_falling after
       CLK falls at 15 ns, A rises 20 ps before CLK rises at 17.5 ns
     - 100 fF
     - CLK to Y fall with the stack node shared, droop
   * - 10
     - as lane 7
     - one hv_inv_x1 input
     - droop
   * - 8
     - B high until hold_falling after CLK falls at 20 ns, A rises at
       23.75 ns
     - 100 fF
     - dip of a held 0
   * - 9
     - as lane 8
     - one hv_inv_x1 input
     - dip of a held 0

- A rising 20 ps before the CLK rise gave the slowest CLK to Y fall of lane 7
  at ss_3p00V_125C and ff_3p60V_125C, and one within 1 ps of it at
  tt_3p30V_25C, among rises from 60 ps before to 800 ps after the CLK rise.
- In lanes 8 and 9 the dip of Y no longer grows once A rises 200 ps or more
  after CLK, so A rises in the middle of the evaluation. share_v is the
  largest distance of Y from 0 from that rise to the start of the CLK fall,
  and glitch_pct takes the larger of it and the glitch of lanes 1, 3, 4 and
  5. The CLK edges of that evaluation already reach glitch_pct through lanes
  1 and 5.
- delay_ps takes the worst of CLK to Y rise, CLK to Y fall with B high
  (lane 1) and with the stack node shared (lane 7), A to Y rise and B to Y
  rise, each printed in ps.
- droop_pct takes lanes 7 and 10 beside lanes 1, 3, 4 and 5. Their held
  values follow lane 1's windows, and their held 1 from 15 ns sees the
  precharge with the stack node left discharged.

``signoff sim`` shows the first 30 figures of a bench and then a count of
the rest. The dom_and2_hold1 deck therefore takes the worst droop and glitch
of its lanes as B-source nodes and prints 26 figures, with droop_v, glitch_v
and share_v in place of one figure a lane. tests/bench.test holds every deck
of the descriptors to print the figures of its rows within the first 30.

Standby bench
-------------

The standby bench holds CLK low and solves one DC operating point for every
input state, and for the held cells for both held values of Y, as separate
lanes of one deck. The power of every source of a lane counts, its supply,
its input sources at VDD and the sources that pin held nodes. leak_pw is the
worst lane, and the held cells also print held0_pw and held1_pw, the worst
lane of each held value.

.. list-table::
   :header-rows: 1

   * - cell
     - lanes
     - held 0
     - held 1
   * - hv_inv_x1, hv_inv_x4, hv_buf_x2
     - A low, A high
     -
     -
   * - hv_tiehilo
     - one, HI and LO open
     -
     -
   * - dom_or2_std
     - AB = 00, 01, 10, 11
     -
     -
   * - dom_or2_hold1
     - four input states, each held value
     - X and Y start at VDD and 0 by .nodeset. M5 holds Y and X follows the
       dynamic node through M6's leakage
     - sources pin X at 0 and Y at VDD, because X charges to VDD at DC
   * - dom_or2_hold2
     - four input states held 0 with the foot node started at 0, four with
       it at VDD, four held 1
     - sources pin X at VDD and Y at 0. With Y low M7B is off, so nothing
       fights the pin on X (change review C3)
     - a source pins Y at VDD. X and the foot node start at 0 and VDD by
       .nodeset, where M7B with M7 and MFK hold them
   * - dom_or4_hold1
     - ABCD = 0000 to 1111, each held value (32 lanes)
     - as dom_or2_hold1
     - as dom_or2_hold1
   * - dom_and2_hold1
     - AB = 00, 01, 10, 11, each held value (8 lanes)
     - as dom_or2_hold1
     - as dom_or2_hold1

hold2's held 0 has two operating points with the inputs low. From a foot
node started at 0 it settles near 0.1 V, as a false evaluation leaves it
(doc/held_cells.rst), and from VDD it stays at VDD, as an input that rose
while the clock was stopped leaves it. Each of
the 32 lanes of dom_or4_hold1 has its own supply, and one source drives all
the high inputs of a lane, so its input power is counted once. Its lanes'
powers are node voltages of B sources, and the deck prints only held0_pw,
held1_pw, leak_pw and the held values, because ``signoff sim`` prints the
first 30 figures of a bench and then a count of the rest, so the per-lane
figures of the first deck left leak_pw out of the line that ``make
leakage-slow-hot`` reads. The figures stayed the same to the printed digit
at every corner. The dom_and2_hold1 deck takes its lane powers the same way
and prints held0_pw, held1_pw, leak_pw and X and Y of its held 0 with both
inputs low and with both high.

The hv_tiehilo deck solves its one state with op instead of a .dc point,
which did not converge at tt, and also prints HI and LO. Its leak_pw is
ngspice's residue of about 1e-5 pW, of either sign (doc/tie_cell.rst).

Retention bench
---------------

The retention bench evaluates once with Y rising into one hv_inv_x1 input,
stops CLK low with its fall centred on 5 ns and runs 1 ms at 125 C with a
100 ns largest step. Every input drops at the cell's hold_falling after CLK
falls, taken at the CLK limit (0 for the hold1 cells, which have no
hold_falling).

.. list-table::
   :header-rows: 1

   * - lane
     - held value
     - clock
     - inputs
   * - 1
     - 1
     - 10 ps edges
     - every input high from 1 ns
   * - 2
     - 1
     - fall at the CLK limit
     - every input high from 1 ns
   * - 3
     - 1
     - both edges at the CLK limit
     - the input with the longest setup_falling rises at it, the others stand
       at their side level from 1 ns (finding N1)
   * - 4
     - 1
     - high for min_pulse_width_high, both edges at the CLK limit
     - A high from 1 ns, and B of dom_and2_hold1 as well (finding N1)
   * - 5 (hold2)
     - 0
     - 10 ps edges
     - low
   * - 6 (hold2)
     - 0
     - fall at the CLK limit
     - A rises 1.25 ns after CLK falls (change review C1)

A capacitor of each lane integrates 1 V per microsecond while Y stays on its
held side of VDD/2 after CLK falls. retention_us is the least of lanes 1 to
4 and retention0_us the least of lanes 5 and 6. A lane whose Y is still on
its held side at 1 ms reads 1000, the lower bound, and a lane that never
reaches the held state reads 0. Under mismatch each lane of a deck is a cell
with its own draw, so one sample of the deck holds four cells.

Stopped bench
-------------

The stopped bench judges the supply of hold2's held 0 after a false
evaluation, a state with no DC operating point until the foot node has
settled. One cell evaluates with A and B low, CLK high from 2.5 to 5 ns with
10 ps edges, and then CLK stays low for 100 ms with the inputs low. Y drives
one hv_inv_x1 input on a supply of its own, so the cell's supply feeds the
cell alone.

- Two capacitors integrate while Y stays under VDD/2 after the CLK fall,
  one the time in microseconds and one the supply's power. mean_pw is
  their ratio, the mean supply over the time that the held 0 lasts, up to
  the end of the run.
- The deck solves with gmin and abstol at 1e-18 and chgtol at 1e-20,
  because the foot node moves by femtoamperes at tt_3p30V_25C, and takes
  a largest step of 1 us.
- The cell draws 15 fJ in the first microsecond after the CLK fall at
  tt_3p30V_25C (the same deck with a 1 us span in ngspice, 2026-12-22),
  which adds 0.15 pW to the mean over the 100 ms span.
- It runs at each corner's own temperature, as the standby bench does. It
  also prints the supply and the foot node at the end of the run.

CLK timing of the benches
-------------------------

benches/held_timing.inc is generated by benches/held_timing.tcl from the
committed Liberty files (``make`` writes build/benches/held_timing.inc, and
signoff's rebuilt check compares the two). For each held cell it gives the
CLK ramp at the limit and the hold_falling, setup_falling and
min_pulse_width_high at the limit's slew point, taking the input with the
longest value. Which input that is goes to the decks as one flag for each
data pin of the cell's descriptor (dom_or4_hold1_setup_on_c, for example),
1 on the chosen pin and 0 on the others. Lane 3 of the retention bench
scales its rising input by these flags. At a tie the pin that comes first in
the descriptor is chosen, whatever the order of the Liberty file.

The other data pins of lane 3 must let the chosen pin decide Y, which for an
OR means low and for an AND high. The side level of each pin
(dom_and2_hold1_setup_side_a, for example) is the first input state, counting
up from all low, in which the descriptor's function follows the chosen pin.
It is written only for a cell with a side input high at some corner, so the
file of the OR cells is unchanged, and their decks tie the other inputs low. A deck has
only the supply to tell the corner by, so each parameter is chosen by vdd,
and any other supply gives -1, which makes the deck fail.

The retention rows run at 125 C at every corner, and the typical Liberty is
at 25 C, where the cell is faster. Its setup_falling of hold1 at 0.1 ns
(0.198 ns) lost Y in 0.09 us in the 125 C run. The typical corner therefore
takes the least of the ss_3p00V_125C and ff_3p60V_125C values, the strictest
test of a design that meets both (design review of the bench change, D4).

Results
-------

``signoff run signoff/hvlib.toml`` on 2026-12-20, on the extracted cells with
the sizes that the sizing loop chose (doc/loop.rst), gave these. Delay,
power and droop are at the corner's own temperature, retention at 125 C. The
worst value of each row is in bold where it misses.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - delay (ps)
     - power (uW)
     - droop (%)
     - leakage (pW)
     - retention (us)
   * - dom_or2_std
     - tt_3p30V_25C
     - 696
     - 144.1
     -
     - 1.05
     -
   * - dom_or2_std
     - ss_3p00V_125C
     - 1066
     - 114.8
     -
     - 121
     -
   * - dom_or2_std
     - ff_3p60V_125C
     - 695
     - 173.9
     -
     - 2002
     -
   * - dom_or2_hold1
     - tt_3p30V_25C
     - 635
     - 96.4
     - **11.4**
     - 2.14
     - 285
   * - dom_or2_hold1
     - ss_3p00V_125C
     - 1089
     - 78.0
     - **10.6**
     - 260
     - 1000
   * - dom_or2_hold1
     - ff_3p60V_125C
     - 594
     - 119.8
     - 8.6
     - 3309
     - 60.5, least of 20 samples 34.4
   * - dom_or2_hold2
     - tt_3p30V_25C
     - 726
     - 137.5
     - 9.08
     - 4.67
     - 1000, held 0 1000
   * - dom_or2_hold2
     - ss_3p00V_125C
     - 1192
     - 109.9
     - 7.81
     - 373
     - 1000, held 0 1000
   * - dom_or2_hold2
     - ff_3p60V_125C
     - 706
     - 175.4
     - 9.61
     - 4913
     - 1000, held 0 248
   * - hv_inv_x1
     - tt_3p30V_25C
     -
     -
     -
     - 0.88
     -
   * - hv_inv_x1
     - ss_3p00V_125C
     -
     -
     -
     - 118
     -
   * - hv_inv_x1
     - ff_3p60V_125C
     -
     -
     -
     - 1317
     -

The standby benches of hv_inv_x4 and hv_buf_x2 ran in ``signoff run
signoff/hvlib.toml`` on 2026-12-21, on the commit that added the two cells.
The worst state of hv_inv_x4 is A high, where its four PMOS fingers are
off. In hv_buf_x2 A low is the worse state at every corner.

.. list-table::
   :header-rows: 1

   * - cell
     - tt_3p30V_25C (pW)
     - ss_3p00V_125C (pW)
     - ff_3p60V_125C (pW)
   * - hv_inv_x4
     - 3.52
     - 470
     - 5262
   * - hv_buf_x2
     - 2.15
     - 261
     - 3388

glitch_pct, printed beside the rows and gating nothing, is 14.3, 13.0 and
16.9% for hold1 and 8.6, 10.4 and 7.7% for hold2 at tt, ss and ff, from the
lanes with one hv_inv_x1 input.

hold2's rows and glitch come from ``tclsh benches/report.tcl`` on its four
benches on 2026-12-22, on the sizes of the loop's fourth run for the cell
with the long foot keeper (doc/loop.rst). The stopped bench gave a mean
supply of 3.49, 371 and 3877 pW at tt, ss and ff.

The worst delay of each held cell is its CLK to Y fall, and that of
dom_or2_std its CLK to Y rise. hold1 draws 0.67 of std's power at tt (96.4
against 144.1 uW, budget 0.75), because its Y does not fall and rise again
in every precharge. hold2 draws 0.95. The kit's thin-oxide sg13g2_or2_1
leaks 114.9 pW at typ_1p20V_25C and 522.7 pW at slow_1p08V_125C
(cell_leakage_power, the mean over its states), against 1.0 to 4.7 pW and
121 to 373 pW for the worst state of our domino cells at tt_3p30V_25C and
ss_3p00V_125C. hold2's 4913 pW at ff_3p60V_125C is within 2% of its
5000 pW ceiling, in a held 0 with the foot node at VDD, where the footer
carries the full supply (change review C4).

The figures before the loop (``signoff run`` at 3c619ad) differ for
dom_or2_std (454, 674 and 446 ps, 152.6 to 185.1 uW, 2.12 to 3309 pW) and
dom_or2_hold2 (1020, 1699 and 999 ps, 6.6 to 15.1% droop, 2.79 to
4890 pW). doc/loop.rst gives both sets of sizes.

dom_or4_hold1's figures below are from ``signoff run signoff/hvlib.toml`` on
2026-12-21 at the loop's sizes (doc/loop.rst) with the 0.4 ns CLK limit.
Every row of the cell was met. Delay, power, droop and glitch are at the
corner's own temperature, leakage is the worst lane of each held value, and
retention is at 125 C.

.. list-table::
   :header-rows: 1

   * - corner
     - delay (ps)
     - power (uW)
     - droop (%)
     - glitch (%)
     - leakage, held 0 and held 1 (pW)
     - retention (us)
   * - tt_3p30V_25C
     - 698
     - 90.8
     - 7.67
     - 23.3
     - 1.25, 0.89
     - 242
   * - ss_3p00V_125C
     - 1175
     - 73.5
     - 6.80
     - 17.1
     - 145, 61.6
     - 1000
   * - ff_3p60V_125C
     - 657
     - 112.3
     - 6.97
     - 26.4
     - 2166, 1819
     - 45.1, least of 20 samples 29.1

The worst delay is the CLK to Y fall at every corner. The CLK to Y rise takes
574, 872 and 576 ps and the A to Y rise 547, 834 and 548 ps at tt, ss and
ff. The worst standby lane is a held 0 with all four inputs high. B has the
longest setup_falling at ss, so lane 3 of the retention bench raises B
there and A at tt and ff. At tt the four retention lanes gave 242.4 to
242.5 us.

The first run of these decks, on the cell as first drawn (2b7a356) with
hold1's 0.1 ns CLK limit and benches/held_timing.inc written from build/lib,
met every row as well (``taskset -c 2-3 signoff run signoff/hvlib.toml
--only spec``, 2026-12-21): 651, 1102 and 613 ps, 74.9 to 114.5 uW, droop 6.2
to 7.6%, 1.45 to 2410 pW, retention 48.6 us at ff with a least mismatch
sample of 30.2 us.

dom_and2_hold1's figures below are from ``signoff run signoff/hvlib.toml``
on 2026-12-21 at the loop's sizes (doc/loop.rst) with the 0.4 ns CLK limit,
and the figures by corner from ``signoff sim`` of each bench on the same
day. Every row of the cell was met.

.. list-table::
   :header-rows: 1

   * - corner
     - delay (ps)
     - power (uW)
     - droop (%)
     - glitch (%)
     - leakage, held 0 and held 1 (pW)
     - retention (us)
   * - tt_3p30V_25C
     - 679
     - 95.3
     - 9.18
     - 33.0
     - 1.24, 1.07
     - 201
   * - ss_3p00V_125C
     - 1172
     - 77.0
     - 9.08
     - 24.4
     - 144, 72.2
     - 1000
   * - ff_3p60V_125C
     - 673
     - 118.9
     - 8.46
     - 39.4
     - 2151, 2067
     - 39.6, least of 20 samples 25.4

The worst delay is the CLK to Y fall with the stack node shared at tt and
ss (679 and 1172 ps, against 665 and 1115 ps for the fall with B high) and
the CLK to Y rise at ff (673 ps). The A to Y rise takes 608, 933 and 637 ps
and the B to Y rise 627, 962 and 660 ps at tt, ss and ff.

Checks against a second calculation
-----------------------------------

tests/bench.test holds these. Each also has a garbled-input and a
missing-figure case that must fail.

.. list-table::
   :header-rows: 1

   * - figure
     - second calculation
     - tolerance
   * - leak_pw of hv_inv_x1 at tt, each input state
     - the off sg13_hv_nmos or sg13_hv_pmos alone at the cell's width, VGS = 0,
       VDS = VDD (tests/cases/second_off_devices.sp)
     - a factor of 1.5
   * - clk_uw of the dom_or2_hold1 paper bench at tt
     - the Liberty's CLK rise_capacitance times VDD squared times 200 MHz
     - 20%
   * - CLK to Y rise and fall of the dom_or2_hold1 paper bench at tt
     - the typical Liberty at its first slew point and 100 fF
     - 10%, and the rise against the fall table must fail
   * - delay_ps of cells whose Y never rises
     - the bench length
     - exact

The device alone takes pre_layout=0 as the extracted netlist does. With the
kit's schematic default the PMOS leaks 1.64 pW against 0.88 pW in the cell,
because the default lengthens the overlap that the model subtracts.

Reports
-------

``make leakage-slow-hot`` runs the standby benches at ss_3p00V_125C and
``make corners`` runs every bench at every corner and at the temperatures of
its rows. Each writes a table of cell, corner, row, figure, limit and margin
into build/reports/ (benches/report.tcl). The margin is in percent of the
limit and negative where the row is missed. They run no mismatch samples,
which only ``signoff run`` runs.
