library (broken) {
  /* the cell below
  cell (hv_inv_x1) {
  }
}
