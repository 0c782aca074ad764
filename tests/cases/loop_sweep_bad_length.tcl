set sweep(style) std
set sweep(fraction) 1
axis precharge_length {M1.len} {0.40 0.50 0.58}
