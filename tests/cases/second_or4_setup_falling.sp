dom_or4_hold1 keeping a 1 with an input rising before CLK falls, second simulation
.lib {MODELS} mos_tt
.include {NETLIST}
.include {OPTIONS}
.temp 25
* CLK starts high, so that A rises late in an evaluated 0 settled at the operating point, since a later input is slower
.param vdd=3.3 ramp={0.1n/0.6} quick={0.05n/0.6} off={OFFSET}
.param ta=1n
.param tc={ta+off}
.param after={tc+1.5n}
VDD VDD 0 {vdd}
VCLK CLK 0 PWL(0 {vdd} {tc-ramp/2} {vdd} {tc+ramp/2} 0)
VA A 0 PWL(0 0 {ta-ramp/2} 0 {ta+ramp/2} {vdd})
VB B 0 0
X1 {PORT_A} {PORT_B} {PORT_C} {PORT_D} CLK Y VDD 0 dom_or4_hold1
C1 Y 0 {LOAD}
.tran 1p {after+0.1n} 0 10p
.meas tran y_after FIND v(Y) AT={after}
.meas tran delay_s TRIG v(A) VAL={vdd/2} RISE=1 TARG v(Y) VAL={vdd/2} RISE=1
.meas tran delay_ps PARAM='delay_s*1e12'

* STATE FOR THE RETENTION RUN
.control
run
wrnodev state.ic
quit
.endc
.end
