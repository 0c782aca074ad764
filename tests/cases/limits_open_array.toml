kind = "cells"

[[spec]]
name = "dom_or2_hold1_retention_typical"
figure = "dom_or2_hold1_retention.retention_us"
min = 100
corners = ["tt_3p30V_25C",
