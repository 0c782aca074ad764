set width(MN) 0.29
set width(MP) 2.00
