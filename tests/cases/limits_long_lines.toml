kind = "cells"

[library]
cells = [
    "dom_or2_hold1",
]

[[corner]]   # typical
name = "tt_3p30V_25C"
process = "tt"
vdd = 3.3    # V
temp = 25
lib = ["lib/hvlib_tt_3p30V_25C.lib"]

[[spec]]
name = "dom_or2_hold1_retention_typical"
figure = "dom_or2_hold1_retention.retention_us"
min = 100    # us
corners = [
    "tt_3p30V_25C",    # typical only
    "ff_3p60V_125C",
]
at = {temp = [125]}
stretch = true
