v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {distem__error4_1: LVS reference. X = A | B | C | D, the error merge: a NOR4 and an output inverter, 10 devices,
nfet_01v8_lvt (W=WN, output WNO) and pfet_01v8 (W=WP, output WPO), L=0.15 um, nf=1.
NOR4: MN1..MN4 in parallel from XN to VGND; MP1..MP4 in series VPWR - A - B - C - D - XN (A by the rail, D by XN,
as in the kit's or4). Output inverter MN5/MP5: XN -> X. MNi/MPi with the same i share a gate (one column each).} -420 -420 0 0 0.25 0.25 {}
C {ipin.sym} -420 -250 0 0 {name=p1 lab=A}
C {ipin.sym} -420 -220 0 0 {name=p2 lab=B}
C {ipin.sym} -420 -190 0 0 {name=p3 lab=C}
C {ipin.sym} -420 -160 0 0 {name=p4 lab=D}
C {opin.sym} -300 -130 0 0 {name=p5 lab=X}
C {iopin.sym} -300 -100 0 1 {name=p6 lab=VPWR}
C {iopin.sym} -300 -70 0 1 {name=p7 lab=VGND}
C {iopin.sym} -300 -40 0 1 {name=p8 lab=VPB}
C {iopin.sym} -300 -10 0 1 {name=p9 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MP1
W=WP
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N -20 -80 -40 -80 {lab=A}
C {lab_pin.sym} -40 -80 0 0 {name=l1 sig_type=std_logic lab=A}
N 20 -80 40 -80 {lab=VPB}
C {lab_pin.sym} 40 -80 0 1 {name=l2 sig_type=std_logic lab=VPB}
N 20 -110 20 -130 {lab=VPWR}
C {lab_pin.sym} 20 -130 1 0 {name=l3 sig_type=std_logic lab=VPWR}
N 20 -50 20 -30 {lab=n1}
C {lab_pin.sym} 20 -30 3 0 {name=l4 sig_type=std_logic lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 240 -80 0 0 {name=MP2
W=WP
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 220 -80 200 -80 {lab=B}
C {lab_pin.sym} 200 -80 0 0 {name=l5 sig_type=std_logic lab=B}
N 260 -80 280 -80 {lab=VPB}
C {lab_pin.sym} 280 -80 0 1 {name=l6 sig_type=std_logic lab=VPB}
N 260 -110 260 -130 {lab=n1}
C {lab_pin.sym} 260 -130 1 0 {name=l7 sig_type=std_logic lab=n1}
N 260 -50 260 -30 {lab=n2}
C {lab_pin.sym} 260 -30 3 0 {name=l8 sig_type=std_logic lab=n2}
C {sky130_fd_pr/pfet_01v8.sym} 480 -80 0 0 {name=MP3
W=WP
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 460 -80 440 -80 {lab=C}
C {lab_pin.sym} 440 -80 0 0 {name=l9 sig_type=std_logic lab=C}
N 500 -80 520 -80 {lab=VPB}
C {lab_pin.sym} 520 -80 0 1 {name=l10 sig_type=std_logic lab=VPB}
N 500 -110 500 -130 {lab=n2}
C {lab_pin.sym} 500 -130 1 0 {name=l11 sig_type=std_logic lab=n2}
N 500 -50 500 -30 {lab=n3}
C {lab_pin.sym} 500 -30 3 0 {name=l12 sig_type=std_logic lab=n3}
C {sky130_fd_pr/pfet_01v8.sym} 720 -80 0 0 {name=MP4
W=WP
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 700 -80 680 -80 {lab=D}
C {lab_pin.sym} 680 -80 0 0 {name=l13 sig_type=std_logic lab=D}
N 740 -80 760 -80 {lab=VPB}
C {lab_pin.sym} 760 -80 0 1 {name=l14 sig_type=std_logic lab=VPB}
N 740 -110 740 -130 {lab=n3}
C {lab_pin.sym} 740 -130 1 0 {name=l15 sig_type=std_logic lab=n3}
N 740 -50 740 -30 {lab=XN}
C {lab_pin.sym} 740 -30 3 0 {name=l16 sig_type=std_logic lab=XN}
C {sky130_fd_pr/pfet_01v8.sym} 960 -80 0 0 {name=MP5
W=WPO
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 940 -80 920 -80 {lab=XN}
C {lab_pin.sym} 920 -80 0 0 {name=l17 sig_type=std_logic lab=XN}
N 980 -80 1000 -80 {lab=VPB}
C {lab_pin.sym} 1000 -80 0 1 {name=l18 sig_type=std_logic lab=VPB}
N 980 -110 980 -130 {lab=VPWR}
C {lab_pin.sym} 980 -130 1 0 {name=l19 sig_type=std_logic lab=VPWR}
N 980 -50 980 -30 {lab=X}
C {lab_pin.sym} 980 -30 3 0 {name=l20 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=MN1
W=WN
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N -20 80 -40 80 {lab=A}
C {lab_pin.sym} -40 80 0 0 {name=l21 sig_type=std_logic lab=A}
N 20 80 40 80 {lab=VNB}
C {lab_pin.sym} 40 80 0 1 {name=l22 sig_type=std_logic lab=VNB}
N 20 50 20 30 {lab=XN}
C {lab_pin.sym} 20 30 1 0 {name=l23 sig_type=std_logic lab=XN}
N 20 110 20 130 {lab=VGND}
C {lab_pin.sym} 20 130 3 0 {name=l24 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 80 0 0 {name=MN2
W=WN
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 220 80 200 80 {lab=B}
C {lab_pin.sym} 200 80 0 0 {name=l25 sig_type=std_logic lab=B}
N 260 80 280 80 {lab=VNB}
C {lab_pin.sym} 280 80 0 1 {name=l26 sig_type=std_logic lab=VNB}
N 260 50 260 30 {lab=XN}
C {lab_pin.sym} 260 30 1 0 {name=l27 sig_type=std_logic lab=XN}
N 260 110 260 130 {lab=VGND}
C {lab_pin.sym} 260 130 3 0 {name=l28 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 80 0 0 {name=MN3
W=WN
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 460 80 440 80 {lab=C}
C {lab_pin.sym} 440 80 0 0 {name=l29 sig_type=std_logic lab=C}
N 500 80 520 80 {lab=VNB}
C {lab_pin.sym} 520 80 0 1 {name=l30 sig_type=std_logic lab=VNB}
N 500 50 500 30 {lab=XN}
C {lab_pin.sym} 500 30 1 0 {name=l31 sig_type=std_logic lab=XN}
N 500 110 500 130 {lab=VGND}
C {lab_pin.sym} 500 130 3 0 {name=l32 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 80 0 0 {name=MN4
W=WN
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 700 80 680 80 {lab=D}
C {lab_pin.sym} 680 80 0 0 {name=l33 sig_type=std_logic lab=D}
N 740 80 760 80 {lab=VNB}
C {lab_pin.sym} 760 80 0 1 {name=l34 sig_type=std_logic lab=VNB}
N 740 50 740 30 {lab=XN}
C {lab_pin.sym} 740 30 1 0 {name=l35 sig_type=std_logic lab=XN}
N 740 110 740 130 {lab=VGND}
C {lab_pin.sym} 740 130 3 0 {name=l36 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 80 0 0 {name=MN5
W=WNO
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 940 80 920 80 {lab=XN}
C {lab_pin.sym} 920 80 0 0 {name=l37 sig_type=std_logic lab=XN}
N 980 80 1000 80 {lab=VNB}
C {lab_pin.sym} 1000 80 0 1 {name=l38 sig_type=std_logic lab=VNB}
N 980 50 980 30 {lab=X}
C {lab_pin.sym} 980 30 1 0 {name=l39 sig_type=std_logic lab=X}
N 980 110 980 130 {lab=VGND}
C {lab_pin.sym} 980 130 3 0 {name=l40 sig_type=std_logic lab=VGND}
