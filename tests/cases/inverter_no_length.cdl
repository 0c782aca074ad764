.SUBCKT hv_inv_x1 A Y VDD VSS
MN Y A VSS VSS sg13_hv_nmos W=1.00u
MP Y A VDD VDD sg13_hv_pmos W=2.00u L=0.40u
.ENDS
