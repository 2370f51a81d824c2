* benchwire Gummel check by operating points: ${device} w=${w_um}u l=${l_um}u, gate ${vg} V, bulk at 0 V,
* Vd = ${v0} + Vx, Vs = ${v0} - Vx set directly, one op per Vx (a separate deck from the DC sweep).
* models: ${model_set}
${models}
.temp ${temp}
.option reltol=${reltol} abstol=${abstol} vntol=${vntol} gmin=${gmin}
Xdut d g s 0 ${device} w=${w_um} l=${l_um}${params}
Vg g 0 ${vg}
Vd d 0 0
Vs s 0 0
.control
set num_threads=1
set numdgt=${digits}
${points}
quit
.endc
.end
