library (broken) {
  cell (hv_inv_x1) {
    pin (Y) {
      timing () {
        related_pin : "A" ;
        timing_type : combinational ;
        cell_rise (delay_template) {
          values ("0.1, 0.2", "0.3, x0.4") ;
        }
      }
    }
  }
}
