set width(MN) 1.00
set width(MN) 1.20
set width(MP) 2.00
