v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname WN=@WN WP=@WP NF=@NF"
template="name=x1 WN=0.50 WP=1.00 NF=2"
}
V {}
S {}
E {}
L 4 -60 0 -30 0 {}
L 4 40 0 60 0 {}
L 4 -30 -25 -30 25 {}
L 4 -30 -25 30 0 {}
L 4 -30 25 30 0 {}
L 4 -10 -40 -10 -16.67 {}
L 4 -10 16.67 -10 40 {}
L 4 10 -40 10 -8.33 {}
L 4 10 8.33 10 40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 -12.5 37.5 -7.5 42.5 {name=VGND dir=inout}
B 5 7.5 37.5 12.5 42.5 {name=VNB dir=inout}
B 5 7.5 -42.5 12.5 -37.5 {name=VPB dir=inout}
B 5 -12.5 -42.5 -7.5 -37.5 {name=VPWR dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
A 4 35 0 5 180 360 {}
T {A} -55 -15 0 0 0.15 0.15 {}
T {Y} 45 -15 0 0 0.15 0.15 {}
T {VPWR} -12 -55 0 1 0.12 0.12 {}
T {VPB} 12 -55 0 0 0.12 0.12 {}
T {VGND} -12 45 0 1 0.12 0.12 {}
T {VNB} 12 45 0 0 0.12 0.12 {}
T {@symname} -30 -75 0 0 0.2 0.2 {}
T {@name} -30 55 0 0 0.2 0.2 {}
T {WN=@WN WP=@WP NF=@NF} -30 70 0 0 0.15 0.15 {}
