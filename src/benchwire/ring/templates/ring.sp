* benchwire: ${stages}-stage ring oscillator of ${cell}, powered at ${vdd} V
* Placeholders: cell stages vdd temp models cell_netlist instances kick_node tstep tstop tmax
.title benchwire ring ${cell} x${stages}
${models}
* cell netlist (${cell_source})
${cell_netlist}
.temp ${temp}
Vpwr vpwr 0 ${vdd}
${instances}
* kick-start: hold ${kick_node} at 0 V for the initial operating point only
.ic v(${kick_node})=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran ${tstep} ${tstop} 0 ${tmax}
wrdata waves.txt v(${kick_node})
quit
.endc
.end
