kind = "cells"

[[spec]]
name = "dom_or2_std_delay"
figure = "dom_or2_std_paper.delay_ps"
max = "1200"
