# hv_tap also ends every row, so that the straps can stand on aligned tap columns
tapcell -tapcell_master $tap -endcap_master $tap -distance [expr {[dict get $row tap_pitch] / 2.0}]
