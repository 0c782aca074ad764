set sweep(style) hold1
set sweep(fraction) 27
axis keeper {MK} {0.30 0.40 0.60}
axis footer {M3} {0.80 1.20 1.60}
axis pass {M6} {0.45 0.60 0.80}
axis output_pmos {M4} {2.40 3.20 4.00}
axis output_nmos {M5} {0.90 1.20 1.60}
axis precharge_width {M1} {0.35 0.60 1.00}
axis precharge_length {M1.length} {0.40 0.46 0.52}
