* distem__proof_dff: xschem LVS netlist of tests/cases/cells/proof_dff/distem__proof_dff.sch at its committed point,
* written by distem.schematic.netlist and copied here so the generator's unit tests run without xschem.
* tests/test_layout.py checks it still equals a fresh netlist.
.subckt distem__proof_dff CLK D VGND VNB VPB VPWR Q  WN=0.42 WP=0.55 WNO=0.5 WPO=1
XMP1 CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=WP nf=1 m=1
XMN1 CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=WN nf=1 m=1
XMP2 CLKP CLKN VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=WP nf=1 m=1
XMN2 CLKP CLKN VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=WN nf=1 m=1
XMP3 DN D VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=WP nf=1 m=1
XMN3 DN D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=WN nf=1 m=1
XMP4 M CLKP DN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=WP nf=1 m=1
XMN4 DN CLKN M VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=WN nf=1 m=1
XMP5 MB M VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=WP nf=1 m=1
XMN5 MB M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=WN nf=1 m=1
XMP7 pm CLKN VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=WP nf=1 m=1
XMP6 M MB pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=WP nf=1 m=1
XMN6 M MB nm VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=WN nf=1 m=1
XMN7 nm CLKP VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=WN nf=1 m=1
XMP8 S CLKN MB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=WP nf=1 m=1
XMN8 MB CLKP S VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=WN nf=1 m=1
XMP9 SB S VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=WP nf=1 m=1
XMN9 SB S VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=WN nf=1 m=1
XMP11 ps CLKP VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=WP nf=1 m=1
XMP10 S SB ps VPB sky130_fd_pr__pfet_01v8 L=0.15 W=WP nf=1 m=1
XMN10 S SB ns VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=WN nf=1 m=1
XMN11 ns CLKN VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=WN nf=1 m=1
XMP12 Q SB VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=WPO nf=1 m=1
XMN12 Q SB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=WNO nf=1 m=1
.ends
