set width(M1) 1.00
set width(MK) 0.40
set width(MA) 1.00
set width(MB) 1.00
set width(M3) 1.20
set width(M4) 4.00
set width(M5) 1.20
set width(M6) 0.60
