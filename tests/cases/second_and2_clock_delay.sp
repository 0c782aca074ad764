dom_and2_hold1 CLK to Y rise and fall with each false input state before the fall, second simulation
.lib {MODELS} {PROCESS}
.include {NETLIST}
.include {OPTIONS}
.temp {TEMP}
.param vdd={VDD} ramp={0.1n/0.6} quick={0.05n/0.6}

* CLOCK AND DATA
* The first evaluation from 1 ns stores a 0. IN rises in precharge, so the CLK rise at 7 ns
* raises Y, and falls in the next precharge, so the CLK rise at 13 ns drops the held 1 with
* A high and B low (X1), A low and B high (X2) or both low (X3).
* The CLK to Y fall slows as the precharge before it shortens, so that precharge lasts 2 ns,
* as in the characteriser's clock lanes.
VDD VDD 0 {vdd}
VCLK CLK 0 PWL(0 0 {1n-ramp/2} 0 {1n+ramp/2} {vdd} {3.5n-ramp/2} {vdd} {3.5n+ramp/2} 0
+ {7n-ramp/2} 0 {7n+ramp/2} {vdd} {11n-quick/2} {vdd} {11n+quick/2} 0
+ {13n-ramp/2} 0 {13n+ramp/2} {vdd})
VIN IN 0 PWL(0 0 {5n-quick/2} 0 {5n+quick/2} {vdd} {12n-quick/2} {vdd} {12n+quick/2} 0)

* LANES
X1 VDD IN CLK Y1 VDD 0 dom_and2_hold1
X2 IN VDD CLK Y2 VDD 0 dom_and2_hold1
X3 IN IN CLK Y3 VDD 0 dom_and2_hold1
C1 Y1 0 {LOAD}
C2 Y2 0 {LOAD}
C3 Y3 0 {LOAD}

.tran 1p 16n 0 5p
.meas tran rise1_s TRIG v(CLK) VAL={vdd/2} RISE=2 TARG v(Y1) VAL={vdd/2} RISE=1 TD=6n
.meas tran rise2_s TRIG v(CLK) VAL={vdd/2} RISE=2 TARG v(Y2) VAL={vdd/2} RISE=1 TD=6n
.meas tran rise3_s TRIG v(CLK) VAL={vdd/2} RISE=2 TARG v(Y3) VAL={vdd/2} RISE=1 TD=6n
.meas tran fall1_s TRIG v(CLK) VAL={vdd/2} RISE=3 TARG v(Y1) VAL={vdd/2} FALL=1 TD=12n
.meas tran fall2_s TRIG v(CLK) VAL={vdd/2} RISE=3 TARG v(Y2) VAL={vdd/2} FALL=1 TD=12n
.meas tran fall3_s TRIG v(CLK) VAL={vdd/2} RISE=3 TARG v(Y3) VAL={vdd/2} FALL=1 TD=12n
.meas tran rise_ps PARAM='max(max(rise1_s, rise2_s), rise3_s)*1e12'
.meas tran fall_a_high_ps PARAM='fall1_s*1e12'
.meas tran fall_b_high_ps PARAM='fall2_s*1e12'
.meas tran fall_both_low_ps PARAM='fall3_s*1e12'
.end
