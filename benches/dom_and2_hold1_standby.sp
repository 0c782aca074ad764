dom_and2_hold1 standby bench, DC operating point of each input and held state with CLK low
.include $ROOT/benches/options.inc

* STATES
* A and B are 00, 01, 10 and 11 in lanes 1 to 4 with Y held at 0 and in
* lanes 5 to 8 with Y held at 1. One source drives the high inputs of a lane.
X1 0 0 0 Y1 VDD1 VSS dom_and2_hold1
X2 0 IN2 0 Y2 VDD2 VSS dom_and2_hold1
X3 IN3 0 0 Y3 VDD3 VSS dom_and2_hold1
X4 IN4 IN4 0 Y4 VDD4 VSS dom_and2_hold1
X5 0 0 0 Y5 VDD5 VSS dom_and2_hold1
X6 0 IN6 0 Y6 VDD6 VSS dom_and2_hold1
X7 IN7 0 0 Y7 VDD7 VSS dom_and2_hold1
X8 IN8 IN8 0 Y8 VDD8 VSS dom_and2_hold1
VDD1 VDD1 0 {vdd}
VDD2 VDD2 0 {vdd}
VDD3 VDD3 0 {vdd}
VDD4 VDD4 0 {vdd}
VDD5 VDD5 0 {vdd}
VDD6 VDD6 0 {vdd}
VDD7 VDD7 0 {vdd}
VDD8 VDD8 0 {vdd}
VIN2 IN2 0 {vdd}
VIN3 IN3 0 {vdd}
VIN4 IN4 0 {vdd}
VIN6 IN6 0 {vdd}
VIN7 IN7 0 {vdd}
VIN8 IN8 0 {vdd}
VSS VSS 0 0

* HELD 0
* M5 holds Y at 0 and X follows the dynamic node through M6's leakage, so the
* operating point keeps the state.
.nodeset v(x1.x)={vdd} v(x2.x)={vdd} v(x3.x)={vdd} v(x4.x)={vdd}

* HELD 1
* X floats with M6 off and charges towards VDD at DC, so sources pin X at 0
* and Y at VDD.
VX5 x5.x 0 0
VX6 x6.x 0 0
VX7 x7.x 0 0
VX8 x8.x 0 0
VY5 Y5 0 {vdd}
VY6 Y6 0 {vdd}
VY7 Y7 0 {vdd}
VY8 Y8 0 {vdd}

* One point of a sweep of an unconnected source gives the operating point
* to .meas.
Vsweep sweep 0 0
.dc Vsweep 0 1 1

* POWER OF EVERY SOURCE
* Each lane's power is the voltage of a node of its own, and each held value
* has its worst, so that signoff prints only the figures of the reports.
* Sources at 0 V deliver no power.
Bpower1 power1 0 V = (-v(VDD1)*i(VDD1))*1e12
Bpower2 power2 0 V = (-v(VDD2)*i(VDD2) - v(IN2)*i(VIN2))*1e12
Bpower3 power3 0 V = (-v(VDD3)*i(VDD3) - v(IN3)*i(VIN3))*1e12
Bpower4 power4 0 V = (-v(VDD4)*i(VDD4) - v(IN4)*i(VIN4))*1e12
Bpower5 power5 0 V = (-v(VDD5)*i(VDD5) - v(Y5)*i(VY5))*1e12
Bpower6 power6 0 V = (-v(VDD6)*i(VDD6) - v(IN6)*i(VIN6) - v(Y6)*i(VY6))*1e12
Bpower7 power7 0 V = (-v(VDD7)*i(VDD7) - v(IN7)*i(VIN7) - v(Y7)*i(VY7))*1e12
Bpower8 power8 0 V = (-v(VDD8)*i(VDD8) - v(IN8)*i(VIN8) - v(Y8)*i(VY8))*1e12

Bgroup1 group1 0 V = max(max(v(power1), v(power2)), max(v(power3), v(power4)))
Bgroup2 group2 0 V = max(max(v(power5), v(power6)), max(v(power7), v(power8)))

.meas dc held0_pw FIND v(group1) AT=0
.meas dc held1_pw FIND v(group2) AT=0
.meas dc leak_pw PARAM='max(held0_pw, held1_pw)'

* HELD VALUES
.meas dc x1_v FIND v(x1.x) AT=0
.meas dc y1_v FIND v(Y1) AT=0
.meas dc x4_v FIND v(x4.x) AT=0
.meas dc y4_v FIND v(Y4) AT=0
.end
