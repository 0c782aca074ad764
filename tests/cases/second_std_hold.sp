dom_or2_std keeping an evaluated 1 with A falling after CLK rises, second simulation
.lib {MODELS} {PROCESS}
.include {NETLIST}
.include {OPTIONS}
.temp {TEMP}
.param vdd={VDD} ramp={0.1n/0.6} tc=2n off={OFFSET}
VDD VDD 0 {vdd}
VCLK CLK 0 PWL(0 0 {tc-ramp/2} 0 {tc+ramp/2} {vdd})
VA A 0 PWL(0 {vdd} {tc+off-ramp/2} {vdd} {tc+off+ramp/2} 0)
VB B 0 0
X1 A B CLK Y VDD 0 dom_or2_std
C1 Y 0 {LOAD}
.tran 1p {tc+4n} 0 10p
.meas tran y_end FIND v(Y) AT={tc+3.9n}
.end
