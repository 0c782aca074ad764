dom_or2_hold2 standby bench, DC operating point of each input and held state with CLK low
.include $ROOT/benches/options.inc

* STATES
* A and B are 00, 01, 10 and 11 in lanes 1 to 4, 5 to 8 and 9 to 12. Y is
* held at 0 in lanes 1 to 8 and at 1 in lanes 9 to 12.
X1 0 0 0 Y1 VDD1 VSS dom_or2_hold2
X2 0 B2 0 Y2 VDD2 VSS dom_or2_hold2
X3 A3 0 0 Y3 VDD3 VSS dom_or2_hold2
X4 A4 B4 0 Y4 VDD4 VSS dom_or2_hold2
X5 0 0 0 Y5 VDD5 VSS dom_or2_hold2
X6 0 B6 0 Y6 VDD6 VSS dom_or2_hold2
X7 A7 0 0 Y7 VDD7 VSS dom_or2_hold2
X8 A8 B8 0 Y8 VDD8 VSS dom_or2_hold2
X9 0 0 0 Y9 VDD9 VSS dom_or2_hold2
X10 0 B10 0 Y10 VDD10 VSS dom_or2_hold2
X11 A11 0 0 Y11 VDD11 VSS dom_or2_hold2
X12 A12 B12 0 Y12 VDD12 VSS dom_or2_hold2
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
VB2 B2 0 {vdd}
VA3 A3 0 {vdd}
VA4 A4 0 {vdd}
VB4 B4 0 {vdd}
VB6 B6 0 {vdd}
VA7 A7 0 {vdd}
VA8 A8 0 {vdd}
VB8 B8 0 {vdd}
VB10 B10 0 {vdd}
VA11 A11 0 {vdd}
VA12 A12 0 {vdd}
VB12 B12 0 {vdd}
VSS VSS 0 0

* HELD 0
* The foot node has two operating points with the inputs low. Lanes 1 to 4
* start it at 0, as a false evaluation leaves it, and lanes 5 to 8 at VDD,
* where MFK latches it after an input has risen with the clock stopped.
* With the foot high M6 is off and X floats, so sources pin X at VDD and Y
* at 0. M7B is off with Y low, so nothing fights the pin on X.
.nodeset v(x1.foot)=0 v(x2.foot)=0 v(x3.foot)=0 v(x4.foot)=0
.nodeset v(x5.foot)={vdd} v(x6.foot)={vdd} v(x7.foot)={vdd} v(x8.foot)={vdd}
VX1 x1.x 0 {vdd}
VX2 x2.x 0 {vdd}
VX3 x3.x 0 {vdd}
VX4 x4.x 0 {vdd}
VX5 x5.x 0 {vdd}
VX6 x6.x 0 {vdd}
VX7 x7.x 0 {vdd}
VX8 x8.x 0 {vdd}
VY1 Y1 0 0
VY2 Y2 0 0
VY3 Y3 0 0
VY4 Y4 0 0
VY5 Y5 0 0
VY6 Y6 0 0
VY7 Y7 0 0
VY8 Y8 0 0

* HELD 1
* MFK holds the foot node at VDD and M7B with M7 hold X at 0, so only Y,
* which floats between two off devices, is pinned.
.nodeset v(x9.foot)={vdd} v(x10.foot)={vdd} v(x11.foot)={vdd} v(x12.foot)={vdd}
.nodeset v(x9.x)=0 v(x10.x)=0 v(x11.x)=0 v(x12.x)=0
VY9 Y9 0 {vdd}
VY10 Y10 0 {vdd}
VY11 Y11 0 {vdd}
VY12 Y12 0 {vdd}

* One point of a sweep of an unconnected source gives the operating point
* to .meas.
Vsweep sweep 0 0
.dc Vsweep 0 1 1

* POWER OF EVERY SOURCE
* Sources at 0 V deliver no power.
.meas dc state1_pw FIND par('(-v(VDD1)*i(VDD1) - v(x1.x)*i(VX1))*1e12') AT=0
.meas dc state2_pw FIND par('(-v(VDD2)*i(VDD2) - v(B2)*i(VB2) - v(x2.x)*i(VX2))*1e12') AT=0
.meas dc state3_pw FIND par('(-v(VDD3)*i(VDD3) - v(A3)*i(VA3) - v(x3.x)*i(VX3))*1e12') AT=0
.meas dc state4_pw FIND par('(-v(VDD4)*i(VDD4) - v(A4)*i(VA4) - v(B4)*i(VB4) - v(x4.x)*i(VX4))*1e12') AT=0
.meas dc state5_pw FIND par('(-v(VDD5)*i(VDD5) - v(x5.x)*i(VX5))*1e12') AT=0
.meas dc state6_pw FIND par('(-v(VDD6)*i(VDD6) - v(B6)*i(VB6) - v(x6.x)*i(VX6))*1e12') AT=0
.meas dc state7_pw FIND par('(-v(VDD7)*i(VDD7) - v(A7)*i(VA7) - v(x7.x)*i(VX7))*1e12') AT=0
.meas dc state8_pw FIND par('(-v(VDD8)*i(VDD8) - v(A8)*i(VA8) - v(B8)*i(VB8) - v(x8.x)*i(VX8))*1e12') AT=0
.meas dc state9_pw FIND par('(-v(VDD9)*i(VDD9) - v(Y9)*i(VY9))*1e12') AT=0
.meas dc state10_pw FIND par('(-v(VDD10)*i(VDD10) - v(B10)*i(VB10) - v(Y10)*i(VY10))*1e12') AT=0
.meas dc state11_pw FIND par('(-v(VDD11)*i(VDD11) - v(A11)*i(VA11) - v(Y11)*i(VY11))*1e12') AT=0
.meas dc state12_pw FIND par('(-v(VDD12)*i(VDD12) - v(A12)*i(VA12) - v(B12)*i(VB12) - v(Y12)*i(VY12))*1e12') AT=0
.meas dc held0_pw PARAM='max(max(max(state1_pw, state2_pw), max(state3_pw, state4_pw)), max(max(state5_pw, state6_pw), max(state7_pw, state8_pw)))'
.meas dc held1_pw PARAM='max(max(state9_pw, state10_pw), max(state11_pw, state12_pw))'
.meas dc leak_pw PARAM='max(held0_pw, held1_pw)'

* HELD VALUES
.meas dc foot1_v FIND v(x1.foot) AT=0
.meas dc foot5_v FIND v(x5.foot) AT=0
.meas dc foot9_v FIND v(x9.foot) AT=0
.meas dc x9_v FIND v(x9.x) AT=0
.end
