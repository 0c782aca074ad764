library (broken) {
  cell (hv_inv_x1) {
    pin (A) {
      capacitance : 0.005 ;
    }
