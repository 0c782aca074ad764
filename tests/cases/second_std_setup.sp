dom_or2_std with A falling before CLK rises, second simulation
.lib {MODELS} mos_tt
.include {NETLIST}
.include {OPTIONS}
.temp 25
.param vdd=3.3 tc=2n ramp={0.1n/0.6} off={OFFSET}
VDD VDD 0 {vdd}
VCLK CLK 0 PWL(0 0 {tc-ramp/2} 0 {tc+ramp/2} {vdd})
VA A 0 PWL(0 {vdd} {tc-off-ramp/2} {vdd} {tc-off+ramp/2} 0)
VB B 0 0
X1 A B CLK Y VDD 0 dom_or2_std
C1 Y 0 {LOAD}
.tran 1p 4n 0 10p
.meas tran y_peak MAX v(Y) FROM={tc-ramp} TO=3.9n
.end
