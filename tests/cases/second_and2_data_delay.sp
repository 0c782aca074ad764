dom_and2_hold1 A to Y rise with B high and B to Y rise with A high, second simulation
.lib {MODELS} {PROCESS}
.include {NETLIST}
.include {OPTIONS}
.temp {TEMP}
.param vdd={VDD} ramp={0.1n/0.6} quick={0.05n/0.6} tin=5n

* CLOCK AND DATA
* CLK rises at 1 ns and evaluates a 0 with IN low. IN rises 4 ns later, because the delay
* from a data input grows with the time since the CLK rise and the characteriser's data lanes
* start 4 ns after it.
VDD VDD 0 {vdd}
VCLK CLK 0 PWL(0 0 {1n-quick/2} 0 {1n+quick/2} {vdd})
VIN IN 0 PWL(0 0 {tin-ramp/2} 0 {tin+ramp/2} {vdd})

* A RISING WITH B HIGH (X1), B RISING WITH A HIGH (X2)
X1 IN VDD CLK Y1 VDD 0 dom_and2_hold1
X2 VDD IN CLK Y2 VDD 0 dom_and2_hold1
C1 Y1 0 {LOAD}
C2 Y2 0 {LOAD}

.tran 1p {tin+4n} 0 5p
.meas tran a_rise_s TRIG v(IN) VAL={vdd/2} RISE=1 TARG v(Y1) VAL={vdd/2} RISE=1 TD={tin-1n}
.meas tran b_rise_s TRIG v(IN) VAL={vdd/2} RISE=1 TARG v(Y2) VAL={vdd/2} RISE=1 TD={tin-1n}
.meas tran a_rise_ps PARAM='a_rise_s*1e12'
.meas tran b_rise_ps PARAM='b_rise_s*1e12'
.end
