dom_and2_hold1 evaluating a 1 in a short CLK pulse after a 0, with B high, second simulation
.lib {MODELS} mos_tt
.include {NETLIST}
.include {OPTIONS}
.temp 25
.param vdd=3.3 t1=4n ramp={0.1n/0.6} quick={0.05n/0.6} w={WIDTH} after={t1+w+1.5n}

* RAMPS CLIPPED WHERE THEY CROSS
.param climb={min(ramp, (w+ramp)/2)} crest={vdd*climb/ramp}
VDD VDD 0 {vdd}
VCLK CLK 0 PWL(0 0 {1n-quick/2} 0 {1n+quick/2} {vdd} {2.5n-quick/2} {vdd} {2.5n+quick/2} 0
+ {t1-ramp/2} 0 {t1-ramp/2+climb} {crest} {t1+w+ramp/2-climb} {crest} {t1+w+ramp/2} 0)
VA A 0 PWL(0 0 {3n-quick/2} 0 {3n+quick/2} {vdd})
VB B 0 {vdd}
X1 {PORT_A} {PORT_B} CLK Y VDD 0 dom_and2_hold1
C1 Y 0 {LOAD}
.tran 1p {after+0.1n} 0 10p
.meas tran y_after FIND v(Y) AT={after}
.meas tran delay_s TRIG v(CLK) VAL={vdd/2} RISE=2 TARG v(Y) VAL={vdd/2} RISE=1 TD=3n
.meas tran delay_ps PARAM='delay_s*1e12'

* STATE FOR THE RETENTION RUN
.control
run
wrnodev state.ic
quit
.endc
.end
