* benchwire trajectory points: ${instance} of ${circuit}, ${device} ${params}
* ${n_points} operating points at kit terminal voltages (one op each), then the on-state point;
* prints the DC currents into the drain (d_k) and the source (s_k); ${junction}
* models: ${model_set}
${models}
.temp ${temp}
.option reltol=${reltol} abstol=${abstol} vntol=${vntol} gmin=${gmin}
Xdut d g s b ${device} ${params}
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
