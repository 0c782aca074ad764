set width(MN) 1.00
set width(MP) 2.00
set length(MX) 0.45
