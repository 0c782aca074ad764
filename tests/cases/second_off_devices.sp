hv_inv_x1 off devices alone at VGS = 0 and VDS = VDD, second simulation
.lib {MODELS} mos_tt
.include {OPTIONS}
.temp 25
.param vdd=3.3

* The extracted netlist sets pre_layout=0, and the kit's schematic default of 1
* nearly doubles this PMOS's leakage, so the devices alone take 0 as well.

* OFF NMOS OF A LOW INPUT
VDDN DN 0 {vdd}
XMN DN 0 0 0 sg13_hv_nmos w={NWIDTH} l={NLENGTH} pre_layout=0

* OFF PMOS OF A HIGH INPUT
VDDP SP 0 {vdd}
XMP 0 SP SP SP sg13_hv_pmos w={PWIDTH} l={PLENGTH} pre_layout=0

Vsweep sweep 0 0
.dc Vsweep 0 1 1
.meas dc nmos_pw FIND par('-v(DN)*i(VDDN)*1e12') AT=0
.meas dc pmos_pw FIND par('-v(SP)*i(VDDP)*1e12') AT=0
.end
