[widths]
wn = 0.90
wp = 1.0
nf = 2
