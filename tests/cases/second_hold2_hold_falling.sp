dom_or2_hold2 holding a 1 with A falling after CLK falls, second simulation
.lib {MODELS} mos_tt
.include {NETLIST}
.include {OPTIONS}
.temp 25
.param vdd=3.3 tc=3.5n ramp={0.1n/0.6} quick={0.05n/0.6} off={OFFSET}
VDD VDD 0 {vdd}
VCLK CLK 0 PWL(0 0 {1n-quick/2} 0 {1n+quick/2} {vdd} {tc-ramp/2} {vdd} {tc+ramp/2} 0)
VA A 0 PWL(0 {vdd} {tc+off-ramp/2} {vdd} {tc+off+ramp/2} 0)
VB B 0 0
X1 A B CLK Y VDD 0 dom_or2_hold2
C1 Y 0 {LOAD}
.tran 1p 9n 0 10p
.meas tran y_low MIN v(Y) FROM={tc} TO=9n
.end
