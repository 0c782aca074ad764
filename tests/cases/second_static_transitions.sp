{CELL} A to Y transitions at a fine step, second simulation
.lib {MODELS} {PROCESS}
.include {NETLIST}
.include {OPTIONS}
.temp {TEMP}
.param vdd={VDD} ramp={{SLEW}n/0.6}
VDD VDD 0 {vdd}
VA A 0 PWL(0 0 {1n-ramp/2} 0 {1n+ramp/2} {vdd} {4n-ramp/2} {vdd} {4n+ramp/2} 0)
X1 A Y VDD 0 {CELL}
C1 Y 0 {LOAD}
.tran 1p 7n 0 2p
.meas tran first_low_s WHEN v(Y)={0.2*vdd} CROSS=1
.meas tran first_high_s WHEN v(Y)={0.8*vdd} CROSS=1
.meas tran second_low_s WHEN v(Y)={0.2*vdd} CROSS=2
.meas tran second_high_s WHEN v(Y)={0.8*vdd} CROSS=2
.meas tran first_ps PARAM='abs(first_high_s - first_low_s)*1e12'
.meas tran second_ps PARAM='abs(second_high_s - second_low_s)*1e12'
.end
