dom_and2_hold1 dropping a held 1 after a CLK low pulse, with B high, second simulation
.lib {MODELS} {PROCESS}
.include {NETLIST}
.include {OPTIONS}
.temp {TEMP}
.param vdd={VDD} t2=3n ramp={0.1n/0.6} quick={0.05n/0.6} w={WIDTH} finish={t2+w+3n}

* RAMPS CLIPPED WHERE THEY CROSS
.param drop={min(ramp, (w+ramp)/2)} trough={vdd*(1-drop/ramp)}
VDD VDD 0 {vdd}
VCLK CLK 0 PWL(0 0 {1n-quick/2} 0 {1n+quick/2} {vdd}
+ {t2-ramp/2} {vdd} {t2-ramp/2+drop} {trough} {t2+w+ramp/2-drop} {trough} {t2+w+ramp/2} {vdd})
.param td={max(t2-ramp/2, t2+w-quick/2-50p)}
VA A 0 PWL(0 {vdd} {td-quick/2} {vdd} {td+quick/2} 0)
VB B 0 {vdd}
X1 {PORT_A} {PORT_B} CLK Y VDD 0 dom_and2_hold1
C1 Y 0 {LOAD}
.tran 1p {finish+0.1n} 0 10p
.meas tran delay_s TRIG AT={t2+w} TARG v(Y) VAL={vdd/2} FALL=1 TD={t2+w}
.meas tran delay_ps PARAM='delay_s*1e12'
.meas tran y_end FIND v(Y) AT={finish}
.meas tran y_kept MIN v(Y) FROM={t2} TO={t2+w}
.end
