.SUBCKT hv_tap VDD VSS
.ENDS
