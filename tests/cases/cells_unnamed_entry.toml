[[cell]]
ports = "A Y VDD VSS"
name = "hv_inv_x1"
