kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "dom_or2_std_delay"
figure = "dom_or2_std_paper.delay_ps"
max = 1200
unit = "ps"

[[spec]]
name = "dom_or2_std_standby"
figure = "dom_or2_std_standby.leak_pw"
max = 4890
unit = "pW"

[[spec]]
name = "dom_or2_std_standby_typical"
figure = "dom_or2_std_standby.leak_pw"
max = 10
unit = "pW"
corners = ["tt_3p30V_25C"]
