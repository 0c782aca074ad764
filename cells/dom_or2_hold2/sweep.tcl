set sweep(style) hold2
set sweep(fraction) 27
axis keeper {MK} {0.30 0.40 0.60}
axis footer {M3} {0.80 1.20 1.60}
axis pass {M6} {0.70 1.00 1.30}
axis output {M4 M5} {{2.40 1.40} {3.20 1.50} {4.00 1.60}}
axis foot_inverter {MFN MFP} {{1.00 0.80} {1.30 0.80} {1.60 1.00}}
axis precharge_width {M1} {0.35 0.60 1.00}
axis precharge_length {M1.length} {0.40 0.46 0.52}
