{CELL} holding Y with the clock stopped low at 125 C, second simulation
.lib {MODELS} {PROCESS}
.include {NETLIST}
.include {OPTIONS}
.include {STATE}
.temp 125
.param vdd={VDD} level={LEVEL} span={FLOOR}
VDD VDD 0 {vdd}
VCLK CLK 0 0
VA A 0 {level*vdd}
VB B 0 0
X1 {INPUTS} CLK Y VDD 0 {CELL}
C1 Y 0 {LOAD}
.tran 10p {span} 0 100n
.meas tran y_low MIN v(Y) FROM=0 TO={span}
.meas tran y_high MAX v(Y) FROM=0 TO={span}
.meas tran fell_s WHEN v(Y)={0.9*vdd} FALL=1
.meas tran rose_s WHEN v(Y)={0.1*vdd} RISE=1
.end
