* benchwire device sweep: ${device} w=${w_um}u l=${l_um}u, ${polarity} (n-type coordinates: every voltage
* is relative to the bulk and multiplied by ${pol}; the table's drain current is ${pol} times the kit's).
* models: ${model_set}
${models}
.temp ${temp}
.option reltol=${reltol} abstol=${abstol} vntol=${vntol} gmin=${gmin}
Xdut d g s b ${device} w=${w_um} l=${l_um}${params}
Vb b 0 0
* swept in n-type coordinates: gate vg, channel mean potential vm, half the drain-source voltage vh
Vgn gn 0 0
Vm m 0 0
Vh h 0 0
Eg g b vol='${pol}*v(gn)'
Ed d b vol='${pol}*(v(m)+v(h))'
Es s b vol='${pol}*(v(m)-v(h))'
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
set numdgt=${digits}
* 1) channel conductance at Vds = 0: Vds = 2 vh for two small vh, every (vg, vm) node
${conductance_sweeps}
* 2) drain current over Vds >= 0 at every (vg, vm) node inside the table's voltage box
${current_sweeps}
quit
.endc
.end
