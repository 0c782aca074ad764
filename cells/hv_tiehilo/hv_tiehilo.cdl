.SUBCKT hv_tiehilo HI LO VDD VSS
MP HI LO VDD VDD sg13_hv_pmos W=1.00u L=0.40u
MN LO HI VSS VSS sg13_hv_nmos W=1.00u L=0.45u
MD LO LO VSS VSS sg13_hv_nmos W=0.30u L=0.45u
.ENDS
