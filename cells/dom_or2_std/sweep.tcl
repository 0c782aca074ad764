set sweep(style) std
set sweep(fraction) 9
axis keeper {MK} {0.30 0.40 0.60}
axis footer {M3} {0.40 0.80 1.20}
axis output_pmos {M4} {1.00 1.60 2.80}
axis output_nmos {M5} {0.40 0.60 1.00}
axis precharge_width {M1} {0.35 0.60 1.00}
axis precharge_length {M1.length} {0.40 0.46 0.52}
