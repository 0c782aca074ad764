library (broken) {
  cell (hv_inv_x1) {
    pin (Y) {
      function : "!A ;
    }
  }
}
