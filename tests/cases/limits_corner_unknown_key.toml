kind = "cells"

[[corner]]
name = "tt_3p30V_25C"
process = "tt"
vdd = 3.3
temp = 25
res = "high"
