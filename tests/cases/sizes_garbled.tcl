set width(MN) 1.00
set width(MP) 2.0x
