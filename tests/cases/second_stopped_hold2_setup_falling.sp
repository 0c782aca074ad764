dom_or2_hold2 keeping a 1 with A rising before CLK falls, then with the clock stopped low, second simulation
.lib {MODELS} {PROCESS}
.include {NETLIST}
.include {OPTIONS}
.temp {TEMP}
* CLK starts high, so that A rises late in an evaluated 0 settled at the operating point. The
* stop is judged from a phase after the CLK fall, where the characteriser's trial ends.
.param vdd={VDD} edge={{EDGE}p/0.6} off={OFFSET}
.param phase={1.5n + 2e4*{LOAD} + 2*edge}
.param ta=1n
.param tf={ta+off} from={tf+phase} end={from+1n}

* A RISING LATE IN AN EVALUATED 0
VDD VDD 0 {vdd}
VCLK CLK 0 PWL(0 {vdd} {tf-edge/2} {vdd} {tf+edge/2} 0)
VA A 0 PWL(0 0 {ta-edge/2} 0 {ta+edge/2} {vdd})
VB B 0 0
X1 A B CLK Y VDD 0 dom_or2_hold2
C1 Y 0 {LOAD}
.tran 1p {end} 0 10p
.meas tran y_before FIND v(Y) AT={ta-edge}
.meas tran y_held FIND v(Y) AT={from}
.meas tran y_low MIN v(Y) FROM={from} TO={end}
.meas tran y_high MAX v(Y) FROM={from} TO={end}
.meas tran a_end FIND v(A) AT={end-10p}
.meas tran delay_s TRIG v(A) VAL={vdd/2} RISE=1 TARG v(Y) VAL={vdd/2} RISE=1
.meas tran delay_ps PARAM='delay_s*1e12'

* STATE FOR THE STOP
.control
run
wrnodev state.ic
quit
.endc
.end
