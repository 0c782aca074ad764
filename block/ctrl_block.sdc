# CLOCK
create_clock -name CLK -period 5.0 [get_ports CLK]
set_input_transition 0.1 [get_ports CLK]

# INPUTS AND OUTPUTS
# Requests change 1.5 ns after CLK falls at the port, after the hold of dom_or2_hold2 at every
# corner behind the clock tree (0.45 ns later at ss)
set requests [get_ports {req* urgent0 urgent1 fault arm}]
set_input_delay 1.5 -clock CLK -clock_fall $requests
set_input_transition 0.2 $requests
set_output_delay 1.0 -clock CLK [get_ports {wake urgent alarm trip}]
set_load 0.02 [get_ports {wake urgent alarm trip}]

# HELD CELL SETUP
# OpenSTA checks non_seq_setup_rising against the CLK rise of the cycle that
# launched the data, so data launched at the fall is moved on to the next rise.
set held_inputs [get_pins {u_wake/A u_wake/B u_wake/C u_wake/D u_urgent/A u_urgent/B u_fault/A u_trip/A u_trip/B}]
set_multicycle_path -setup -fall_from [get_clocks CLK] -rise_to [get_clocks CLK] -to $held_inputs 2
set_multicycle_path -hold -fall_from [get_clocks CLK] -rise_to [get_clocks CLK] -to $held_inputs 1
