hv_tiehilo standby bench, DC operating point with HI and LO open
.include $ROOT/benches/options.inc

X1 HI LO VDD VSS hv_tiehilo
VDD VDD 0 {vdd}
VSS VSS 0 0

* POWER AND LEVELS
* The operating point is taken with op, not as one point of a .dc sweep as in
* the other standby benches. No channel of the cell carries current in this
* state, and the .dc point did not converge at tt_3p30V_25C, where ngspice's
* fallback left about 65 pW in its gmin shunts.
.control
op
let leak_pw = -v(VDD)*i(VDD)*1e12
let hi_v = v(HI)
let lo_v = v(LO)
print leak_pw hi_v lo_v
.endc
.end
