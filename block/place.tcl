# Pins go where the placed cells want them, then the cells follow the pins
global_placement -skip_io -density 0.6
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 2
global_placement -density 0.6
detailed_placement
check_placement -verbose
