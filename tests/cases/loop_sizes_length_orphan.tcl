set width(M1) 1.00
set width(MK) 0.30
set length(MX) 0.40
