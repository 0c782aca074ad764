set width(M1) 1.00
set width(MK) one
