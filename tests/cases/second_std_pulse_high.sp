dom_or2_std evaluating a 1 in a short CLK pulse, second simulation
.lib {MODELS} mos_tt
.include {NETLIST}
.include {OPTIONS}
.temp 25
.param vdd=3.3 t1=1n ramp={0.1n/0.6} w={WIDTH}

* RAMPS CLIPPED WHERE THEY CROSS
.param climb={min(ramp, (w+ramp)/2)} crest={vdd*climb/ramp}
VDD VDD 0 {vdd}
VCLK CLK 0 PWL(0 0 {t1-ramp/2} 0 {t1-ramp/2+climb} {crest} {t1+w+ramp/2-climb} {crest} {t1+w+ramp/2} 0)
VA A 0 {vdd}
VB B 0 0
X1 A B CLK Y VDD 0 dom_or2_std
C1 Y 0 {LOAD}
.tran 1p {t1+w+2n} 0 10p
.meas tran y_peak MAX v(Y) FROM={t1} TO={t1+w+2n}
.meas tran delay_s TRIG v(CLK) VAL={vdd/2} RISE=1 TARG v(Y) VAL={vdd/2} RISE=1
.meas tran delay_ps PARAM='delay_s*1e12'
.end
