dom_and2_hold1 paper bench, 200 MHz clock, 50 MHz data, 100 fF on Y
.include $ROOT/benches/options.inc
.include $ROOT/benches/held_timing.inc

* CLOCK AND DATA
* CLK rises at 2.5 ns and every 5 ns, and its 50% points are 2.5 ns apart at
* either fall time. The slow fall is the slowest CLK slew point of the Liberty.
* A rises and falls in the middle of precharge, 1.25 ns from each CLK edge,
* and B stays high.
.param period=5n edge=10p slow=dom_and2_hold1_slow_ramp tstop=28n
.param rise_start={2.5n - edge/2}
.param fast_width={period/2 - edge} slow_width={period/2 - edge/2 - slow/2}

VCLK1 CLK1 0 PULSE(0 {vdd} {rise_start} {edge} {edge} {fast_width} {period})
VCLKF CLKF 0 PULSE(0 {vdd} {rise_start} {edge} {edge} {fast_width} {period})
VCLKS CLKS 0 PULSE(0 {vdd} {rise_start} {edge} {slow} {slow_width} {period})
VA1 A1 0 PULSE(0 {vdd} {6.25n - edge/2} {edge} {edge} {10n - edge} 20n)
VAD AD 0 PULSE(0 {vdd} {6.25n - edge/2} {edge} {edge} {10n - edge} 20n)
VA2 A2 0 PWL(0 0 {7.7n - edge/2} 0 {7.7n + edge/2} {vdd} {11.25n - edge/2} {vdd} {11.25n + edge/2} 0)
VB6 B6 0 PWL(0 0 {7.7n - edge/2} 0 {7.7n + edge/2} {vdd} {11.25n - edge/2} {vdd} {11.25n + edge/2} 0)
VHIGH HIGH 0 {vdd}

* STACK NODE
* The stack node between MA and MB shares charge with the dynamic node when A
* rises with B low. It stays discharged only while A is low, so lanes 7 and 10
* drop both inputs 50 ps past the hold_falling time after CLK falls. Inputs
* that fall at the same instant as CLK couple the dynamic node far below VSS
* through three 10 ps edges, which no input of a block does. A then rises 20 ps
* before CLK rises. Among rises from 60 ps before to 800 ps after the CLK rise
* this gave the slowest CLK to Y fall at ss and ff and one within 1 ps of it at
* tt. Lanes 8 and 9 raise A in the middle of the evaluation, where the dip of Y
* no longer grows with the delay.
.param hold=dom_and2_hold1_hold_falling early=20p apart=50p
VA7 A7 0 PWL(0 0 {6.25n - edge/2} 0 {6.25n + edge/2} {vdd} {15n + hold + apart - edge/2} {vdd} {15n + hold + apart + edge/2} 0
+ {17.5n - early - edge/2} 0 {17.5n - early + edge/2} {vdd})
VB7 B7 0 PWL(0 0 {6.25n - edge/2} 0 {6.25n + edge/2} {vdd} {15n + hold + apart - edge/2} {vdd} {15n + hold + apart + edge/2} 0)
VA8 A8 0 PWL(0 0 {23.75n - edge/2} 0 {23.75n + edge/2} {vdd})
VB8 B8 0 PWL(0 {vdd} {20n + hold - edge/2} {vdd} {20n + hold + edge/2} 0)

* LANES
* 1 the sequence at 100 fF, with power
* 2 A rising 200 ps after CLK rises
* 3 and 4 the sequence at 100 fF and at one inverter input, slow CLK fall
* 5 the sequence at one inverter input
* 6 B rising 200 ps after CLK rises with A high
* 7 and 10 a held 1 falling at the evaluation from 17.5 ns with the stack node
* shared, at 100 fF and at one inverter input
* 8 and 9 a held 0 with the stack node shared from 23.75 ns, at 100 fF and at
* one inverter input
X1 A1 HIGH CLK1 Y1 VDD1 VSS dom_and2_hold1
X2 A2 HIGH CLKF Y2 VDD VSS dom_and2_hold1
X3 AD HIGH CLKS Y3 VDD VSS dom_and2_hold1
X4 AD HIGH CLKS Y4 VDD VSS dom_and2_hold1
X5 AD HIGH CLKF Y5 VDD VSS dom_and2_hold1
X6 HIGH B6 CLKF Y6 VDD VSS dom_and2_hold1
X7 A7 B7 CLKF Y7 VDD VSS dom_and2_hold1
X8 A8 B8 CLKF Y8 VDD VSS dom_and2_hold1
X9 A8 B8 CLKF Y9 VDD VSS dom_and2_hold1
X10 A7 B7 CLKF Y10 VDD VSS dom_and2_hold1
C1 Y1 0 100f
C2 Y2 0 100f
C3 Y3 0 100f
XL4 Y4 L4 VDD VSS hv_inv_x1
XL5 Y5 L5 VDD VSS hv_inv_x1
C6 Y6 0 100f
C7 Y7 0 100f
C8 Y8 0 100f
XL9 Y9 L9 VDD VSS hv_inv_x1
XL10 Y10 L10 VDD VSS hv_inv_x1
VDD1 VDD1 0 {vdd}
VDD VDD 0 {vdd}
VSS VSS 0 0

* ARC WINDOWS
* Outside its window each event net holds the rail that the arc starts from
* and crosses only at the end of the bench, so a missing event reads the
* bench length.
Bclk_rise clk_rise 0 V = time < 7.5n ? 0 : (time < 10n ? v(Y1) : (time < tstop - 10p ? 0 : vdd))
Bclk_fall clk_fall 0 V = time < 17.5n ? vdd : (time < 20n ? v(Y1) : (time < tstop - 10p ? vdd : 0))
Bshare_fall share_fall 0 V = time < 17.5n ? vdd : (time < 20n ? v(Y7) : (time < tstop - 10p ? vdd : 0))
Ba_rise a_rise 0 V = time < 7.7n ? 0 : (time < 10n ? v(Y2) : (time < tstop - 10p ? 0 : vdd))
Bb_rise b_rise 0 V = time < 7.7n ? 0 : (time < 10n ? v(Y6) : (time < tstop - 10p ? 0 : vdd))

* HELD WINDOWS
* Y is held high through the precharge phases from 10 and 15 ns and held low
* through those from 5, 20 and 25 ns. It keeps its value through the
* evaluations from 12.5 and 22.5 ns, where M6 shares X with the dynamic node.
* Lanes 7 and 10 hold the same values as lane 1 in these windows.
Bheld_high held_high 0 V = (time > 10n && time < 12.5n) || (time > 15n && time < 17.5n) ? 1 : 0
Bheld_low held_low 0 V = (time > 5n && time < 7.5n) || (time > 20n && time < 22.5n) || (time > 25n && time < 27.5n) ? 1 : 0
Bdroop1 droop1 0 V = v(held_high)*abs(vdd - v(Y1)) + v(held_low)*abs(v(Y1))
Bdroop3 droop3 0 V = v(held_high)*abs(vdd - v(Y3)) + v(held_low)*abs(v(Y3))
Bdroop4 droop4 0 V = v(held_high)*abs(vdd - v(Y4)) + v(held_low)*abs(v(Y4))
Bdroop5 droop5 0 V = v(held_high)*abs(vdd - v(Y5)) + v(held_low)*abs(v(Y5))
Bdroop7 droop7 0 V = v(held_high)*abs(vdd - v(Y7)) + v(held_low)*abs(v(Y7))
Bdroop10 droop10 0 V = v(held_high)*abs(vdd - v(Y10)) + v(held_low)*abs(v(Y10))
Bdroop droop 0 V = max(max(max(v(droop1), v(droop3)), max(v(droop4), v(droop5))), max(v(droop7), v(droop10)))
Bkeep_high keep_high 0 V = time > 12.5n && time < 15n ? 1 : 0
Bkeep_low keep_low 0 V = time > 22.5n && time < 25n ? 1 : 0
Bglitch1 glitch1 0 V = v(keep_high)*abs(vdd - v(Y1)) + v(keep_low)*abs(v(Y1))
Bglitch3 glitch3 0 V = v(keep_high)*abs(vdd - v(Y3)) + v(keep_low)*abs(v(Y3))
Bglitch4 glitch4 0 V = v(keep_high)*abs(vdd - v(Y4)) + v(keep_low)*abs(v(Y4))
Bglitch5 glitch5 0 V = v(keep_high)*abs(vdd - v(Y5)) + v(keep_low)*abs(v(Y5))
Bglitch glitch 0 V = max(max(v(glitch1), v(glitch3)), max(v(glitch4), v(glitch5)))
Bshare share 0 V = v(keep_low)*max(abs(v(Y8)), abs(v(Y9)))

.tran 5p {tstop}

* DELAY
.meas tran clk_rise_s TRIG v(CLK1) VAL={vdd/2} RISE=2 TARG v(clk_rise) VAL={vdd/2} RISE=1
.meas tran clk_fall_s TRIG v(CLK1) VAL={vdd/2} RISE=4 TARG v(clk_fall) VAL={vdd/2} FALL=1
.meas tran share_fall_s TRIG v(CLKF) VAL={vdd/2} RISE=4 TARG v(share_fall) VAL={vdd/2} FALL=1
.meas tran a_rise_s TRIG v(A2) VAL={vdd/2} RISE=1 TARG v(a_rise) VAL={vdd/2} RISE=1
.meas tran b_rise_s TRIG v(B6) VAL={vdd/2} RISE=1 TARG v(b_rise) VAL={vdd/2} RISE=1
.meas tran clk_rise_ps PARAM='clk_rise_s < 2.5n ? clk_rise_s*1e12 : tstop*1e12'
.meas tran clk_fall_ps PARAM='clk_fall_s < 2.5n ? clk_fall_s*1e12 : tstop*1e12'
.meas tran share_fall_ps PARAM='share_fall_s < 2.5n ? share_fall_s*1e12 : tstop*1e12'
.meas tran a_rise_ps PARAM='a_rise_s < 2.3n ? a_rise_s*1e12 : tstop*1e12'
.meas tran b_rise_ps PARAM='b_rise_s < 2.3n ? b_rise_s*1e12 : tstop*1e12'
.meas tran delay_ps PARAM='max(max(max(clk_rise_ps, clk_fall_ps), share_fall_ps), max(a_rise_ps, b_rise_ps))'

* POWER
* Four clock cycles from 6 ns hold one rise and one fall of A. The charge of
* a rising pin edge runs from its start to the start of the next fall.
.meas tran supply_a AVG i(VDD1) FROM=6n TO=26n
.meas tran clk_q1 INTEG i(VCLK1) FROM={rise_start + 5n} TO={rise_start + 7.5n}
.meas tran clk_q2 INTEG i(VCLK1) FROM={rise_start + 10n} TO={rise_start + 12.5n}
.meas tran clk_q3 INTEG i(VCLK1) FROM={rise_start + 15n} TO={rise_start + 17.5n}
.meas tran clk_q4 INTEG i(VCLK1) FROM={rise_start + 20n} TO={rise_start + 22.5n}
.meas tran a_q INTEG i(VA1) FROM={6.25n - edge/2} TO={16.25n - edge/2}
.meas tran supply_uw PARAM='-vdd*supply_a*1e6'
.meas tran clk_uw PARAM='-vdd*(clk_q1 + clk_q2 + clk_q3 + clk_q4)/20n*1e6'
.meas tran data_uw PARAM='-vdd*a_q/20n*1e6'
.meas tran power_uw PARAM='supply_uw + clk_uw + data_uw'

* DROOP
.meas tran droop_v MAX v(droop) FROM=5n TO=27.5n
.meas tran droop_pct PARAM='droop_v/vdd*100'

* GLITCH THROUGH AN EVALUATION THAT KEEPS Y
* share_v runs from the A rise of lanes 8 and 9 to the start of the CLK fall,
* so it holds the dip from the stack node alone. The CLK edges of that
* evaluation reach glitch_v through lanes 1 and 5.
.meas tran glitch_v MAX v(glitch) FROM=12.5n TO=25n
.meas tran share_v MAX v(share) FROM=23.75n TO={25n - edge/2}
.meas tran glitch_pct PARAM='max(glitch_v, share_v)/vdd*100'
.end
