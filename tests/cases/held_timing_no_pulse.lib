library (cases) {
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  lu_table_template (constraint_template) {
    variable_1 : related_pin_transition ;
    index_1 ("0.02, 0.1, 0.4") ;
  }
  cell (dom_or2_hold2) {
    pin (CLK) {
      direction : input ;
      max_transition : 0.4 ;
    }
    pin (A) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_falling ;
        fall_constraint (constraint_template) {
          values ("0.1, 0.2, 0.6") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_falling ;
        rise_constraint (constraint_template) {
          values ("0.1, 0.2, 0.31") ;
        }
      }
    }
    pin (B) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_falling ;
        fall_constraint (constraint_template) {
          values ("0.1, 0.2, 0.5") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_falling ;
        rise_constraint (constraint_template) {
          values ("0.1, 0.2, 0.29") ;
        }
      }
    }
  }
}
