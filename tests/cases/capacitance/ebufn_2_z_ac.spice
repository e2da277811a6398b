* jiload ebufn_2 output capacitance, small signal
* ---------------------------------------------------------------------------
* ebufn_2_z_ac.spice  Z driven by a small signal, driver off
* ---------------------------------------------------------------------------
.include ${models}
.include ${netlist}
.temp ${temp}
.param vdd=${vdd} level_a=0 level_z=0

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* inputs, TE_B high disables the driver
v_a n_a 0 {level_a}
v_te_b n_te_b 0 {vdd}

* output at a DC level with a unit AC magnitude
v_z n_z 0 dc {level_z} ac 1

* device under test, ports A TE_B VGND VNB VPB VPWR Z
xdut n_a n_te_b vgnd vgnd vpwr vpwr n_z sky130_fd_sc_hd__ebufn_2
.end
