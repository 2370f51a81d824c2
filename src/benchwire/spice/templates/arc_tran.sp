* benchwire arc deck: ${cell} ${related_pin} ${in_edge} -> ${pin} ${out_edge}, transition ${transition} s, load ${load} F
* models: ${model_set}
${models}
.include "${netlist}"
.temp ${temp}
.option reltol=${reltol}
Vvpwr vpwr 0 ${vdd}
Vvpb vpb 0 ${vdd}
Vvgnd vgnd 0 0
Vvnb vnb 0 0
* input ramp: table transition ${transition} s stands for a full swing in ${ramp} s
Vin ${in_node} 0 pwl(0 ${v_start} ${t_start} ${v_start} ${t_end} ${v_end})
${side_sources}
Xdut ${dut_nodes} ${cell}
Cload ${out_node} 0 ${load}
.tran ${tstep} ${tstop} 0 ${tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* end the run once the output has settled after the ramp (ngspice then says "run simulation
* interrupted"); tstop only bounds a run whose output never gets there
stop when time > ${t_end} when v(${out_node}) ${settled}
run
wrdata waves.txt v(${in_node}) v(${out_node}) i(vin)
quit
.endc
.end
