library (broken) {
  cell (dom_width_garbled) {
    pin (CLK) {
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (constraint_template) {
          values ("0.31, 0.3x2, 0.33") ;
        }
      }
    }
  }
  cell (dom_setup_no_table) {
    pin (A) {
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_falling ;
      }
    }
  }
  cell (dom_width_no_values) {
    pin (CLK) {
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (constraint_template) {
        }
        fall_constraint (constraint_template) {
          values ("0.41, 0.42, 0.43") ;
        }
      }
    }
  }
  cell (dom_rising_hold) {
    pin (A) {
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (constraint_template) {
          values ("0.11, 0.12, 0.13") ;
        }
      }
    }
  }
  cell (dom_width_attribute) {
    pin (CLK) {
      min_pulse_width_high : 0.32 ;
    }
  }
}
