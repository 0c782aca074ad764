set row(site_width) 0.48
set row(psd_bottom) 2.95
