* benchwire harmonic bench (quasi-static): ${device} w=${w_um}u l=${l_um}u, source and bulk at 0 V,
* drain driven by A cos(theta) at zero DC, theta = 2 pi k / ${n_samples}, one DC point per phase.
* models: ${model_set}
${models}
.temp ${temp}
.option reltol=${reltol} abstol=${abstol} vntol=${vntol} gmin=${gmin}
Xdut d g 0 0 ${device} w=${w_um} l=${l_um}${params}
Vg g 0 0
Vamp amp 0 0
Vph ph 0 0
Bdrive dx 0 V = V(amp) * cos(6.283185307179586 * V(ph) / ${n_samples})
* ammeter: current into the drain
Vmeas dx d 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
set numdgt=${digits}
${sweeps}
quit
.endc
.end
