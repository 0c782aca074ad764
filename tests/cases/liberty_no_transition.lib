library (cases) {
  /* hv_inv_x1 states its A to Y delays but no transitions */
  lu_table_template (delay_template) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.02, 0.1") ;
    index_2 ("0.002, 0.03") ;
  }
  cell (hv_inv_x1) {
    pin (A) {
      direction : input ;
      capacitance : 0.001 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_template) {
          values ("0.01, 0.02", "0.03, 0.04") ;
        }
        cell_fall (delay_template) {
          values ("0.01, 0.02", "0.03, 0.04") ;
        }
      }
    }
  }
}
