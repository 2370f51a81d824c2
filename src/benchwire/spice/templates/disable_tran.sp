* benchwire three-state disable deck: ${cell} ${related_pin} ${in_edge} -> ${pin} released from ${driven}, transition ${transition} s
* criterion: ${pin} held at ${hold} V (the rail opposite its driven level) by the ideal source Vhold; the
* delay runs from ${related_pin} crossing its trip point to the current through Vhold falling to a fraction
* of its value before the edge (measured on the waveforms written here)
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
Vhold ${out_node} 0 ${hold}
.tran ${tstep} ${tstop} 0 ${tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(${in_node}) i(vhold) i(vin)
quit
.endc
.end
