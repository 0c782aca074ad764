* Cells whose Y never leaves 0, for the missing-event cases of the paper benches
.subckt dom_or2_hold1 A B CLK Y VDD VSS
R1 Y VSS 1k
.ends
.subckt dom_and2_hold1 A B CLK Y VDD VSS
R1 Y VSS 1k
.ends
.subckt hv_inv_x1 A Y VDD VSS
R1 Y VSS 1k
C1 A VSS 2f
.ends
