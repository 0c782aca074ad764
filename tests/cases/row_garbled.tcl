set row(site_width) 0.48
set row(height) six
