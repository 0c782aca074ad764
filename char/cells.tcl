# CELLS OF THE LIBRARY AS THE CHARACTERISER SEES THEM
# static: combinational, no clock. domino: Y = CLK & data, precharged while CLK is low.
# held: a latch with enable CLK whose Y holds while CLK is low.
# tap, fill: physical only, with area and supply pins and no arcs.
# tie: no inputs and no arcs, outputs at fixed levels, with area, supply pins and leakage.
set cells(hv_inv_x1) {kind static inputs {A} function "!A"}
set cells(hv_tiehilo) {kind tie outputs {HI 1 LO 0}}
set cells(hv_tap) {kind tap}
set cells(hv_fill1) {kind fill}
set cells(hv_fill4) {kind fill}
# The domino cells drive at most the 100 fF that the loop sizes them for, since their
# constraints, judged at max_capacitance, grow with the time Y takes to rise.
set cells(dom_or2_std) {kind domino data {A B} function "CLK & (A | B)" load_limit 0.1}
# dom_or2_hold1 keeps its held 1 over local mismatch only with CLK edges up to 0.1 ns
set cells(dom_or2_hold1) {kind held data {A B} function "A | B" clock_limit 0.1 load_limit 0.1}
set cells(dom_or2_hold2) {kind held data {A B} function "A | B" hold_falling 1 load_limit 0.1}
