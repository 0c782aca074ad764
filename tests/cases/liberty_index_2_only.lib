library (cases) {
  lu_table_template (delay_template) {
    variable_2 : total_output_net_capacitance ;
    index_2 ("0.002, 0.01") ;
  }
}
