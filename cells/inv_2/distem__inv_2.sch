v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {distem__inv_2: LVS reference. NF fingers of W=WN (nfet_01v8_lvt) and W=WP (pfet_01v8), L=0.15 um.
Fingers as m=NF: netgen (kit setup) merges the layout's NF parallel devices by adding W
and folds m into W here, so both sides compare as one device of NF*W.} -260 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP
W=WP
L=0.15
nf=1
mult=NF
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MN
W=WN
L=0.15
nf=1
mult=NF
model=nfet_01v8_lvt
spiceprefix=X}
N 20 -30 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N 20 0 100 0 {lab=Y}
N -20 -60 -20 0 {lab=A}
N -20 0 -20 60 {lab=A}
N -100 0 -20 0 {lab=A}
N 20 -90 20 -140 {lab=VPWR}
N 20 90 20 140 {lab=VGND}
N 20 -60 100 -60 {lab=VPB}
N 20 60 100 60 {lab=VNB}
C {ipin.sym} -100 0 0 0 {name=p1 lab=A}
C {opin.sym} 100 0 0 0 {name=p2 lab=Y}
C {iopin.sym} 20 -140 3 0 {name=p3 lab=VPWR}
C {iopin.sym} 20 140 1 0 {name=p4 lab=VGND}
C {iopin.sym} 100 -60 0 0 {name=p5 lab=VPB}
C {iopin.sym} 100 60 0 0 {name=p6 lab=VNB}
