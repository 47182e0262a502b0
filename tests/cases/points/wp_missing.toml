[widths]
wn = 0.50
nf = 2
