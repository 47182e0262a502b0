[widths]
wn = 0.50
wp = "wide"
nf = 2
