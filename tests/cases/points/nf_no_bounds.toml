[widths]
wn = 0.50
wp = 1.0
nf = 2

[bounds]
wn = [0.42, 0.515]
wp = [0.42, 1.00]
