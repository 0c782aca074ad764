set width(MN) 4.00
set width(MP) 8.00
