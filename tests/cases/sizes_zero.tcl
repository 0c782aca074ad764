set width(MN) 0
set width(MP) 2.00
