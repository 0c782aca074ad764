dom_or2_std standby bench, DC operating point of each input state with CLK low
.include $ROOT/benches/options.inc

* STATES
* A and B are 00, 01, 10 and 11 in lanes 1 to 4.
X1 0 0 0 Y1 VDD1 VSS dom_or2_std
X2 0 B2 0 Y2 VDD2 VSS dom_or2_std
X3 A3 0 0 Y3 VDD3 VSS dom_or2_std
X4 A4 B4 0 Y4 VDD4 VSS dom_or2_std
VDD1 VDD1 0 {vdd}
VDD2 VDD2 0 {vdd}
VDD3 VDD3 0 {vdd}
VDD4 VDD4 0 {vdd}
VB2 B2 0 {vdd}
VA3 A3 0 {vdd}
VA4 A4 0 {vdd}
VB4 B4 0 {vdd}
VSS VSS 0 0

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
.meas dc leak_pw PARAM='max(max(state1_pw, state2_pw), max(state3_pw, state4_pw))'
.end
