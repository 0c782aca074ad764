dom_and2_hold1 with one input falling at a set time and the other high, against its gate-level model
.lib {MODELS} mos_tt
.include {NETLIST}
.include {OPTIONS}
.temp 25
.param vdd=3.3 edge=50p fall={FALL}
VDD VDD 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} {2n-edge/2} {edge} {edge} {5n-edge} 10n)
VF F 0 PWL(0 {vdd} {fall-edge/2} {vdd} {fall+edge/2} 0)
X1 {PORT_A} {PORT_B} CLK Y VDD 0 dom_and2_hold1
C1 Y 0 2f
.tran 1p 14n 0 10p
.meas tran evaluation_min MIN v(Y) FROM=2.5n TO=7n
.meas tran precharge_min MIN v(Y) FROM=7n TO=12n
{SAMPLES}
.end
