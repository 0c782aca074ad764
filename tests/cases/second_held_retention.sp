{CELL} keeping a 1 with the clock stopped at 125 C, second simulation
.lib {MODELS} mos_tt
.include {NETLIST}
.include {OPTIONS}
.include {STATE}
.temp 125
.param vdd=3.3 quick={0.05n/0.6}
VDD VDD 0 {vdd}
VCLK CLK 0 0
VA A 0 PWL(0 {vdd} {1n-quick/2} {vdd} {1n+quick/2} 0)
VB B 0 0
X1 {INPUTS} CLK Y VDD 0 {CELL}
C1 Y 0 {LOAD}
.tran 10p 100u 0 100n
.meas tran y_retained MIN v(Y) FROM=0 TO=100u
.end
