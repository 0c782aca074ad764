held cells through two precharge phases, schematic probe
VCLK CLK 0 PULSE(0 {vdd} 2.5n 10p 10p 2.49n 5n)
VA A 0 PWL(0 0 5.6n 0 5.61n {vdd} 21.5n {vdd} 21.51n 0)
VB B 0 0
X1 A B CLK Y1 VDD VSS dom_or2_hold1
X2 A B CLK Y2 VDD VSS dom_or2_hold2
X3 A B CLK Y3 VDD VSS dom_or2_std
C1 Y1 0 100f
C2 Y2 0 100f
C3 Y3 0 100f
VDD VDD 0 {vdd}
VSS VSS 0 0
.tran 5p 30n

* FIRST EVALUATION OF A = 1, RISE AT 7.5 NS
.meas tran hold1_rise_s TRIG v(CLK) VAL={vdd/2} RISE=2 TARG v(Y1) VAL={vdd/2} RISE=1 TD=7n
.meas tran hold1_rise_ps PARAM='hold1_rise_s*1e12'
.meas tran hold2_rise_s TRIG v(CLK) VAL={vdd/2} RISE=2 TARG v(Y2) VAL={vdd/2} RISE=1 TD=7n
.meas tran hold2_rise_ps PARAM='hold2_rise_s*1e12'
.meas tran std_rise_s TRIG v(CLK) VAL={vdd/2} RISE=2 TARG v(Y3) VAL={vdd/2} RISE=1 TD=7n
.meas tran std_rise_ps PARAM='std_rise_s*1e12'
* TWO PRECHARGE PHASES WITH A HIGH
.meas tran hold1_min_first MIN v(Y1) FROM=10n TO=12.5n
.meas tran hold1_min_second MIN v(Y1) FROM=15n TO=17.5n
.meas tran hold2_min_first MIN v(Y2) FROM=10n TO=12.5n
.meas tran hold2_min_second MIN v(Y2) FROM=15n TO=17.5n
.meas tran std_end_first FIND v(Y3) AT=12.4n
.meas tran std_end_second FIND v(Y3) AT=17.4n
* EVALUATION OF A = 0 AFTER A FELL IN PRECHARGE, AT 22.5 NS
.meas tran hold1_fall_s TRIG v(CLK) VAL={vdd/2} RISE=5 TARG v(Y1) VAL={vdd/2} FALL=1 TD=22n
.meas tran hold1_fall_ps PARAM='hold1_fall_s*1e12'
.meas tran hold2_fall_s TRIG v(CLK) VAL={vdd/2} RISE=5 TARG v(Y2) VAL={vdd/2} FALL=1 TD=22n
.meas tran hold2_fall_ps PARAM='hold2_fall_s*1e12'

.end
