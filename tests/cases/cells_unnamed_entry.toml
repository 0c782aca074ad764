[[cell]]
ports = "A Y VDD VSS"
