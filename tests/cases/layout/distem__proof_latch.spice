* distem__proof_latch: xschem LVS netlist of tests/cases/cells/proof_latch/distem__proof_latch.sch at its committed point,
* written by distem.schematic.netlist and copied here so the generator's unit tests run without xschem.
* tests/test_layout.py checks it still equals a fresh netlist.
.subckt distem__proof_latch D GATE VGND VNB VPB VPWR Q  WN=0.42 WP=0.55 WNO=0.5 WPO=1
XMP1 GN GATE VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=WP nf=1 m=1
XMN1 GN GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=WN nf=1 m=1
XMP2 X GN D VPB sky130_fd_pr__pfet_01v8 L=0.15 W=WP nf=1 m=1
XMN2 D GATE X VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=WN nf=1 m=1
XMP3 QN X VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=WP nf=1 m=1
XMN3 QN X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=WN nf=1 m=1
XMP5 pfb GATE VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=WP nf=1 m=1
XMP4 X QN pfb VPB sky130_fd_pr__pfet_01v8 L=0.15 W=WP nf=1 m=1
XMN4 X QN nfb VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=WN nf=1 m=1
XMN5 nfb GN VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=WN nf=1 m=1
XMP6 Q QN VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=WPO nf=1 m=1
XMN6 Q QN VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=WNO nf=1 m=1
.ends
