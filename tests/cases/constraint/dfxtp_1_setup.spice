* dfxtp_1 setup testbench, clock to Q against the lead of a rising D
* ---------------------------------------------------------------------------
* dfxtp_1_setup.spice  Clock-to-Q delay as D nears the clock edge
* ---------------------------------------------------------------------------
.include ${models}
.include ${netlist}
.temp 25

* A slew runs from 20% to 80%, so a straight ramp spans slew / 0.6.
.param vdd=1.8
.param clock_slew=10p data_slew=10p lead=2n
.param clock_ramp={clock_slew/0.6} data_ramp={data_slew/0.6}
.param preset=100p preset_high=400p clock_edge=3n

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* clock: a first pulse stores D low, the edge at clock_edge is timed
vclk clk 0 pwl(0 0 {preset} 0 {preset+clock_ramp} {vdd}
+ {preset+preset_high} {vdd} {preset+preset_high+clock_ramp} 0
+ {clock_edge-clock_ramp/2} 0 {clock_edge+clock_ramp/2} {vdd})

* data: rises with its 50% point lead ahead of the clock's
vd d 0 pwl(0 0 {clock_edge-lead-data_ramp/2} 0 {clock_edge-lead+data_ramp/2} {vdd})

* device under test
xdut clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
cq q 0 0.5f

.meas tran clock_to_q TRIG v(clk) VAL={vdd/2} RISE=2 TARG v(q) VAL={vdd/2} RISE=1
.end
