dom_or4_hold1 CLK to Y rise and fall with each input alone, second simulation
.lib {MODELS} {PROCESS}
.include {NETLIST}
.include {OPTIONS}
.temp {TEMP}
.param vdd={VDD} ramp={0.1n/0.6} quick={0.05n/0.6}

* CLOCK AND DATA
* The first evaluation from 1 ns stores a 0. The input rises in precharge, so the CLK rise at
* 7 ns raises Y, and falls in the next precharge, so the CLK rise at 13 ns drops the held 1.
VDD VDD 0 {vdd}
VCLK CLK 0 PWL(0 0 {1n-ramp/2} 0 {1n+ramp/2} {vdd} {3.5n-ramp/2} {vdd} {3.5n+ramp/2} 0
+ {7n-ramp/2} 0 {7n+ramp/2} {vdd} {9.5n-ramp/2} {vdd} {9.5n+ramp/2} 0
+ {13n-ramp/2} 0 {13n+ramp/2} {vdd})
VIN IN 0 PWL(0 0 {5n-quick/2} 0 {5n+quick/2} {vdd} {11n-quick/2} {vdd} {11n+quick/2} 0)

* LANES
X1 IN 0 0 0 CLK Y1 VDD 0 dom_or4_hold1
X2 0 IN 0 0 CLK Y2 VDD 0 dom_or4_hold1
X3 0 0 IN 0 CLK Y3 VDD 0 dom_or4_hold1
X4 0 0 0 IN CLK Y4 VDD 0 dom_or4_hold1
C1 Y1 0 {LOAD}
C2 Y2 0 {LOAD}
C3 Y3 0 {LOAD}
C4 Y4 0 {LOAD}

.tran 1p 16n 0 5p
.meas tran rise1_s TRIG v(CLK) VAL={vdd/2} RISE=2 TARG v(Y1) VAL={vdd/2} RISE=1 TD=6n
.meas tran rise2_s TRIG v(CLK) VAL={vdd/2} RISE=2 TARG v(Y2) VAL={vdd/2} RISE=1 TD=6n
.meas tran rise3_s TRIG v(CLK) VAL={vdd/2} RISE=2 TARG v(Y3) VAL={vdd/2} RISE=1 TD=6n
.meas tran rise4_s TRIG v(CLK) VAL={vdd/2} RISE=2 TARG v(Y4) VAL={vdd/2} RISE=1 TD=6n
.meas tran fall1_s TRIG v(CLK) VAL={vdd/2} RISE=3 TARG v(Y1) VAL={vdd/2} FALL=1 TD=12n
.meas tran fall2_s TRIG v(CLK) VAL={vdd/2} RISE=3 TARG v(Y2) VAL={vdd/2} FALL=1 TD=12n
.meas tran fall3_s TRIG v(CLK) VAL={vdd/2} RISE=3 TARG v(Y3) VAL={vdd/2} FALL=1 TD=12n
.meas tran fall4_s TRIG v(CLK) VAL={vdd/2} RISE=3 TARG v(Y4) VAL={vdd/2} FALL=1 TD=12n
.meas tran rise_ps PARAM='max(max(rise1_s, rise2_s), max(rise3_s, rise4_s))*1e12'
.meas tran fall_ps PARAM='max(max(fall1_s, fall2_s), max(fall3_s, fall4_s))*1e12'
.end
