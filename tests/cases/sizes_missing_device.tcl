set width(MN) 1.00
