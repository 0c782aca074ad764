set sweep(style) hold2
set sweep(fraction) 3
axis keeper {MK} {0.30 0.40 0.60}
axis footer {M3} {0.80 1.20 1.60}
axis pass {M6} {0.70 1.00 1.30}
axis output {M4 M5} {{2.40 1.40} {3.20 1.50} {4.00 1.60}}
axis foot_inverter {MFN MFP} {{0.80 0.80} {1.00 1.00} {1.40 1.60}}
