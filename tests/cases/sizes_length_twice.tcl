set width(MN) 1.00
set width(MP) 2.00
set length(MN) 0.45
set length(MN) 0.50
