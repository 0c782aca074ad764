set sweep(style) std
set sweep(fraction) 1
axis precharge_width {M1} {0.35 0.60 1.00}
axis precharge_length {M1.length} {0.40 0.50 0.58}
