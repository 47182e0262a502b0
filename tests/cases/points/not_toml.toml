[widths
wn = 0.5
