* Checker case: a valid inverter netlist, ports out of LEF order

.subckt sky130_fd_sc_hd__inv_1 Y A VPWR VGND VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=0.9 l=0.15
C0 Y A 0.5f
C1 A VNB 20a
C2 Y VNB 0.001p
C3 A VPWR 0
.ends
