dom_or2_hold2 stopped bench, supply of a held 0 with the clock stopped low after a false evaluation
.include $ROOT/benches/options.inc

* The foot node floats after a false evaluation and moves by femtoamperes at
* tt_3p30V_25C, so this bench solves to far below the shared tolerances.
.option gmin=1e-18 abstol=1e-18 chgtol=1e-20

* CLOCK AND DATA
* One evaluation with A and B low, CLK high from 2.5 to 5 ns with 10 ps edges,
* then CLK stays low for the span. The span is long enough that the energy of
* the CLK fall adds under 1 pW to the mean at tt_3p30V_25C.
.param edge=10p stop=5n span=100m
VCLK CLK 0 PWL(0 0 {2.5n - edge/2} 0 {2.5n + edge/2} {vdd} {stop - edge/2} {vdd} {stop + edge/2} 0)
X1 0 0 CLK Y VDDC VSS dom_or2_hold2

* LOAD
* One hv_inv_x1 input on a supply of its own, so that VDDC feeds the cell alone
XL Y L VDDL VSS hv_inv_x1
VDDC VDDC 0 {vdd}
VDDL VDDL 0 {vdd}
VSS VSS 0 0

* HELD 0
* Each capacitor integrates while Y stays under VDD/2 after the CLK fall, one
* in microseconds and one in energy, so the ratio is the mean power over the
* time that the held 0 lasts.
Bheld 0 held I = time > stop && v(Y) < vdd/2 ? 1e6 : 0
Benergy 0 energy I = time > stop && v(Y) < vdd/2 ? -v(VDDC)*i(VDDC)*1e6 : 0
Cheld held 0 1
Cenergy energy 0 1
Rheld held 0 1e15
Renergy energy 0 1e15

.tran 10p {stop + span} 0 1u

* SUPPLY OF THE CELL
.meas tran held_us FIND v(held) AT={stop + span}
.meas tran energy_uj FIND v(energy) AT={stop + span}
.meas tran mean_pw PARAM='energy_uj/held_us*1e12'
.meas tran end_pw FIND par('-v(VDDC)*i(VDDC)*1e12') AT={stop + span}
.meas tran foot_end_v FIND v(x1.foot) AT={stop + span}
.meas tran y_end_v FIND v(Y) AT={stop + span}
.end
