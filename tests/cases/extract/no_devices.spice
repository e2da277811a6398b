* Checker case: capacitors only

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
C0 Y A 0.5f
C1 A VNB 0.2f
.ends
