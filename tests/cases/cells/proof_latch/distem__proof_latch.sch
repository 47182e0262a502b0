v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {distem__proof_latch: test case of the row generator (not a library cell). Positive D latch, 12 devices,
nfet_01v8_lvt (W=WN, output WNO) and pfet_01v8 (W=WP, output WPO), L=0.15 um, nf=1.
GATE=1: input TG (MN2/MP2) on, X follows D, Q = D.  GATE=0: TG off, clocked inverter MP5/MP4/MN4/MN5
(on while GATE=0) closes the loop X -> QN -> X.  Q is driven by the output inverter from QN, never the storage node X.
MNi/MPi with the same i are the n and p device of one stage (the placement file pairs them in columns).} -420 -420 0 0 0.25 0.25 {}
C {ipin.sym} -420 -250 0 0 {name=p1 lab=D}
C {ipin.sym} -420 -220 0 0 {name=p2 lab=GATE}
C {opin.sym} -300 -190 0 0 {name=p3 lab=Q}
C {iopin.sym} -300 -160 0 1 {name=p4 lab=VPWR}
C {iopin.sym} -300 -130 0 1 {name=p5 lab=VGND}
C {iopin.sym} -300 -100 0 1 {name=p6 lab=VPB}
C {iopin.sym} -300 -70 0 1 {name=p7 lab=VNB}
T {clock inverter
GATE -> GN} -10 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MP1
W=WP
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N -20 -80 -40 -80 {lab=GATE}
C {lab_pin.sym} -40 -80 0 0 {name=l1 sig_type=std_logic lab=GATE}
N 20 -80 40 -80 {lab=VPB}
C {lab_pin.sym} 40 -80 0 1 {name=l2 sig_type=std_logic lab=VPB}
N 20 -110 20 -130 {lab=VPWR}
C {lab_pin.sym} 20 -130 1 0 {name=l3 sig_type=std_logic lab=VPWR}
N 20 -50 20 -30 {lab=GN}
C {lab_pin.sym} 20 -30 3 0 {name=l4 sig_type=std_logic lab=GN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=MN1
W=WN
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N -20 80 -40 80 {lab=GATE}
C {lab_pin.sym} -40 80 0 0 {name=l5 sig_type=std_logic lab=GATE}
N 20 80 40 80 {lab=VNB}
C {lab_pin.sym} 40 80 0 1 {name=l6 sig_type=std_logic lab=VNB}
N 20 50 20 30 {lab=GN}
C {lab_pin.sym} 20 30 1 0 {name=l7 sig_type=std_logic lab=GN}
N 20 110 20 130 {lab=VGND}
C {lab_pin.sym} 20 130 3 0 {name=l8 sig_type=std_logic lab=VGND}
T {input TG
D -> X while GATE=1} 230 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -80 0 0 {name=MP2
W=WP
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 220 -80 200 -80 {lab=GN}
C {lab_pin.sym} 200 -80 0 0 {name=l9 sig_type=std_logic lab=GN}
N 260 -80 280 -80 {lab=VPB}
C {lab_pin.sym} 280 -80 0 1 {name=l10 sig_type=std_logic lab=VPB}
N 260 -110 260 -130 {lab=D}
C {lab_pin.sym} 260 -130 1 0 {name=l11 sig_type=std_logic lab=D}
N 260 -50 260 -30 {lab=X}
C {lab_pin.sym} 260 -30 3 0 {name=l12 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 80 0 0 {name=MN2
W=WN
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 220 80 200 80 {lab=GATE}
C {lab_pin.sym} 200 80 0 0 {name=l13 sig_type=std_logic lab=GATE}
N 260 80 280 80 {lab=VNB}
C {lab_pin.sym} 280 80 0 1 {name=l14 sig_type=std_logic lab=VNB}
N 260 50 260 30 {lab=D}
C {lab_pin.sym} 260 30 1 0 {name=l15 sig_type=std_logic lab=D}
N 260 110 260 130 {lab=X}
C {lab_pin.sym} 260 130 3 0 {name=l16 sig_type=std_logic lab=X}
T {forward inverter
X -> QN} 470 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -80 0 0 {name=MP3
W=WP
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 460 -80 440 -80 {lab=X}
C {lab_pin.sym} 440 -80 0 0 {name=l17 sig_type=std_logic lab=X}
N 500 -80 520 -80 {lab=VPB}
C {lab_pin.sym} 520 -80 0 1 {name=l18 sig_type=std_logic lab=VPB}
N 500 -110 500 -130 {lab=VPWR}
C {lab_pin.sym} 500 -130 1 0 {name=l19 sig_type=std_logic lab=VPWR}
N 500 -50 500 -30 {lab=QN}
C {lab_pin.sym} 500 -30 3 0 {name=l20 sig_type=std_logic lab=QN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 80 0 0 {name=MN3
W=WN
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 460 80 440 80 {lab=X}
C {lab_pin.sym} 440 80 0 0 {name=l21 sig_type=std_logic lab=X}
N 500 80 520 80 {lab=VNB}
C {lab_pin.sym} 520 80 0 1 {name=l22 sig_type=std_logic lab=VNB}
N 500 50 500 30 {lab=QN}
C {lab_pin.sym} 500 30 1 0 {name=l23 sig_type=std_logic lab=QN}
N 500 110 500 130 {lab=VGND}
C {lab_pin.sym} 500 130 3 0 {name=l24 sig_type=std_logic lab=VGND}
T {feedback clocked inverter
QN -> X while GATE=0} 710 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=MP5
W=WP
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 700 -200 680 -200 {lab=GATE}
C {lab_pin.sym} 680 -200 0 0 {name=l25 sig_type=std_logic lab=GATE}
N 740 -200 760 -200 {lab=VPB}
C {lab_pin.sym} 760 -200 0 1 {name=l26 sig_type=std_logic lab=VPB}
N 740 -230 740 -250 {lab=VPWR}
C {lab_pin.sym} 740 -250 1 0 {name=l27 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 720 -80 0 0 {name=MP4
W=WP
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 700 -80 680 -80 {lab=QN}
C {lab_pin.sym} 680 -80 0 0 {name=l28 sig_type=std_logic lab=QN}
N 740 -80 760 -80 {lab=VPB}
C {lab_pin.sym} 760 -80 0 1 {name=l29 sig_type=std_logic lab=VPB}
N 740 -50 740 -30 {lab=X}
C {lab_pin.sym} 740 -30 3 0 {name=l30 sig_type=std_logic lab=X}
N 740 -170 740 -110 {lab=pfb}
C {lab_pin.sym} 740 -140 0 1 {name=l31 sig_type=std_logic lab=pfb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 80 0 0 {name=MN4
W=WN
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 700 80 680 80 {lab=QN}
C {lab_pin.sym} 680 80 0 0 {name=l32 sig_type=std_logic lab=QN}
N 740 80 760 80 {lab=VNB}
C {lab_pin.sym} 760 80 0 1 {name=l33 sig_type=std_logic lab=VNB}
N 740 50 740 30 {lab=X}
C {lab_pin.sym} 740 30 1 0 {name=l34 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 200 0 0 {name=MN5
W=WN
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 700 200 680 200 {lab=GN}
C {lab_pin.sym} 680 200 0 0 {name=l35 sig_type=std_logic lab=GN}
N 740 200 760 200 {lab=VNB}
C {lab_pin.sym} 760 200 0 1 {name=l36 sig_type=std_logic lab=VNB}
N 740 230 740 250 {lab=VGND}
C {lab_pin.sym} 740 250 3 0 {name=l37 sig_type=std_logic lab=VGND}
N 740 110 740 170 {lab=nfb}
C {lab_pin.sym} 740 140 0 1 {name=l38 sig_type=std_logic lab=nfb}
T {output inverter
QN -> Q} 950 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -80 0 0 {name=MP6
W=WPO
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 940 -80 920 -80 {lab=QN}
C {lab_pin.sym} 920 -80 0 0 {name=l39 sig_type=std_logic lab=QN}
N 980 -80 1000 -80 {lab=VPB}
C {lab_pin.sym} 1000 -80 0 1 {name=l40 sig_type=std_logic lab=VPB}
N 980 -110 980 -130 {lab=VPWR}
C {lab_pin.sym} 980 -130 1 0 {name=l41 sig_type=std_logic lab=VPWR}
N 980 -50 980 -30 {lab=Q}
C {lab_pin.sym} 980 -30 3 0 {name=l42 sig_type=std_logic lab=Q}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 80 0 0 {name=MN6
W=WNO
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 940 80 920 80 {lab=QN}
C {lab_pin.sym} 920 80 0 0 {name=l43 sig_type=std_logic lab=QN}
N 980 80 1000 80 {lab=VNB}
C {lab_pin.sym} 1000 80 0 1 {name=l44 sig_type=std_logic lab=VNB}
N 980 50 980 30 {lab=Q}
C {lab_pin.sym} 980 30 1 0 {name=l45 sig_type=std_logic lab=Q}
N 980 110 980 130 {lab=VGND}
C {lab_pin.sym} 980 130 3 0 {name=l46 sig_type=std_logic lab=VGND}
