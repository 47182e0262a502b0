v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname WN=@WN WP=@WP WNO=@WNO WPO=@WPO"
template="name=x1 WN=0.42 WP=0.55 WNO=0.50 WPO=1.00"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -10 80 -10 60 {}
L 4 10 80 10 60 {}
L 4 10 -80 10 -60 {}
L 4 -10 -80 -10 -60 {}
L 4 60 0 80 0 {}
L 4 -60 -28 -48 -20 {}
L 4 -48 -20 -60 -12 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLK dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=D dir=in}
B 5 -12.5 77.5 -7.5 82.5 {name=VGND dir=inout}
B 5 7.5 77.5 12.5 82.5 {name=VNB dir=inout}
B 5 7.5 -82.5 12.5 -77.5 {name=VPB dir=inout}
B 5 -12.5 -82.5 -7.5 -77.5 {name=VPWR dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=Q dir=out}
T {CLK} -55 -28 0 0 0.15 0.15 {}
T {D} -55 12 0 0 0.15 0.15 {}
T {VGND} -12 85 0 1 0.12 0.12 {}
T {VNB} 12 85 0 0 0.12 0.12 {}
T {VPB} 12 -95 0 0 0.12 0.12 {}
T {VPWR} -12 -95 0 1 0.12 0.12 {}
T {Q} 45 -8 0 0 0.15 0.15 {}
T {@symname} -60 -105 0 0 0.2 0.2 {}
T {@name} -60 90 0 0 0.2 0.2 {}
T {WN=@WN WP=@WP WNO=@WNO WPO=@WPO} -60 110 0 0 0.15 0.15 {}
