[widths]
wn = 0.50
wp = 1.0
nf = 2
wx = 3
