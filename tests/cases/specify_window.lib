library (window) {
  cell (dom_window) {
    pin (CLK) {
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (constraint_template) {
          values ("0.31, 0.32, 0.33") ;
        }
        fall_constraint (constraint_template) {
          values ("0.41, 0.42, 0.43") ;
        }
      }
    }
    pin (A) {
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        fall_constraint (constraint_template) {
          values ("0.11, 0.12, 0.13") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_falling ;
        rise_constraint (constraint_template) {
          values ("0.21, 0.22, 0.23") ;
        }
      }
    }
    pin (Y) {
      timing () {
        related_pin : "CLK" ;
        timing_type : combinational ;
        cell_rise (delay_template) {
          values ("0.51, 0.52", \
            "0.53, 0.54") ;
        }
      }
    }
  }
}
