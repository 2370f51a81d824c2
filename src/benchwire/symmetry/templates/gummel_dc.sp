* benchwire Gummel symmetry bench: ${device} w=${w_um}u l=${l_um}u, bulk at 0 V,
* Vd = ${v0} + Vx, Vs = ${v0} - Vx, Vx from -${vx_max} to ${vx_max} V in ${vx_step} V steps.
* models: ${model_set}
${models}
.temp ${temp}
.option reltol=${reltol} abstol=${abstol} vntol=${vntol} gmin=${gmin}
Xdut d g s 0 ${device} w=${w_um} l=${l_um}${params}
Vg g 0 0
Vx x 0 0
Ed d 0 vol='${v0} + v(x)'
Es s 0 vol='${v0} - v(x)'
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
