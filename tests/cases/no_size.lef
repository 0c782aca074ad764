VERSION 5.7 ;
MACRO hv_inv_x1
  CLASS CORE ;
END hv_inv_x1
