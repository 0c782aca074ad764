# TABLE AXES OF THE LIBRARY
# Input slews stop at the largest transition limit (400 ps). A held cell may set a
# smaller CLK limit, which must be a point of the constraint tables.
set tables(slews) {0.02 0.05 0.1 0.2 0.4}
set tables(loads) {0.002 0.01 0.03 0.1 0.2}
set tables(clock_slews) {0.02 0.1 0.4}

# THRESHOLDS, IN PERCENT OF VDD
set tables(slew_lower) 20
set tables(slew_upper) 80
set tables(delay) 50

# CONSTRAINT JUDGEMENT
set tables(pushout) 0.10
set tables(glitch) 0.10
set tables(held_band) 0.10
set tables(resolution_ps) 2
set tables(scan_ps) 100
# Constraint trials step at most 10 ps. With 50 ps steps Y crossed VDD/2 5 ps late at 100 fF,
# which moved the low pulse of dom_or2_hold2 by 3 ps.
set tables(trial_step_ps) 10

# TIMELINES
# Edges that only lead up to a measurement have the quick slew, in ns, and the phases
# between them last the lead time, in ns, whatever the load.
set tables(quick) 0.05
set tables(lead) 1.0

# A held cell's side inputs rise in precharge this long, in ns, before the CLK rise of its
# clock lanes. dom_or2_hold2's long foot keeper takes a few ns to pull the foot node up its
# last volt, and its CLK to Y rise is slowest once it has.
set tables(settle) 10.0
