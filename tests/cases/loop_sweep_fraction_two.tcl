set sweep(style) std
set sweep(fraction) 2
axis keeper {MK} {0.30 0.40 0.60}
axis footer {M3} {0.40 0.80 1.20}
axis output_pmos {M4} {1.00 1.60 2.80}
