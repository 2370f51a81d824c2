* benchwire device operating points: ${device} w=${w_um}u l=${l_um}u at ${n_points} bias points
* (kit coordinates, bulk at 0 V); a separate deck from the sweeps, to check the tables.
* models: ${model_set}
${models}
.temp ${temp}
.option reltol=${reltol} abstol=${abstol} vntol=${vntol} gmin=${gmin}
Xdut d g s b ${device} w=${w_um} l=${l_um}${params}
Vd d 0 0
Vg g 0 0
Vs s 0 0
Vb b 0 0
.control
set num_threads=1
set numdgt=${digits}
${point_lines}
quit
.endc
.end
