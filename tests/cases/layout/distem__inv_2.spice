* distem__inv_2: xschem LVS netlist of cells/inv_2/distem__inv_2.sch at its committed point,
* written by distem.schematic.netlist and copied here so the generator's unit tests run without xschem.
* tests/test_layout.py checks it still equals a fresh netlist.
.subckt distem__inv_2 A VGND VNB VPB VPWR Y  WN=0.5 WP=1 NF=2
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=WP nf=1 m=NF
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=WN nf=1 m=NF
.ends
