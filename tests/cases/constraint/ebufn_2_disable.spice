* ebufn_2 disable testbench, Z held at half the supply
* ---------------------------------------------------------------------------
* ebufn_2_disable.spice  Release of Z's driver current as TE_B rises
* ---------------------------------------------------------------------------
.include ${models}
.include ${netlist}
.temp 25

* A slew runs from 20% to 80%, so a straight ramp spans slew / 0.6. The level
* that counts as released is share of the held current, which a .meas cannot
* take from another one, so sense and held are set after a first run.
.param vdd=1.8
.param slew=100p ramp={slew/0.6} edge=300p a_level=1.8
.param sense=1 share=0.1 held=1

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* inputs: A at a rail, TE_B rises with its 50% point at edge
va a 0 {a_level}
vte te_b 0 pwl(0 0 {edge-ramp/2} 0 {edge+ramp/2} {vdd})

* device under test, Z held by a source
xdut a te_b vgnd vgnd vpwr vpwr z sky130_fd_sc_hd__ebufn_2
vz z 0 {vdd/2}

* the source current in the sense it had before the edge, as a voltage
bsense sensed 0 v={sense}*i(vz)

.meas tran held_current FIND i(vz) AT={edge-ramp/2}
.meas tran released TRIG v(te_b) VAL={vdd/2} RISE=1
+ TARG v(sensed) VAL={share*held} FALL=LAST
.end
