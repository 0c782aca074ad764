dom_and2_hold1 keeping an evaluated 1 with an input falling after CLK rises and the other high, from a held 0 and a held 1, second simulation
.lib {MODELS} {PROCESS}
.include {NETLIST}
.include {OPTIONS}
.temp {TEMP}
.param vdd={VDD} ramp={0.1n/0.6} quick={0.05n/0.6} tc=6n off={OFFSET}

* X1 EVALUATES FROM A HELD 0, X2 FROM A HELD 1
VDD VDD 0 {vdd}
VCLK CLK 0 PWL(0 0 {1n-quick/2} 0 {1n+quick/2} {vdd} {3n-quick/2} {vdd} {3n+quick/2} 0
+ {tc-ramp/2} 0 {tc+ramp/2} {vdd})
VA1 A1 0 PWL(0 0 {4n-quick/2} 0 {4n+quick/2} {vdd} {tc+off-ramp/2} {vdd} {tc+off+ramp/2} 0)
VA2 A2 0 PWL(0 {vdd} {tc+off-ramp/2} {vdd} {tc+off+ramp/2} 0)
VB1 B1 0 {vdd}
VB2 B2 0 {vdd}
X1 {PORT_A}1 {PORT_B}1 CLK Y1 VDD 0 dom_and2_hold1
X2 {PORT_A}2 {PORT_B}2 CLK Y2 VDD 0 dom_and2_hold1
C1 Y1 0 {LOAD}
C2 Y2 0 {LOAD}
.tran 1p {tc+4n} 0 10p
.meas tran y_from_0 FIND v(Y1) AT={tc+3.9n}
.meas tran y_from_1 FIND v(Y2) AT={tc+3.9n}
.end
