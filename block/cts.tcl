# CLOCK TREE
# clock_tree_synthesis takes its slew limit from the buffer's own Liberty (0.4 ns) unless told
# otherwise, so the tree is characterised with the slow-hot Liberty, where the edges are
# slowest, and the least CLK max_transition of the cells.
read_liberty $slow_liberty
set_wire_rc -clock -layer Metal3
configure_cts_characterization -max_slew [expr {$clock_slew * 1e-9}]
clock_tree_synthesis -buf_list $clock_buffer -root_buf $clock_buffer -library $slow_library \
    -sink_clustering_enable -dont_use_dummy_load

# The buffers come after the power grid, so their supply pins join the global nets here
global_connect
detailed_placement
check_placement -verbose
