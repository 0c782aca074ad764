.SUBCKT dom_and2_hold1 A B CLK Y VDD VSS
M1 dyn CLK VDD VDD sg13_hv_pmos W=0.40u L=0.52u
MK dyn Y VDD VDD sg13_hv_pmos W=0.30u L=0.40u
MA dyn A stack VSS sg13_hv_nmos W=1.00u L=0.45u
MB stack B foot VSS sg13_hv_nmos W=1.00u L=0.45u
M3 foot CLK VSS VSS sg13_hv_nmos W=0.60u L=0.45u
M4 Y dyn VDD VDD sg13_hv_pmos W=2.00u L=0.40u
M5 Y X VSS VSS sg13_hv_nmos W=1.22u L=0.45u
M6 dyn CLK X VSS sg13_hv_nmos W=1.00u L=0.45u
.ENDS
