* benchwire pin capacitance deck: ${cell} pin ${pin} ${edge}, driven through ${r_drive} ohm, output load ${load} F
* models: ${model_set}
${models}
.include "${netlist}"
.temp ${temp}
.option reltol=${reltol}
Vvpwr vpwr 0 ${vdd}
Vvpb vpb 0 ${vdd}
Vvgnd vgnd 0 0
Vvnb vnb 0 0
* source ramp ${v_start} -> ${v_end} V from ${t_start} s to ${t_end} s, then ${r_drive} ohm into the pin
Vsrc src 0 pwl(0 ${v_start} ${t_start} ${v_start} ${t_end} ${v_end})
Rdrive src ${pin_node} ${r_drive}
${side_sources}
Xdut ${dut_nodes} ${cell}
${loads}
.tran ${tstep} ${tstop} 0 ${tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(src) v(${pin_node})
quit
.endc
.end
