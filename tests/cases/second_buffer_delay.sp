hv_buf_x2 A to Y delays with a 100 ps input slew, second simulation
.lib {MODELS} {PROCESS}
.include {NETLIST}
.include {OPTIONS}
.temp {TEMP}
.param vdd={VDD} ramp={0.1n/0.6}
VDD VDD 0 {vdd}
VA A 0 PWL(0 0 {1n-ramp/2} 0 {1n+ramp/2} {vdd} {4n-ramp/2} {vdd} {4n+ramp/2} 0)
X1 A Y VDD 0 hv_buf_x2
C1 Y 0 {LOAD}
.tran 1p 7n 0 5p
.meas tran rise_s TRIG v(A) VAL={vdd/2} RISE=1 TARG v(Y) VAL={vdd/2} RISE=1
.meas tran fall_s TRIG v(A) VAL={vdd/2} FALL=1 TARG v(Y) VAL={vdd/2} FALL=1
.meas tran rise_ps PARAM='rise_s*1e12'
.meas tran fall_ps PARAM='fall_s*1e12'
.end
