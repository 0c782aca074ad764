kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["hv_inv_x1"]
