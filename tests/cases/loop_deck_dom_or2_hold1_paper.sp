dom_or2_hold1 loop paper deck at tt_3p30V_25C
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
x1 a_power 0 clk_power y1 vdd_power 0 dom_or2_hold1
c1 y1 0 100e-15
x2 a_late 0 clk_fast y2 vdd 0 dom_or2_hold1
c2 y2 0 100e-15
vclk_slow clk_slow 0 PWL(0.000000e+00 0 2.495000e-09 0 2.505000e-09 3.3 4.800000e-09 3.3 5.200000e-09 0 7.495000e-09 0 7.505000e-09 3.3 9.800000e-09 3.3 1.020000e-08 0 1.249500e-08 0 1.250500e-08 3.3 1.480000e-08 3.3 1.520000e-08 0 1.749500e-08 0 1.750500e-08 3.3 1.980000e-08 3.3 2.020000e-08 0 2.249500e-08 0 2.250500e-08 3.3 2.480000e-08 3.3 2.520000e-08 0 2.749500e-08 0 2.750500e-08 3.3 2.980000e-08 3.3 3.020000e-08 0)
x3 a_sequence 0 clk_slow y3 vdd 0 dom_or2_hold1
c3 y3 0 100e-15
x4 a_sequence 0 clk_slow y4 vdd 0 dom_or2_hold1
xload4 y4 load4 vdd 0 hv_inv_x1
x5 a_sequence 0 clk_fast y5 vdd 0 dom_or2_hold1
xload5 y5 load5 vdd 0 hv_inv_x1
* ARC WINDOWS
b_rise event_rise 0 V = time < 7.5e-9 ? 0 : (time < 10e-9 ? v(y1) : (time < 2.799000e-08 ? 0 : 3.3))
b_fall event_fall 0 V = time < 17.5e-9 ? 3.3 : (time < 20e-9 ? v(y1) : (time < 2.799000e-08 ? 3.3 : 0))
b_late event_late 0 V = time < 7.7e-9 ? 0 : (time < 10e-9 ? v(y2) : (time < 2.799000e-08 ? 0 : 3.3))
.tran 5.000e-12 2.800e-08
* DELAYS
.meas tran clk_rise_s TRIG v(clk_power) VAL=1.65 RISE=2 TARG v(event_rise) VAL=1.65 RISE=1
.meas tran clk_fall_s TRIG v(clk_power) VAL=1.65 RISE=4 TARG v(event_fall) VAL=1.65 FALL=1
.meas tran a_rise_s TRIG v(a_late) VAL=1.65 RISE=1 TARG v(event_late) VAL=1.65 RISE=1
* POWER
.meas tran supply_a AVG i(vdd_power) FROM=6e-9 TO=26e-9
.meas tran clk_q1 INTEG i(vclk_power) FROM=7.495e-9 TO=9.995000e-09
.meas tran clk_q2 INTEG i(vclk_power) FROM=12.495e-9 TO=1.499500e-08
.meas tran clk_q3 INTEG i(vclk_power) FROM=17.495e-9 TO=1.999500e-08
.meas tran clk_q4 INTEG i(vclk_power) FROM=22.495e-9 TO=2.499500e-08
.meas tran a_q INTEG i(va_power) FROM=6.245e-9 TO=16.245e-9
* HELD OUTPUT
b_high held_high 0 V = (time > 10e-9 && time < 12.5e-9) || (time > 15e-9 && time < 17.5e-9) ? 1 : 0
b_low held_low 0 V = (time > 5e-9 && time < 7.5e-9) || (time > 20e-9 && time < 22.5e-9) || (time > 25e-9 && time < 27.5e-9) ? 1 : 0
b_droop1 droop1 0 V = v(held_high)*abs(3.3 - v(y1)) + v(held_low)*abs(v(y1))
.meas tran droop1_v MAX v(droop1) FROM=5e-9 TO=27.5e-9
b_droop3 droop3 0 V = v(held_high)*abs(3.3 - v(y3)) + v(held_low)*abs(v(y3))
.meas tran droop3_v MAX v(droop3) FROM=5e-9 TO=27.5e-9
b_droop4 droop4 0 V = v(held_high)*abs(3.3 - v(y4)) + v(held_low)*abs(v(y4))
.meas tran droop4_v MAX v(droop4) FROM=5e-9 TO=27.5e-9
b_droop5 droop5 0 V = v(held_high)*abs(3.3 - v(y5)) + v(held_low)*abs(v(y5))
.meas tran droop5_v MAX v(droop5) FROM=5e-9 TO=27.5e-9
.meas tran dyn_low MIN v(x1.dyn) FROM=17.5e-9 TO=19.5e-9
.meas tran precharge_s TRIG v(clk_power) VAL=1.65 TD=9e-9 FALL=1 TARG v(x1.dyn) VAL=2.97 TD=9e-9 RISE=1
.end
