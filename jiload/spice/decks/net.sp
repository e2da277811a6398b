* jiload reference net ${name}
* ---------------------------------------------------------------------------
* net.sp  Driver stages, distributed wire and loaded receivers of one net
* ---------------------------------------------------------------------------
.include ${models}
.include ${netlist}
.temp ${temp}
.param vdd=${vdd}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* input and side inputs, each set by an alter before a run
${sources}

${stages}
.end
