.SUBCKT hv_buf_x2 A Y VDD VSS
MN1 inner A VSS VSS sg13_hv_nmos W=1.00u L=0.45u
MP1 inner A VDD VDD sg13_hv_pmos W=2.00u L=0.40u
MN2 Y inner VSS VSS sg13_hv_nmos W=2.00u L=0.45u
MP2 Y inner VDD VDD sg13_hv_pmos W=4.00u L=0.40u
.ENDS
