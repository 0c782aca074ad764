.SUBCKT hv_fill1 VDD VSS
.ENDS
