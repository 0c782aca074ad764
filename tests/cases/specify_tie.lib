library (specify_tie) {
  cell (hv_tiehilo) {
    area : 18.144 ;
    cell_leakage_power : 1.89627e-05 ;
    pin (HI) {
      direction : output ;
      function : "1" ;
    }
    pin (LO) {
      direction : output ;
      function : "0" ;
    }
  }
}
