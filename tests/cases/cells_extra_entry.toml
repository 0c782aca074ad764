[[cell]]
name = "hv_inv_x1"
ports = "A Y VDD VSS"

[[cell]]
name = "dom_or9_hold1"
ports = "A Y VDD VSS"
