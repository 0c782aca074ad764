set sweep(style) hold1
set sweep(fraction) 27
axis keeper {MK} {0.30 0.40 0.60}
axis footer {M3} {0.60 0.80 1.00}
axis data {MA MB} {{0.80 0.80} {1.00 1.00} {1.20 1.20}}
axis pass {M6} {0.60 0.80 1.00}
axis output_pmos {M4} {2.00 2.40 2.80}
axis output_nmos {M5} {1.10 1.16 1.22}
axis precharge_width {M1} {0.30 0.40 0.50}
