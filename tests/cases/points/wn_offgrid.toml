[widths]
wn = 0.503
wp = 1.0
nf = 2
