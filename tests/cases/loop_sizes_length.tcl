set width(M1) 1.00
set length(M1) 0.40
set width(MK) 0.30
set width(MA) 1.00
set width(MB) 1.00
set width(M3) 0.40
set width(M4) 1.60
set width(M5) 0.60
