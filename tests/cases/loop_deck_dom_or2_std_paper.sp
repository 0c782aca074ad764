dom_or2_std loop paper deck at tt_3p30V_25C
.lib @MODELS@ mos_tt
.include net.spice
.include @ROOT@/build/extracted/hv_inv_x1.spice
.include @ROOT@/benches/options.inc
.temp 25
* SOURCES
vclk_fast clk_fast 0 PWL(0.000000e+00 0 2.495000e-09 0 2.505000e-09 3.3 4.995000e-09 3.3 5.005000e-09 0 7.495000e-09 0 7.505000e-09 3.3 9.995000e-09 3.3 1.000500e-08 0 1.249500e-08 0 1.250500e-08 3.3 1.499500e-08 3.3 1.500500e-08 0 1.749500e-08 0 1.750500e-08 3.3 1.999500e-08 3.3 2.000500e-08 0 2.249500e-08 0 2.250500e-08 3.3 2.499500e-08 3.3 2.500500e-08 0 2.749500e-08 0 2.750500e-08 3.3 2.999500e-08 3.3 3.000500e-08 0)
vclk_power clk_power 0 PWL(0.000000e+00 0 2.495000e-09 0 2.505000e-09 3.3 4.995000e-09 3.3 5.005000e-09 0 7.495000e-09 0 7.505000e-09 3.3 9.995000e-09 3.3 1.000500e-08 0 1.249500e-08 0 1.250500e-08 3.3 1.499500e-08 3.3 1.500500e-08 0 1.749500e-08 0 1.750500e-08 3.3 1.999500e-08 3.3 2.000500e-08 0 2.249500e-08 0 2.250500e-08 3.3 2.499500e-08 3.3 2.500500e-08 0 2.749500e-08 0 2.750500e-08 3.3 2.999500e-08 3.3 3.000500e-08 0)
va_power a_power 0 PWL(0.000000e+00 0 6.245000e-09 0 6.255000e-09 3.3 1.624500e-08 3.3 1.625500e-08 0 2.624500e-08 0 2.625500e-08 3.3)
va_sequence a_sequence 0 PWL(0.000000e+00 0 6.245000e-09 0 6.255000e-09 3.3 1.624500e-08 3.3 1.625500e-08 0 2.624500e-08 0 2.625500e-08 3.3)
va_late a_late 0 PWL(0.000000e+00 0 7.695000e-09 0 7.705000e-09 3.3 1.124500e-08 3.3 1.125500e-08 0)
vdd_power vdd_power 0 3.3
vdd vdd 0 3.3
* LANES
x1 a_power 0 clk_power y1 vdd_power 0 dom_or2_std
c1 y1 0 100e-15
x2 a_late 0 clk_fast y2 vdd 0 dom_or2_std
c2 y2 0 100e-15
* ARC WINDOWS
b_rise event_rise 0 V = time < 7.5e-9 ? 0 : (time < 10e-9 ? v(y1) : (time < 2.799000e-08 ? 0 : 3.3))
b_fall event_fall 0 V = time < 10e-9 ? 3.3 : (time < 12.5e-9 ? v(y1) : (time < 2.799000e-08 ? 3.3 : 0))
b_late event_late 0 V = time < 7.7e-9 ? 0 : (time < 10e-9 ? v(y2) : (time < 2.799000e-08 ? 0 : 3.3))
.tran 5.000e-12 2.800e-08
* DELAYS
.meas tran clk_rise_s TRIG v(clk_power) VAL=1.65 RISE=2 TARG v(event_rise) VAL=1.65 RISE=1
.meas tran clk_fall_s TRIG v(clk_power) VAL=1.65 FALL=2 TARG v(event_fall) VAL=1.65 FALL=1
.meas tran a_rise_s TRIG v(a_late) VAL=1.65 RISE=1 TARG v(event_late) VAL=1.65 RISE=1
* POWER
.meas tran supply_a AVG i(vdd_power) FROM=6e-9 TO=26e-9
.meas tran clk_q1 INTEG i(vclk_power) FROM=7.495e-9 TO=9.995000e-09
.meas tran clk_q2 INTEG i(vclk_power) FROM=12.495e-9 TO=1.499500e-08
.meas tran clk_q3 INTEG i(vclk_power) FROM=17.495e-9 TO=1.999500e-08
.meas tran clk_q4 INTEG i(vclk_power) FROM=22.495e-9 TO=2.499500e-08
.meas tran a_q INTEG i(va_power) FROM=6.245e-9 TO=16.245e-9
.meas tran dyn_low MIN v(x1.dyn) FROM=17.5e-9 TO=19.5e-9
.meas tran precharge_s TRIG v(clk_power) VAL=1.65 TD=9e-9 FALL=1 TARG v(x1.dyn) VAL=2.97 TD=9e-9 RISE=1
.end
