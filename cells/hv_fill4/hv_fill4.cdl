.SUBCKT hv_fill4 VDD VSS
.ENDS
