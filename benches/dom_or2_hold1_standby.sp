dom_or2_hold1 standby bench, DC operating point of each input and held state with CLK low
.include $ROOT/benches/options.inc

* STATES
* A and B are 00, 01, 10 and 11 in lanes 1 to 4 with Y held at 0 and in
* lanes 5 to 8 with Y held at 1.
X1 0 0 0 Y1 VDD1 VSS dom_or2_hold1
X2 0 B2 0 Y2 VDD2 VSS dom_or2_hold1
X3 A3 0 0 Y3 VDD3 VSS dom_or2_hold1
X4 A4 B4 0 Y4 VDD4 VSS dom_or2_hold1
X5 0 0 0 Y5 VDD5 VSS dom_or2_hold1
X6 0 B6 0 Y6 VDD6 VSS dom_or2_hold1
X7 A7 0 0 Y7 VDD7 VSS dom_or2_hold1
X8 A8 B8 0 Y8 VDD8 VSS dom_or2_hold1
VDD1 VDD1 0 {vdd}
VDD2 VDD2 0 {vdd}
VDD3 VDD3 0 {vdd}
VDD4 VDD4 0 {vdd}
VDD5 VDD5 0 {vdd}
VDD6 VDD6 0 {vdd}
VDD7 VDD7 0 {vdd}
VDD8 VDD8 0 {vdd}
VB2 B2 0 {vdd}
VA3 A3 0 {vdd}
VA4 A4 0 {vdd}
VB4 B4 0 {vdd}
VB6 B6 0 {vdd}
VA7 A7 0 {vdd}
VA8 A8 0 {vdd}
VB8 B8 0 {vdd}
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
* Sources at 0 V deliver no power.
.meas dc state1_pw FIND par('-v(VDD1)*i(VDD1)*1e12') AT=0
.meas dc state2_pw FIND par('(-v(VDD2)*i(VDD2) - v(B2)*i(VB2))*1e12') AT=0
.meas dc state3_pw FIND par('(-v(VDD3)*i(VDD3) - v(A3)*i(VA3))*1e12') AT=0
.meas dc state4_pw FIND par('(-v(VDD4)*i(VDD4) - v(A4)*i(VA4) - v(B4)*i(VB4))*1e12') AT=0
.meas dc state5_pw FIND par('(-v(VDD5)*i(VDD5) - v(Y5)*i(VY5))*1e12') AT=0
.meas dc state6_pw FIND par('(-v(VDD6)*i(VDD6) - v(B6)*i(VB6) - v(Y6)*i(VY6))*1e12') AT=0
.meas dc state7_pw FIND par('(-v(VDD7)*i(VDD7) - v(A7)*i(VA7) - v(Y7)*i(VY7))*1e12') AT=0
.meas dc state8_pw FIND par('(-v(VDD8)*i(VDD8) - v(A8)*i(VA8) - v(B8)*i(VB8) - v(Y8)*i(VY8))*1e12') AT=0
.meas dc held0_pw PARAM='max(max(state1_pw, state2_pw), max(state3_pw, state4_pw))'
.meas dc held1_pw PARAM='max(max(state5_pw, state6_pw), max(state7_pw, state8_pw))'
.meas dc leak_pw PARAM='max(held0_pw, held1_pw)'

* HELD VALUES
.meas dc x1_v FIND v(x1.x) AT=0
.meas dc y1_v FIND v(Y1) AT=0
.meas dc x4_v FIND v(x4.x) AT=0
.meas dc y4_v FIND v(Y4) AT=0
.end
