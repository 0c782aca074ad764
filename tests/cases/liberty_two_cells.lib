library (cases) {
  /* B belongs to the second cell only */
  cell (first) {
    pin (A) {
      capacitance : 0.001 ;
    }
  }
  cell (second) {
    pin (B) {
      capacitance : 0.002 ;
    }
  }
}
