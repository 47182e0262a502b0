v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {distem__dff_1: library cell. Rising-edge master-slave D flip-flop,
24 devices, same form as sky130_fd_sc_hd__dfxtp_1: CLK -> CLKN -> CLKP, input inverter D -> DN,
master TG (on while CLK=0) DN -> M, master M -> MB with clocked feedback MB -> M (on while CLK=1),
slave TG (on while CLK=1) MB -> S, slave S -> SB with clocked feedback SB -> S (on while CLK=0), Q = !SB = D.
nfet_01v8_lvt W=WN (output WNO), pfet_01v8 W=WP (output WPO), L=0.15 um, nf=1. MNi/MPi: n and p device of one stage.} -420 -440 0 0 0.25 0.25 {}
C {ipin.sym} -420 -250 0 0 {name=p1 lab=CLK}
C {ipin.sym} -420 -220 0 0 {name=p2 lab=D}
C {opin.sym} -300 -190 0 0 {name=p3 lab=Q}
C {iopin.sym} -300 -160 0 1 {name=p4 lab=VPWR}
C {iopin.sym} -300 -130 0 1 {name=p5 lab=VGND}
C {iopin.sym} -300 -100 0 1 {name=p6 lab=VPB}
C {iopin.sym} -300 -70 0 1 {name=p7 lab=VNB}
T {clock inverter 1
CLK -> CLKN} -10 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MP1
W=WP
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N -20 -80 -40 -80 {lab=CLK}
C {lab_pin.sym} -40 -80 0 0 {name=l1 sig_type=std_logic lab=CLK}
N 20 -80 40 -80 {lab=VPB}
C {lab_pin.sym} 40 -80 0 1 {name=l2 sig_type=std_logic lab=VPB}
N 20 -110 20 -130 {lab=VPWR}
C {lab_pin.sym} 20 -130 1 0 {name=l3 sig_type=std_logic lab=VPWR}
N 20 -50 20 -30 {lab=CLKN}
C {lab_pin.sym} 20 -30 3 0 {name=l4 sig_type=std_logic lab=CLKN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=MN1
W=WN
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N -20 80 -40 80 {lab=CLK}
C {lab_pin.sym} -40 80 0 0 {name=l5 sig_type=std_logic lab=CLK}
N 20 80 40 80 {lab=VNB}
C {lab_pin.sym} 40 80 0 1 {name=l6 sig_type=std_logic lab=VNB}
N 20 50 20 30 {lab=CLKN}
C {lab_pin.sym} 20 30 1 0 {name=l7 sig_type=std_logic lab=CLKN}
N 20 110 20 130 {lab=VGND}
C {lab_pin.sym} 20 130 3 0 {name=l8 sig_type=std_logic lab=VGND}
T {clock inverter 2
CLKN -> CLKP} 230 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -80 0 0 {name=MP2
W=WP
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 220 -80 200 -80 {lab=CLKN}
C {lab_pin.sym} 200 -80 0 0 {name=l9 sig_type=std_logic lab=CLKN}
N 260 -80 280 -80 {lab=VPB}
C {lab_pin.sym} 280 -80 0 1 {name=l10 sig_type=std_logic lab=VPB}
N 260 -110 260 -130 {lab=VPWR}
C {lab_pin.sym} 260 -130 1 0 {name=l11 sig_type=std_logic lab=VPWR}
N 260 -50 260 -30 {lab=CLKP}
C {lab_pin.sym} 260 -30 3 0 {name=l12 sig_type=std_logic lab=CLKP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 80 0 0 {name=MN2
W=WN
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 220 80 200 80 {lab=CLKN}
C {lab_pin.sym} 200 80 0 0 {name=l13 sig_type=std_logic lab=CLKN}
N 260 80 280 80 {lab=VNB}
C {lab_pin.sym} 280 80 0 1 {name=l14 sig_type=std_logic lab=VNB}
N 260 50 260 30 {lab=CLKP}
C {lab_pin.sym} 260 30 1 0 {name=l15 sig_type=std_logic lab=CLKP}
N 260 110 260 130 {lab=VGND}
C {lab_pin.sym} 260 130 3 0 {name=l16 sig_type=std_logic lab=VGND}
T {input inverter
D -> DN} 470 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -80 0 0 {name=MP3
W=WP
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 460 -80 440 -80 {lab=D}
C {lab_pin.sym} 440 -80 0 0 {name=l17 sig_type=std_logic lab=D}
N 500 -80 520 -80 {lab=VPB}
C {lab_pin.sym} 520 -80 0 1 {name=l18 sig_type=std_logic lab=VPB}
N 500 -110 500 -130 {lab=VPWR}
C {lab_pin.sym} 500 -130 1 0 {name=l19 sig_type=std_logic lab=VPWR}
N 500 -50 500 -30 {lab=DN}
C {lab_pin.sym} 500 -30 3 0 {name=l20 sig_type=std_logic lab=DN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 80 0 0 {name=MN3
W=WN
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 460 80 440 80 {lab=D}
C {lab_pin.sym} 440 80 0 0 {name=l21 sig_type=std_logic lab=D}
N 500 80 520 80 {lab=VNB}
C {lab_pin.sym} 520 80 0 1 {name=l22 sig_type=std_logic lab=VNB}
N 500 50 500 30 {lab=DN}
C {lab_pin.sym} 500 30 1 0 {name=l23 sig_type=std_logic lab=DN}
N 500 110 500 130 {lab=VGND}
C {lab_pin.sym} 500 130 3 0 {name=l24 sig_type=std_logic lab=VGND}
T {master TG
DN -> M while CLK=0} 710 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -80 0 0 {name=MP4
W=WP
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 700 -80 680 -80 {lab=CLKP}
C {lab_pin.sym} 680 -80 0 0 {name=l25 sig_type=std_logic lab=CLKP}
N 740 -80 760 -80 {lab=VPB}
C {lab_pin.sym} 760 -80 0 1 {name=l26 sig_type=std_logic lab=VPB}
N 740 -110 740 -130 {lab=DN}
C {lab_pin.sym} 740 -130 1 0 {name=l27 sig_type=std_logic lab=DN}
N 740 -50 740 -30 {lab=M}
C {lab_pin.sym} 740 -30 3 0 {name=l28 sig_type=std_logic lab=M}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 80 0 0 {name=MN4
W=WN
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 700 80 680 80 {lab=CLKN}
C {lab_pin.sym} 680 80 0 0 {name=l29 sig_type=std_logic lab=CLKN}
N 740 80 760 80 {lab=VNB}
C {lab_pin.sym} 760 80 0 1 {name=l30 sig_type=std_logic lab=VNB}
N 740 50 740 30 {lab=DN}
C {lab_pin.sym} 740 30 1 0 {name=l31 sig_type=std_logic lab=DN}
N 740 110 740 130 {lab=M}
C {lab_pin.sym} 740 130 3 0 {name=l32 sig_type=std_logic lab=M}
T {master forward
M -> MB} 950 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -80 0 0 {name=MP5
W=WP
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 940 -80 920 -80 {lab=M}
C {lab_pin.sym} 920 -80 0 0 {name=l33 sig_type=std_logic lab=M}
N 980 -80 1000 -80 {lab=VPB}
C {lab_pin.sym} 1000 -80 0 1 {name=l34 sig_type=std_logic lab=VPB}
N 980 -110 980 -130 {lab=VPWR}
C {lab_pin.sym} 980 -130 1 0 {name=l35 sig_type=std_logic lab=VPWR}
N 980 -50 980 -30 {lab=MB}
C {lab_pin.sym} 980 -30 3 0 {name=l36 sig_type=std_logic lab=MB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 80 0 0 {name=MN5
W=WN
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 940 80 920 80 {lab=M}
C {lab_pin.sym} 920 80 0 0 {name=l37 sig_type=std_logic lab=M}
N 980 80 1000 80 {lab=VNB}
C {lab_pin.sym} 1000 80 0 1 {name=l38 sig_type=std_logic lab=VNB}
N 980 50 980 30 {lab=MB}
C {lab_pin.sym} 980 30 1 0 {name=l39 sig_type=std_logic lab=MB}
N 980 110 980 130 {lab=VGND}
C {lab_pin.sym} 980 130 3 0 {name=l40 sig_type=std_logic lab=VGND}
T {master feedback
MB -> M while CLK=1} 1190 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MP7
W=WP
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 1180 -200 1160 -200 {lab=CLKN}
C {lab_pin.sym} 1160 -200 0 0 {name=l41 sig_type=std_logic lab=CLKN}
N 1220 -200 1240 -200 {lab=VPB}
C {lab_pin.sym} 1240 -200 0 1 {name=l42 sig_type=std_logic lab=VPB}
N 1220 -230 1220 -250 {lab=VPWR}
C {lab_pin.sym} 1220 -250 1 0 {name=l43 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -80 0 0 {name=MP6
W=WP
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 1180 -80 1160 -80 {lab=MB}
C {lab_pin.sym} 1160 -80 0 0 {name=l44 sig_type=std_logic lab=MB}
N 1220 -80 1240 -80 {lab=VPB}
C {lab_pin.sym} 1240 -80 0 1 {name=l45 sig_type=std_logic lab=VPB}
N 1220 -50 1220 -30 {lab=M}
C {lab_pin.sym} 1220 -30 3 0 {name=l46 sig_type=std_logic lab=M}
N 1220 -170 1220 -110 {lab=pm}
C {lab_pin.sym} 1220 -140 0 1 {name=l47 sig_type=std_logic lab=pm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 80 0 0 {name=MN6
W=WN
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 1180 80 1160 80 {lab=MB}
C {lab_pin.sym} 1160 80 0 0 {name=l48 sig_type=std_logic lab=MB}
N 1220 80 1240 80 {lab=VNB}
C {lab_pin.sym} 1240 80 0 1 {name=l49 sig_type=std_logic lab=VNB}
N 1220 50 1220 30 {lab=M}
C {lab_pin.sym} 1220 30 1 0 {name=l50 sig_type=std_logic lab=M}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MN7
W=WN
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 1180 200 1160 200 {lab=CLKP}
C {lab_pin.sym} 1160 200 0 0 {name=l51 sig_type=std_logic lab=CLKP}
N 1220 200 1240 200 {lab=VNB}
C {lab_pin.sym} 1240 200 0 1 {name=l52 sig_type=std_logic lab=VNB}
N 1220 230 1220 250 {lab=VGND}
C {lab_pin.sym} 1220 250 3 0 {name=l53 sig_type=std_logic lab=VGND}
N 1220 110 1220 170 {lab=nm}
C {lab_pin.sym} 1220 140 0 1 {name=l54 sig_type=std_logic lab=nm}
T {slave TG
MB -> S while CLK=1} 1430 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -80 0 0 {name=MP8
W=WP
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 1420 -80 1400 -80 {lab=CLKN}
C {lab_pin.sym} 1400 -80 0 0 {name=l55 sig_type=std_logic lab=CLKN}
N 1460 -80 1480 -80 {lab=VPB}
C {lab_pin.sym} 1480 -80 0 1 {name=l56 sig_type=std_logic lab=VPB}
N 1460 -110 1460 -130 {lab=MB}
C {lab_pin.sym} 1460 -130 1 0 {name=l57 sig_type=std_logic lab=MB}
N 1460 -50 1460 -30 {lab=S}
C {lab_pin.sym} 1460 -30 3 0 {name=l58 sig_type=std_logic lab=S}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 80 0 0 {name=MN8
W=WN
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 1420 80 1400 80 {lab=CLKP}
C {lab_pin.sym} 1400 80 0 0 {name=l59 sig_type=std_logic lab=CLKP}
N 1460 80 1480 80 {lab=VNB}
C {lab_pin.sym} 1480 80 0 1 {name=l60 sig_type=std_logic lab=VNB}
N 1460 50 1460 30 {lab=MB}
C {lab_pin.sym} 1460 30 1 0 {name=l61 sig_type=std_logic lab=MB}
N 1460 110 1460 130 {lab=S}
C {lab_pin.sym} 1460 130 3 0 {name=l62 sig_type=std_logic lab=S}
T {slave forward
S -> SB} 1670 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -80 0 0 {name=MP9
W=WP
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 1660 -80 1640 -80 {lab=S}
C {lab_pin.sym} 1640 -80 0 0 {name=l63 sig_type=std_logic lab=S}
N 1700 -80 1720 -80 {lab=VPB}
C {lab_pin.sym} 1720 -80 0 1 {name=l64 sig_type=std_logic lab=VPB}
N 1700 -110 1700 -130 {lab=VPWR}
C {lab_pin.sym} 1700 -130 1 0 {name=l65 sig_type=std_logic lab=VPWR}
N 1700 -50 1700 -30 {lab=SB}
C {lab_pin.sym} 1700 -30 3 0 {name=l66 sig_type=std_logic lab=SB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 80 0 0 {name=MN9
W=WN
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 1660 80 1640 80 {lab=S}
C {lab_pin.sym} 1640 80 0 0 {name=l67 sig_type=std_logic lab=S}
N 1700 80 1720 80 {lab=VNB}
C {lab_pin.sym} 1720 80 0 1 {name=l68 sig_type=std_logic lab=VNB}
N 1700 50 1700 30 {lab=SB}
C {lab_pin.sym} 1700 30 1 0 {name=l69 sig_type=std_logic lab=SB}
N 1700 110 1700 130 {lab=VGND}
C {lab_pin.sym} 1700 130 3 0 {name=l70 sig_type=std_logic lab=VGND}
T {slave feedback
SB -> S while CLK=0} 1910 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -200 0 0 {name=MP11
W=WP
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 1900 -200 1880 -200 {lab=CLKP}
C {lab_pin.sym} 1880 -200 0 0 {name=l71 sig_type=std_logic lab=CLKP}
N 1940 -200 1960 -200 {lab=VPB}
C {lab_pin.sym} 1960 -200 0 1 {name=l72 sig_type=std_logic lab=VPB}
N 1940 -230 1940 -250 {lab=VPWR}
C {lab_pin.sym} 1940 -250 1 0 {name=l73 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -80 0 0 {name=MP10
W=WP
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 1900 -80 1880 -80 {lab=SB}
C {lab_pin.sym} 1880 -80 0 0 {name=l74 sig_type=std_logic lab=SB}
N 1940 -80 1960 -80 {lab=VPB}
C {lab_pin.sym} 1960 -80 0 1 {name=l75 sig_type=std_logic lab=VPB}
N 1940 -50 1940 -30 {lab=S}
C {lab_pin.sym} 1940 -30 3 0 {name=l76 sig_type=std_logic lab=S}
N 1940 -170 1940 -110 {lab=ps}
C {lab_pin.sym} 1940 -140 0 1 {name=l77 sig_type=std_logic lab=ps}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 80 0 0 {name=MN10
W=WN
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 1900 80 1880 80 {lab=SB}
C {lab_pin.sym} 1880 80 0 0 {name=l78 sig_type=std_logic lab=SB}
N 1940 80 1960 80 {lab=VNB}
C {lab_pin.sym} 1960 80 0 1 {name=l79 sig_type=std_logic lab=VNB}
N 1940 50 1940 30 {lab=S}
C {lab_pin.sym} 1940 30 1 0 {name=l80 sig_type=std_logic lab=S}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 200 0 0 {name=MN11
W=WN
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 1900 200 1880 200 {lab=CLKN}
C {lab_pin.sym} 1880 200 0 0 {name=l81 sig_type=std_logic lab=CLKN}
N 1940 200 1960 200 {lab=VNB}
C {lab_pin.sym} 1960 200 0 1 {name=l82 sig_type=std_logic lab=VNB}
N 1940 230 1940 250 {lab=VGND}
C {lab_pin.sym} 1940 250 3 0 {name=l83 sig_type=std_logic lab=VGND}
N 1940 110 1940 170 {lab=ns}
C {lab_pin.sym} 1940 140 0 1 {name=l84 sig_type=std_logic lab=ns}
T {output inverter
SB -> Q} 2150 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -80 0 0 {name=MP12
W=WPO
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 2140 -80 2120 -80 {lab=SB}
C {lab_pin.sym} 2120 -80 0 0 {name=l85 sig_type=std_logic lab=SB}
N 2180 -80 2200 -80 {lab=VPB}
C {lab_pin.sym} 2200 -80 0 1 {name=l86 sig_type=std_logic lab=VPB}
N 2180 -110 2180 -130 {lab=VPWR}
C {lab_pin.sym} 2180 -130 1 0 {name=l87 sig_type=std_logic lab=VPWR}
N 2180 -50 2180 -30 {lab=Q}
C {lab_pin.sym} 2180 -30 3 0 {name=l88 sig_type=std_logic lab=Q}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 80 0 0 {name=MN12
W=WNO
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 2140 80 2120 80 {lab=SB}
C {lab_pin.sym} 2120 80 0 0 {name=l89 sig_type=std_logic lab=SB}
N 2180 80 2200 80 {lab=VNB}
C {lab_pin.sym} 2200 80 0 1 {name=l90 sig_type=std_logic lab=VNB}
N 2180 50 2180 30 {lab=Q}
C {lab_pin.sym} 2180 30 1 0 {name=l91 sig_type=std_logic lab=Q}
N 2180 110 2180 130 {lab=VGND}
C {lab_pin.sym} 2180 130 3 0 {name=l92 sig_type=std_logic lab=VGND}
