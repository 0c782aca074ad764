set width(MN1) 1.00
set width(MP1) 2.00
set width(MN2) 2.00
set width(MP2) 4.00
