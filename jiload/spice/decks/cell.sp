* jiload cell testbench ${cell}
* ---------------------------------------------------------------------------
* cell.sp  One cell, ramped inputs and lumped loads
* ---------------------------------------------------------------------------
.include ${models}
.include ${netlist}
.temp ${temp}
.param vdd=${vdd} t0=${t0} ramp=${ramp}
${parameters}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* inputs
${sources}

* device under test
xdut ${nodes} ${cell}

* loads
${loads}

* output holds
${holds}
.end
