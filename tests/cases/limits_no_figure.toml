kind = "cells"

[[spec]]
name = "dom_or2_std_delay"
max = 1200
