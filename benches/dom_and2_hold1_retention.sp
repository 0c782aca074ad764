dom_and2_hold1 retention bench, Y held high with the clock stopped low
.include $ROOT/benches/options.inc
.include $ROOT/benches/held_timing.inc

* CLOCK AND DATA
* Every lane evaluates once with Y rising and stops CLK low with its fall
* centred on 5 ns. The inputs drop at the hold_falling time of the slowest
* CLK slew point. Lanes 3 and 4 run both CLK edges at that slew.
.param edge=10p stop=5n span=1m
.param slow=dom_and2_hold1_slow_ramp hold=dom_and2_hold1_hold_falling
.param setup=dom_and2_hold1_setup_falling
.param on_a=dom_and2_hold1_setup_on_a on_b=dom_and2_hold1_setup_on_b
.param side_a=dom_and2_hold1_setup_side_a side_b=dom_and2_hold1_setup_side_b
.param pulse=dom_and2_hold1_pulse_high
.param drop={stop + hold}

* 1 a 10 ps CLK fall
VCLK1 CLK1 0 PWL(0 0 {2.5n - edge/2} 0 {2.5n + edge/2} {vdd} {stop - edge/2} {vdd} {stop + edge/2} 0)
VIN1 IN1 0 PWL(0 0 {1n - edge/2} 0 {1n + edge/2} {vdd} {drop - edge/2} {vdd} {drop + edge/2} 0)
X1 IN1 IN1 CLK1 Y1 VDD VSS dom_and2_hold1

* 2 the slowest CLK fall
VCLK2 CLK2 0 PWL(0 0 {2.5n - edge/2} 0 {2.5n + edge/2} {vdd} {stop - slow/2} {vdd} {stop + slow/2} 0)
VIN2 IN2 0 PWL(0 0 {1n - edge/2} 0 {1n + edge/2} {vdd} {drop - edge/2} {vdd} {drop + edge/2} 0)
X2 IN2 IN2 CLK2 Y2 VDD VSS dom_and2_hold1

* 3 the input with the longer setup_falling rising at it, the other high from 1 ns
VCLK3 CLK3 0 PWL(0 0 {2.5n - slow/2} 0 {2.5n + slow/2} {vdd} {stop - slow/2} {vdd} {stop + slow/2} 0)
VIN3 IN3 0 PWL(0 0 {stop - setup - edge/2} 0 {stop - setup + edge/2} {vdd} {drop - edge/2} {vdd} {drop + edge/2} 0)
VSIDE3 SIDE3 0 PWL(0 0 {1n - edge/2} 0 {1n + edge/2} {vdd} {drop - edge/2} {vdd} {drop + edge/2} 0)
BA3 A3 0 V = on_a*v(IN3) + side_a*v(SIDE3)
BB3 B3 0 V = on_b*v(IN3) + side_b*v(SIDE3)
X3 A3 B3 CLK3 Y3 VDD VSS dom_and2_hold1

* 4 a CLK high pulse of min_pulse_width_high with A and B high
VCLK4 CLK4 0 PWL(0 0 {stop - pulse - slow/2} 0 {stop - pulse + slow/2} {vdd} {stop - slow/2} {vdd} {stop + slow/2} 0)
VIN4 IN4 0 PWL(0 0 {1n - edge/2} 0 {1n + edge/2} {vdd} {drop - edge/2} {vdd} {drop + edge/2} 0)
X4 IN4 IN4 CLK4 Y4 VDD VSS dom_and2_hold1

* LOADS
XL1 Y1 L1 VDD VSS hv_inv_x1
XL2 Y2 L2 VDD VSS hv_inv_x1
XL3 Y3 L3 VDD VSS hv_inv_x1
XL4 Y4 L4 VDD VSS hv_inv_x1
VDD VDD 0 {vdd}
VSS VSS 0 0

* TIME HELD
* Each capacitor integrates 1 V per microsecond while Y stays above VDD/2
* after the stop, so a lane that never reaches the held state reads 0.
Bheld1 0 held1 I = time > stop && v(Y1) > vdd/2 ? 1e6 : 0
Bheld2 0 held2 I = time > stop && v(Y2) > vdd/2 ? 1e6 : 0
Bheld3 0 held3 I = time > stop && v(Y3) > vdd/2 ? 1e6 : 0
Bheld4 0 held4 I = time > stop && v(Y4) > vdd/2 ? 1e6 : 0
Cheld1 held1 0 1
Cheld2 held2 0 1
Cheld3 held3 0 1
Cheld4 held4 0 1
Rheld1 held1 0 1e15
Rheld2 held2 0 1e15
Rheld3 held3 0 1e15
Rheld4 held4 0 1e15

.tran 10p {stop + span} 0 100n

* RETENTION
* A lane whose Y is still above VDD/2 at the end reads 1000, the lower bound.
.meas tran held1_us FIND v(held1) AT={stop + span}
.meas tran held2_us FIND v(held2) AT={stop + span}
.meas tran held3_us FIND v(held3) AT={stop + span}
.meas tran held4_us FIND v(held4) AT={stop + span}
.meas tran end1_v FIND v(Y1) AT={stop + span}
.meas tran end2_v FIND v(Y2) AT={stop + span}
.meas tran end3_v FIND v(Y3) AT={stop + span}
.meas tran end4_v FIND v(Y4) AT={stop + span}
.meas tran lane1_us PARAM='end1_v > vdd/2 ? 1000 : held1_us'
.meas tran lane2_us PARAM='end2_v > vdd/2 ? 1000 : held2_us'
.meas tran lane3_us PARAM='end3_v > vdd/2 ? 1000 : held3_us'
.meas tran lane4_us PARAM='end4_v > vdd/2 ? 1000 : held4_us'
.meas tran retention_us PARAM='min(min(lane1_us, lane2_us), min(lane3_us, lane4_us))'
.end
