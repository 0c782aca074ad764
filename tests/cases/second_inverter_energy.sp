hv_inv_x1 energy of one rise and one fall, second simulation
.lib {MODELS} mos_tt
.include {NETLIST}
.include {OPTIONS}
.temp 25
.param vdd=3.3 ramp={0.02n/0.6}
VDD VDD 0 {vdd}
VA A 0 PWL(0 0 {1n-ramp/2} 0 {1n+ramp/2} {vdd} {3n-ramp/2} {vdd} {3n+ramp/2} 0)
X1 A Y VDD 0 hv_inv_x1
C1 Y 0 2f
.tran 1p 5n 0 10p
.meas tran charge INTEG i(VDD) FROM=0.5n TO=5n
.meas tran energy_fj PARAM='-vdd*charge*1e15'
.end
