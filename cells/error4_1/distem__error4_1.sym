v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname WN=@WN WP=@WP WNO=@WNO WPO=@WPO"
template="name=x1 WN=0.42 WP=0.42 WNO=0.42 WPO=1.00"
}
V {}
S {}
E {}
L 4 -80 -30 -40 -30 {}
L 4 -80 -10 -36 -10 {}
L 4 -80 10 -36 10 {}
L 4 -80 30 -40 30 {}
L 4 40 0 80 0 {}
A 4 -95 0 60 -30 60 {}
A 4 -45 40 80 30 60 {}
A 4 -45 -40 80 270 60 {}
L 4 -10 -60 -10 -40 {}
L 4 10 -60 10 -40 {}
L 4 -10 40 -10 60 {}
L 4 10 40 10 60 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=A dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=B dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=C dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=D dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=X dir=out}
B 5 -12.5 57.5 -7.5 62.5 {name=VGND dir=inout}
B 5 7.5 57.5 12.5 62.5 {name=VNB dir=inout}
B 5 7.5 -62.5 12.5 -57.5 {name=VPB dir=inout}
B 5 -12.5 -62.5 -7.5 -57.5 {name=VPWR dir=inout}
T {A} -75 -45 0 0 0.15 0.15 {}
T {B} -75 -25 0 0 0.15 0.15 {}
T {C} -75 -5 0 0 0.15 0.15 {}
T {D} -75 15 0 0 0.15 0.15 {}
T {X} 60 -15 0 0 0.15 0.15 {}
T {VPWR} -12 -75 0 1 0.12 0.12 {}
T {VPB} 12 -75 0 0 0.12 0.12 {}
T {VGND} -12 65 0 1 0.12 0.12 {}
T {VNB} 12 65 0 0 0.12 0.12 {}
T {@symname} -40 -95 0 0 0.2 0.2 {}
T {@name} -40 75 0 0 0.2 0.2 {}
T {WN=@WN WP=@WP WNO=@WNO WPO=@WPO} -40 90 0 0 0.15 0.15 {}
