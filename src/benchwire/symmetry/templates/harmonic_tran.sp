* benchwire harmonic bench (transient): ${device} w=${w_um}u l=${l_um}u, gate ${vg} V, source and bulk
* at 0 V, drain driven by ${amp} V cos(2 pi ${freq} t); ${periods} periods, the last one sampled at
* ${n_samples} points (linearized at the step ${tstep} s).
* models: ${model_set}
${models}
.temp ${temp}
.option reltol=${reltol} abstol=${abstol} vntol=${vntol} gmin=${gmin}
Xdut d g 0 0 ${device} w=${w_um} l=${l_um}${params}
Vg g 0 ${vg}
Vdrive dx 0 sin(0 ${amp} ${freq} 0 0 90)
Vmeas dx d 0
.tran ${tstep} ${tstop} 0 ${tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=${digits}
run
linearize v(d) i(vmeas)
wrdata waves.txt v(d) i(vmeas)
quit
.endc
.end
