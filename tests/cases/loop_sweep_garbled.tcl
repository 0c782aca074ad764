set sweep(style) std
set sweep(fraction) 1
axis keeper MK 0.30 0.40 0.60
