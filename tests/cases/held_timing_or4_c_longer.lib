library (cases) {
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  lu_table_template (constraint_template) {
    variable_1 : related_pin_transition ;
    index_1 ("0.02, 0.1, 0.4") ;
  }
  cell (dom_or4_hold1) {
    pin (CLK) {
      direction : input ;
      max_transition : 0.1 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (constraint_template) {
          values ("0.17, 0.2, 0.3") ;
        }
      }
    }
    pin (A) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_falling ;
        rise_constraint (constraint_template) {
          values ("0.1, 0.25, 0.6") ;
        }
      }
    }
    pin (B) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_falling ;
        rise_constraint (constraint_template) {
          values ("0.1, 0.31, 0.6") ;
        }
      }
    }
    pin (C) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_falling ;
        rise_constraint (constraint_template) {
          values ("0.1, 0.4, 0.6") ;
        }
      }
    }
    pin (D) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_falling ;
        rise_constraint (constraint_template) {
          values ("0.1, 0.39, 0.6") ;
        }
      }
    }
  }
}
