set sweep(style) hold2
set sweep(fraction) 1
axis keeper {MK} {0.30 0.40 0.60}
axis output {M4 M5} {{2.40 1.20} {3.20 1.40} {4.00 1.60}}
