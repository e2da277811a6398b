* ports of sky130_fd_sc_hd__buf_8 as Magic writes them, for deck tests
.subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X
.ends
