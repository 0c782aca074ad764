held cells holding a 1 with the clock stopped low, schematic probe
.param edge=10p drop=1
VCLK CLK 0 PWL(0 0 2.5n 0 2.51n {vdd} 5n {vdd} {5n+edge} 0)
VA A 0 PWL(0 0 1n 0 1.01n {vdd} 7n {vdd} 7.01n {vdd*(1-drop)})
VB B 0 0
X1 A B CLK Y1 VDD VSS dom_or2_hold1
X2 A B CLK Y2 VDD VSS dom_or2_hold2
XL1 Y1 L1 VDD VSS hv_inv_x1
XL2 Y2 L2 VDD VSS hv_inv_x1
VDD VDD 0 {vdd}
VSS VSS 0 0
.tran 10p 200u 0 100n

* X AFTER THE CLOCK EDGE, AND THE TIME Y CROSSES VDD/2
.meas tran hold1_x_v FIND v(X1.X) AT=20n
.meas tran hold2_x_v FIND v(X2.X) AT=20n
.meas tran hold1_y_end_v FIND v(Y1) AT=200u
.meas tran hold2_y_end_v FIND v(Y2) AT=200u
.meas tran hold2_foot_end_v FIND v(X2.foot) AT=200u
.meas tran hold1_lost_s WHEN v(Y1)={vdd/2} FALL=1 TD=10n
.meas tran hold2_lost_s WHEN v(Y2)={vdd/2} FALL=1 TD=10n
.end
