dom_or4_hold1 keeping an evaluated 1 with an input falling after CLK rises, then with the clock stopped low, second simulation
.lib {MODELS} {PROCESS}
.include {NETLIST}
.include {OPTIONS}
.temp {TEMP}
.param vdd={VDD} edge={{EDGE}p/0.6} quick={0.05n/0.6} previous={PREVIOUS} tc=6n off={OFFSET}
.param tf={tc+4n} from={tf} end={tf+1n}

* EVALUATION FROM THE PREVIOUS HELD VALUE
VDD VDD 0 {vdd}
VCLK CLK 0 PWL(0 0 {1n-quick/2} 0 {1n+quick/2} {vdd} {3n-quick/2} {vdd} {3n+quick/2} 0
+ {tc-edge/2} 0 {tc+edge/2} {vdd} {tf-edge/2} {vdd} {tf+edge/2} 0)
VA A 0 PWL(0 {previous*vdd} {4n-quick/2} {previous*vdd} {4n+quick/2} {vdd}
+ {tc+off-edge/2} {vdd} {tc+off+edge/2} 0)
VB B 0 0
X1 {PORT_A} {PORT_B} {PORT_C} {PORT_D} CLK Y VDD 0 dom_or4_hold1
C1 Y 0 {LOAD}
.tran 1p {end} 0 10p
.meas tran y_before FIND v(Y) AT={tc-edge}
.meas tran y_held FIND v(Y) AT={tf-0.1n}
.meas tran y_low MIN v(Y) FROM={from} TO={end}
.meas tran y_high MAX v(Y) FROM={from} TO={end}
.meas tran a_end FIND v(A) AT={end-10p}

* STATE FOR THE STOP
.control
run
wrnodev state.ic
quit
.endc
.end
