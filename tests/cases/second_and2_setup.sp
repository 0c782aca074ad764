dom_and2_hold1 dropping a held 1 with an input falling before CLK rises and the other high, second simulation
.lib {MODELS} mos_tt
.include {NETLIST}
.include {OPTIONS}
.temp 25
.param vdd=3.3 tc=5n ramp={0.1n/0.6} quick={0.05n/0.6} off={OFFSET}
VDD VDD 0 {vdd}
VCLK CLK 0 PWL(0 0 {1n-quick/2} 0 {1n+quick/2} {vdd} {3n-quick/2} {vdd} {3n+quick/2} 0 {tc-ramp/2} 0 {tc+ramp/2} {vdd})
VA A 0 PWL(0 {vdd} {tc-off-ramp/2} {vdd} {tc-off+ramp/2} 0)
VB B 0 {vdd}
X1 {PORT_A} {PORT_B} CLK Y VDD 0 dom_and2_hold1
C1 Y 0 {LOAD}
.tran 1p 8n 0 10p
.meas tran fall_s TRIG v(CLK) VAL={vdd/2} RISE=2 TARG v(Y) VAL={vdd/2} FALL=1 TD=4n
.meas tran fall_ps PARAM='fall_s*1e12'
.end
