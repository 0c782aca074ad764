kind = "cells"

[[spec]]
name = "dom_or2_hold1_retention"
figure = "dom_or2_hold1_retention.retention_us"
min = 20
at = {temp = ["hot"]}
