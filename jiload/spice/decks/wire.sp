* jiload wire playback ${name}
* ---------------------------------------------------------------------------
* wire.sp  Ramp through a source resistance into one RC wire
* ---------------------------------------------------------------------------
.param vdd=${vdd} t0=${t0} ramp=${ramp} rsource=${rsource}

* source
vin n_in 0 pwl(0 0 {t0} 0 {t0+ramp} {vdd})
rsource n_in n_near {rsource}

* wire from n_near to n_far
${network}
.end
