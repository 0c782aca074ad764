set width(MN) 1.00
set width(MP) 1.00
set width(MD) 0.30
