set width(MN) 0.30
set width(MP) 2.00
