* ---------------------------------------------------------------------------
* nand2_garbled.spice  Two-input nand with a line ngspice cannot parse
* ---------------------------------------------------------------------------

.subckt test_nand2 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Q3 mid B (( VGND w=0.65
C0 Y VGND 0.1f
.ends
