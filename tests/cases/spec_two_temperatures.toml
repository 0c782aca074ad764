kind = "cells"

[[spec]]
name = "dom_or2_hold1_retention"
figure = "dom_or2_hold1_retention.retention_us"
min = 20
at = {temp = [125]}

[[spec]]
name = "dom_or2_hold2_retention"
figure = "dom_or2_hold2_retention.retention_us"
min = 20
at = {temp = [85]}
