* Checker case: one port is not a LEF pin

.subckt sky130_fd_sc_hd__inv_1 A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends
