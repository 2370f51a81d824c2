* benchwire: ${stages}-stage path ${in_node} -> ${out_node} with fanout loads, powered at ${vdd} V
* Placeholders: top stages vdd temp models includes instances in_node out_node pwl transition load probes
* tstep tstop tmax
* The input is an ideal source: a ramp up, then a ramp down, each of table transition ${transition} s.
.title benchwire path ${top}
${models}
* cell netlists
${includes}
.temp ${temp}
Vpwr vpwr 0 ${vdd}
Vin ${in_node} 0 pwl(${pwl})
${instances}
Cout ${out_node} 0 ${load}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran ${tstep} ${tstop} 0 ${tmax}
wrdata waves.txt ${probes}
quit
.endc
.end
