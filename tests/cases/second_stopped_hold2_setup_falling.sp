dom_or2_hold2 keeping a 1 with A rising before CLK falls, then with the clock stopped low, second simulation
.lib {MODELS} {PROCESS}
.include {NETLIST}
.include {OPTIONS}
.temp {TEMP}
* A rises half of the characteriser's phase after CLK rises. The stop is judged from a phase
* after the CLK fall, where the characteriser's trial ends.
.param vdd={VDD} edge={20p/0.6} quick={0.05n/0.6} tc=6n off={OFFSET}
.param phase={1.5n + 2e4*{LOAD} + 2*edge}
.param ta={tc + 0.5*phase}
.param tf={ta+off} from={tf+phase} end={from+1n}

* A HELD 0, ITS EVALUATION, THEN A RISING
* The first CLK pulse evaluates a 0, because ngspice's operating point may leave Y at a held 1.
VDD VDD 0 {vdd}
VCLK CLK 0 PWL(0 0 {1n-quick/2} 0 {1n+quick/2} {vdd} {3n-quick/2} {vdd} {3n+quick/2} 0
+ {tc-quick/2} 0 {tc+quick/2} {vdd} {tf-edge/2} {vdd} {tf+edge/2} 0)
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
