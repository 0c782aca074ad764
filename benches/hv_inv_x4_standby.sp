hv_inv_x4 standby bench, DC operating point of each input state
.include $ROOT/benches/options.inc

* STATES
* 1 A low, 2 A high
X1 0 Y1 VDD1 VSS hv_inv_x4
X2 A2 Y2 VDD2 VSS hv_inv_x4
VDD1 VDD1 0 {vdd}
VDD2 VDD2 0 {vdd}
VA2 A2 0 {vdd}
VSS VSS 0 0

* One point of a sweep of an unconnected source gives the operating point
* to .meas.
Vsweep sweep 0 0
.dc Vsweep 0 1 1

* POWER OF EVERY SOURCE
* Sources at 0 V deliver no power.
.meas dc state1_pw FIND par('-v(VDD1)*i(VDD1)*1e12') AT=0
.meas dc state2_pw FIND par('(-v(VDD2)*i(VDD2) - v(A2)*i(VA2))*1e12') AT=0
.meas dc leak_pw PARAM='max(state1_pw, state2_pw)'
.end
