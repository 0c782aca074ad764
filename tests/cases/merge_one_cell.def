VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN merge_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 5760 6300 ) ;
COMPONENTS 1 ;
    - u1 hv_inv_x1 + PLACED ( 0 0 ) N ;
END COMPONENTS
END DESIGN
