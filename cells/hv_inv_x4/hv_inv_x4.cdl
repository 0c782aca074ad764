.SUBCKT hv_inv_x4 A Y VDD VSS
MN Y A VSS VSS sg13_hv_nmos W=4.00u L=0.45u
MP Y A VDD VDD sg13_hv_pmos W=8.00u L=0.40u
.ENDS
