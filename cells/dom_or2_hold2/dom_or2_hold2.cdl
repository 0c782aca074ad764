.SUBCKT dom_or2_hold2 A B CLK Y VDD VSS
M1 dyn CLK VDD VDD sg13_hv_pmos W=0.60u L=0.40u
MK dyn Y VDD VDD sg13_hv_pmos W=0.50u L=0.40u
MA dyn A foot VSS sg13_hv_nmos W=1.00u L=0.45u
MB dyn B foot VSS sg13_hv_nmos W=1.00u L=0.45u
M3 foot CLK VSS VSS sg13_hv_nmos W=1.20u L=0.45u
M4 Y dyn VDD VDD sg13_hv_pmos W=4.00u L=0.40u
M5 Y X VSS VSS sg13_hv_nmos W=1.60u L=0.45u
M6 dyn G X VSS sg13_hv_nmos W=0.70u L=0.45u
M7B X Y n7 VSS sg13_hv_nmos W=0.30u L=0.45u
M7 n7 foot VSS VSS sg13_hv_nmos W=0.30u L=0.45u
MFN G foot VSS VSS sg13_hv_nmos W=1.00u L=0.56u
MFP G foot VDD VDD sg13_hv_pmos W=0.80u L=0.40u
MFK foot G VDD VDD sg13_hv_pmos W=0.30u L=2.00u
.ENDS
