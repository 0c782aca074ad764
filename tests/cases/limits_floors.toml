kind = "cells"

[[spec]]
name = "dom_or2_hold1_retention"
figure = "dom_or2_hold1_retention.retention_us"
min = 20

[[spec]]
name = "dom_or2_hold1_retention_typical"
figure = "dom_or2_hold1_retention.retention_us"
min = 100
corners = ["tt_3p30V_25C"]

[[spec]]
name = "dom_or2_hold2_retention_typical"
figure = "dom_or2_hold2_retention.retention_us"
min = 100
corners = ["tt_3p30V_25C"]

[[spec]]
name = "dom_or2_hold2_retention"
figure = "dom_or2_hold2_retention.retention_us"
min = 20

[[spec]]
name = "dom_or4_hold1_retention"
figure = "dom_or4_hold1_retention.retention_us"
unit = "us"
