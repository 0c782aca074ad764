dom_or4_hold1 standby bench, DC operating point of each input and held state with CLK low
.include $ROOT/benches/options.inc

* STATES
* ABCD counts from 0000 to 1111 in lanes 1 to 16 with Y held at 0 and in
* lanes 17 to 32 with Y held at 1. One source drives the high inputs of a lane.
X1 0 0 0 0 0 Y1 VDD1 VSS dom_or4_hold1
X2 0 0 0 IN2 0 Y2 VDD2 VSS dom_or4_hold1
X3 0 0 IN3 0 0 Y3 VDD3 VSS dom_or4_hold1
X4 0 0 IN4 IN4 0 Y4 VDD4 VSS dom_or4_hold1
X5 0 IN5 0 0 0 Y5 VDD5 VSS dom_or4_hold1
X6 0 IN6 0 IN6 0 Y6 VDD6 VSS dom_or4_hold1
X7 0 IN7 IN7 0 0 Y7 VDD7 VSS dom_or4_hold1
X8 0 IN8 IN8 IN8 0 Y8 VDD8 VSS dom_or4_hold1
X9 IN9 0 0 0 0 Y9 VDD9 VSS dom_or4_hold1
X10 IN10 0 0 IN10 0 Y10 VDD10 VSS dom_or4_hold1
X11 IN11 0 IN11 0 0 Y11 VDD11 VSS dom_or4_hold1
X12 IN12 0 IN12 IN12 0 Y12 VDD12 VSS dom_or4_hold1
X13 IN13 IN13 0 0 0 Y13 VDD13 VSS dom_or4_hold1
X14 IN14 IN14 0 IN14 0 Y14 VDD14 VSS dom_or4_hold1
X15 IN15 IN15 IN15 0 0 Y15 VDD15 VSS dom_or4_hold1
X16 IN16 IN16 IN16 IN16 0 Y16 VDD16 VSS dom_or4_hold1
X17 0 0 0 0 0 Y17 VDD17 VSS dom_or4_hold1
X18 0 0 0 IN18 0 Y18 VDD18 VSS dom_or4_hold1
X19 0 0 IN19 0 0 Y19 VDD19 VSS dom_or4_hold1
X20 0 0 IN20 IN20 0 Y20 VDD20 VSS dom_or4_hold1
X21 0 IN21 0 0 0 Y21 VDD21 VSS dom_or4_hold1
X22 0 IN22 0 IN22 0 Y22 VDD22 VSS dom_or4_hold1
X23 0 IN23 IN23 0 0 Y23 VDD23 VSS dom_or4_hold1
X24 0 IN24 IN24 IN24 0 Y24 VDD24 VSS dom_or4_hold1
X25 IN25 0 0 0 0 Y25 VDD25 VSS dom_or4_hold1
X26 IN26 0 0 IN26 0 Y26 VDD26 VSS dom_or4_hold1
X27 IN27 0 IN27 0 0 Y27 VDD27 VSS dom_or4_hold1
X28 IN28 0 IN28 IN28 0 Y28 VDD28 VSS dom_or4_hold1
X29 IN29 IN29 0 0 0 Y29 VDD29 VSS dom_or4_hold1
X30 IN30 IN30 0 IN30 0 Y30 VDD30 VSS dom_or4_hold1
X31 IN31 IN31 IN31 0 0 Y31 VDD31 VSS dom_or4_hold1
X32 IN32 IN32 IN32 IN32 0 Y32 VDD32 VSS dom_or4_hold1
VDD1 VDD1 0 {vdd}
VDD2 VDD2 0 {vdd}
VDD3 VDD3 0 {vdd}
VDD4 VDD4 0 {vdd}
VDD5 VDD5 0 {vdd}
VDD6 VDD6 0 {vdd}
VDD7 VDD7 0 {vdd}
VDD8 VDD8 0 {vdd}
VDD9 VDD9 0 {vdd}
VDD10 VDD10 0 {vdd}
VDD11 VDD11 0 {vdd}
VDD12 VDD12 0 {vdd}
VDD13 VDD13 0 {vdd}
VDD14 VDD14 0 {vdd}
VDD15 VDD15 0 {vdd}
VDD16 VDD16 0 {vdd}
VDD17 VDD17 0 {vdd}
VDD18 VDD18 0 {vdd}
VDD19 VDD19 0 {vdd}
VDD20 VDD20 0 {vdd}
VDD21 VDD21 0 {vdd}
VDD22 VDD22 0 {vdd}
VDD23 VDD23 0 {vdd}
VDD24 VDD24 0 {vdd}
VDD25 VDD25 0 {vdd}
VDD26 VDD26 0 {vdd}
VDD27 VDD27 0 {vdd}
VDD28 VDD28 0 {vdd}
VDD29 VDD29 0 {vdd}
VDD30 VDD30 0 {vdd}
VDD31 VDD31 0 {vdd}
VDD32 VDD32 0 {vdd}
VIN2 IN2 0 {vdd}
VIN3 IN3 0 {vdd}
VIN4 IN4 0 {vdd}
VIN5 IN5 0 {vdd}
VIN6 IN6 0 {vdd}
VIN7 IN7 0 {vdd}
VIN8 IN8 0 {vdd}
VIN9 IN9 0 {vdd}
VIN10 IN10 0 {vdd}
VIN11 IN11 0 {vdd}
VIN12 IN12 0 {vdd}
VIN13 IN13 0 {vdd}
VIN14 IN14 0 {vdd}
VIN15 IN15 0 {vdd}
VIN16 IN16 0 {vdd}
VIN18 IN18 0 {vdd}
VIN19 IN19 0 {vdd}
VIN20 IN20 0 {vdd}
VIN21 IN21 0 {vdd}
VIN22 IN22 0 {vdd}
VIN23 IN23 0 {vdd}
VIN24 IN24 0 {vdd}
VIN25 IN25 0 {vdd}
VIN26 IN26 0 {vdd}
VIN27 IN27 0 {vdd}
VIN28 IN28 0 {vdd}
VIN29 IN29 0 {vdd}
VIN30 IN30 0 {vdd}
VIN31 IN31 0 {vdd}
VIN32 IN32 0 {vdd}
VSS VSS 0 0

* HELD 0
* M5 holds Y at 0 and X follows the dynamic node through M6's leakage, so the
* operating point keeps the state.
.nodeset v(x1.x)={vdd} v(x2.x)={vdd} v(x3.x)={vdd} v(x4.x)={vdd}
.nodeset v(x5.x)={vdd} v(x6.x)={vdd} v(x7.x)={vdd} v(x8.x)={vdd}
.nodeset v(x9.x)={vdd} v(x10.x)={vdd} v(x11.x)={vdd} v(x12.x)={vdd}
.nodeset v(x13.x)={vdd} v(x14.x)={vdd} v(x15.x)={vdd} v(x16.x)={vdd}

* HELD 1
* X floats with M6 off and charges towards VDD at DC, so sources pin X at 0
* and Y at VDD.
VX17 x17.x 0 0
VX18 x18.x 0 0
VX19 x19.x 0 0
VX20 x20.x 0 0
VX21 x21.x 0 0
VX22 x22.x 0 0
VX23 x23.x 0 0
VX24 x24.x 0 0
VX25 x25.x 0 0
VX26 x26.x 0 0
VX27 x27.x 0 0
VX28 x28.x 0 0
VX29 x29.x 0 0
VX30 x30.x 0 0
VX31 x31.x 0 0
VX32 x32.x 0 0
VY17 Y17 0 {vdd}
VY18 Y18 0 {vdd}
VY19 Y19 0 {vdd}
VY20 Y20 0 {vdd}
VY21 Y21 0 {vdd}
VY22 Y22 0 {vdd}
VY23 Y23 0 {vdd}
VY24 Y24 0 {vdd}
VY25 Y25 0 {vdd}
VY26 Y26 0 {vdd}
VY27 Y27 0 {vdd}
VY28 Y28 0 {vdd}
VY29 Y29 0 {vdd}
VY30 Y30 0 {vdd}
VY31 Y31 0 {vdd}
VY32 Y32 0 {vdd}

* One point of a sweep of an unconnected source gives the operating point
* to .meas.
Vsweep sweep 0 0
.dc Vsweep 0 1 1

* POWER OF EVERY SOURCE
* Each lane's power is the voltage of a node of its own, and each group of
* four lanes has its worst, so that signoff prints every figure of the bench.
* Sources at 0 V deliver no power.
Bpower1 power1 0 V = (-v(VDD1)*i(VDD1))*1e12
Bpower2 power2 0 V = (-v(VDD2)*i(VDD2) - v(IN2)*i(VIN2))*1e12
Bpower3 power3 0 V = (-v(VDD3)*i(VDD3) - v(IN3)*i(VIN3))*1e12
Bpower4 power4 0 V = (-v(VDD4)*i(VDD4) - v(IN4)*i(VIN4))*1e12
Bpower5 power5 0 V = (-v(VDD5)*i(VDD5) - v(IN5)*i(VIN5))*1e12
Bpower6 power6 0 V = (-v(VDD6)*i(VDD6) - v(IN6)*i(VIN6))*1e12
Bpower7 power7 0 V = (-v(VDD7)*i(VDD7) - v(IN7)*i(VIN7))*1e12
Bpower8 power8 0 V = (-v(VDD8)*i(VDD8) - v(IN8)*i(VIN8))*1e12
Bpower9 power9 0 V = (-v(VDD9)*i(VDD9) - v(IN9)*i(VIN9))*1e12
Bpower10 power10 0 V = (-v(VDD10)*i(VDD10) - v(IN10)*i(VIN10))*1e12
Bpower11 power11 0 V = (-v(VDD11)*i(VDD11) - v(IN11)*i(VIN11))*1e12
Bpower12 power12 0 V = (-v(VDD12)*i(VDD12) - v(IN12)*i(VIN12))*1e12
Bpower13 power13 0 V = (-v(VDD13)*i(VDD13) - v(IN13)*i(VIN13))*1e12
Bpower14 power14 0 V = (-v(VDD14)*i(VDD14) - v(IN14)*i(VIN14))*1e12
Bpower15 power15 0 V = (-v(VDD15)*i(VDD15) - v(IN15)*i(VIN15))*1e12
Bpower16 power16 0 V = (-v(VDD16)*i(VDD16) - v(IN16)*i(VIN16))*1e12
Bpower17 power17 0 V = (-v(VDD17)*i(VDD17) - v(Y17)*i(VY17))*1e12
Bpower18 power18 0 V = (-v(VDD18)*i(VDD18) - v(IN18)*i(VIN18) - v(Y18)*i(VY18))*1e12
Bpower19 power19 0 V = (-v(VDD19)*i(VDD19) - v(IN19)*i(VIN19) - v(Y19)*i(VY19))*1e12
Bpower20 power20 0 V = (-v(VDD20)*i(VDD20) - v(IN20)*i(VIN20) - v(Y20)*i(VY20))*1e12
Bpower21 power21 0 V = (-v(VDD21)*i(VDD21) - v(IN21)*i(VIN21) - v(Y21)*i(VY21))*1e12
Bpower22 power22 0 V = (-v(VDD22)*i(VDD22) - v(IN22)*i(VIN22) - v(Y22)*i(VY22))*1e12
Bpower23 power23 0 V = (-v(VDD23)*i(VDD23) - v(IN23)*i(VIN23) - v(Y23)*i(VY23))*1e12
Bpower24 power24 0 V = (-v(VDD24)*i(VDD24) - v(IN24)*i(VIN24) - v(Y24)*i(VY24))*1e12
Bpower25 power25 0 V = (-v(VDD25)*i(VDD25) - v(IN25)*i(VIN25) - v(Y25)*i(VY25))*1e12
Bpower26 power26 0 V = (-v(VDD26)*i(VDD26) - v(IN26)*i(VIN26) - v(Y26)*i(VY26))*1e12
Bpower27 power27 0 V = (-v(VDD27)*i(VDD27) - v(IN27)*i(VIN27) - v(Y27)*i(VY27))*1e12
Bpower28 power28 0 V = (-v(VDD28)*i(VDD28) - v(IN28)*i(VIN28) - v(Y28)*i(VY28))*1e12
Bpower29 power29 0 V = (-v(VDD29)*i(VDD29) - v(IN29)*i(VIN29) - v(Y29)*i(VY29))*1e12
Bpower30 power30 0 V = (-v(VDD30)*i(VDD30) - v(IN30)*i(VIN30) - v(Y30)*i(VY30))*1e12
Bpower31 power31 0 V = (-v(VDD31)*i(VDD31) - v(IN31)*i(VIN31) - v(Y31)*i(VY31))*1e12
Bpower32 power32 0 V = (-v(VDD32)*i(VDD32) - v(IN32)*i(VIN32) - v(Y32)*i(VY32))*1e12

Bgroup1 group1 0 V = max(max(v(power1), v(power2)), max(v(power3), v(power4)))
Bgroup2 group2 0 V = max(max(v(power5), v(power6)), max(v(power7), v(power8)))
Bgroup3 group3 0 V = max(max(v(power9), v(power10)), max(v(power11), v(power12)))
Bgroup4 group4 0 V = max(max(v(power13), v(power14)), max(v(power15), v(power16)))
Bgroup5 group5 0 V = max(max(v(power17), v(power18)), max(v(power19), v(power20)))
Bgroup6 group6 0 V = max(max(v(power21), v(power22)), max(v(power23), v(power24)))
Bgroup7 group7 0 V = max(max(v(power25), v(power26)), max(v(power27), v(power28)))
Bgroup8 group8 0 V = max(max(v(power29), v(power30)), max(v(power31), v(power32)))

.meas dc held0_pw FIND par('max(max(v(group1), v(group2)), max(v(group3), v(group4)))') AT=0
.meas dc held1_pw FIND par('max(max(v(group5), v(group6)), max(v(group7), v(group8)))') AT=0
.meas dc leak_pw PARAM='max(held0_pw, held1_pw)'

* HELD VALUES
.meas dc x1_v FIND v(x1.x) AT=0
.meas dc y1_v FIND v(Y1) AT=0
.meas dc x16_v FIND v(x16.x) AT=0
.meas dc y16_v FIND v(Y16) AT=0
.end
