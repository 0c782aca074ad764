# SITE AND ROW
set row(site_width) 0.48
set row(height) 6.30
set row(rail_width) 0.44
set row(track_offset) 0.24
set row(track_pitch) 0.48
set row(metal1_side) 0.11

# DEVICE BANDS
set row(nmos_bottom) 0.40
set row(nmos_top) 2.00
set row(pmos_bottom) 3.90
set row(pmos_top) 5.90
set row(gate_nmos) 0.45
set row(gate_pmos) 0.40

# ROUTING GAP
set row(gap_first_row) 2.24
set row(gap_row_pitch) 0.34
set row(gap_rows) 5

# WELL AND IMPLANT BANDS
set row(nwell_bottom) 2.95
set row(nwell_above_top) 0.80
set row(nwell_beyond_side) 0.30
set row(psd_bottom) 2.95
set row(activ_inside) 0.27

# TAPS
set row(tap_pitch) 36.0
