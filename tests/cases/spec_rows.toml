kind = "cells"

[[spec]]
name = "hv_inv_x1_standby"
figure = "hv_inv_x1_standby.leak_pw"
max = 3000
unit = "pW"

[[spec]]
name = "hv_inv_x1_standby_typical"
figure = "hv_inv_x1_standby.leak_pw"
max = 10
unit = "pW"
corners = ["tt_3p30V_25C"]

[[spec]]
name = "dom_or2_hold1_retention"
figure = "dom_or2_hold1_retention.retention_us"
min = 20
unit = "us"
at = {temp = [125]}

[[spec]]
name = "dom_or2_hold1_retention_mismatch"
figure = "dom_or2_hold1_retention.retention_us"
min = 20
unit = "us"
corners = ["ff_3p60V_125C"]
samples = 20
