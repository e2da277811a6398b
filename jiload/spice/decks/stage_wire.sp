* jiload stage wire ${name}
* ---------------------------------------------------------------------------
* stage_wire.sp  Fitted driver ramp behind its drive resistance into the
*                wire-load tree of one stage
* ---------------------------------------------------------------------------
* The source goes from v_start to v_end between t_start and t_end, the ramp
* of width dt that the delay calculator fitted, shifted to start after t = 0.

vin n_in 0 pwl(0 ${v_start} ${t_start} ${v_start} ${t_end} ${v_end})
rd n_in n_near ${rd}

* driver pin, wire and sink pins, from n_near to the sink nodes
${network}
.end
